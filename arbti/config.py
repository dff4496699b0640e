"""Project data: flavours, corners, profiles and parameter sets, read from data/."""

from __future__ import annotations

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"


class ConfigError(ValueError):
    """A data file is missing, garbled or lacks a value."""


def load_toml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


def require(table: dict, key: str, where: str, kind: type | tuple = (int, float)):
    if key not in table:
        raise ConfigError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, kind):
        raise ConfigError(f"{where}: '{key}' has the wrong type ({value!r})")
    return value


def flavours(path: Path = DATA / "flavours.toml") -> dict[str, dict]:
    table = load_toml(path)
    for name, flavour in table.items():
        where = f"{path}: [{name}]"
        for key in ("pmos", "nmos"):
            require(flavour, key, where, str)
        for key in ("vdd", "pmos_w", "pmos_l", "nmos_w", "nmos_l"):
            require(flavour, key, where)
        flavour["name"] = name
        flavour["supply"] = "5v0" if flavour["vdd"] > 2.5 else "1v8"
    return table


def flavour(name: str) -> dict:
    table = flavours()
    if name not in table:
        raise ConfigError(f"unknown flavour '{name}'; data/flavours.toml has {', '.join(table)}")
    return table[name]


def corners(path: Path = DATA / "corners.toml") -> dict[str, dict]:
    table = load_toml(path)
    for name, corner in table.items():
        where = f"{path}: [{name}]"
        require(corner, "process", where, str)
        require(corner, "temperature", where)
        require(corner, "vdd", where, dict)
        corner["name"] = name
    return table


def corner(name: str, supply: str = "1v8") -> dict:
    """A timing corner by name; an aged corner is the base name plus the profile's suffix."""
    table = corners()
    base, _, suffix = name.partition("_nbti")
    if base not in table:
        raise ConfigError(f"unknown corner '{name}'; data/corners.toml has {', '.join(table)}")
    entry = dict(table[base])
    if supply not in entry["vdd"]:
        raise ConfigError(f"corner '{base}' gives no Vdd for supply class '{supply}'")
    entry["vdd"] = float(entry["vdd"][supply])
    entry["base"] = base
    entry["name"] = name
    entry["aged"] = bool(suffix)
    return entry
