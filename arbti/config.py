"""Project data: flavours, corners, profiles and parameter sets, read from data/."""

from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"
SUFFIX = re.compile(r"[a-z0-9]+")

# Temperature range of the device models in °C. Anything made outside it is model extrapolation.
MODEL_TEMPERATURE = (-40.0, 125.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ABSOLUTE_ZERO = -273.15


class ConfigError(ValueError):
    """A data file is missing, garbled or lacks a value."""


def shown(path: Path) -> str:
    """A path as messages give it: from the project root when it lies below it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load_toml(path: Path, name: str | None = None) -> dict:
    """A TOML file's table; `name` is how messages give the path, the path itself by default."""
    path = Path(path)
    name = str(path) if name is None else name
    if not path.is_file():
        raise ConfigError(f"{name}: file not found")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{name}: not valid TOML ({error})") from None
    except UnicodeDecodeError as error:
        raise ConfigError(f"{name}: byte {error.start} is not UTF-8 text") from None
    except OSError as error:
        raise ConfigError(f"{name}: cannot be read ({error.strerror or type(error).__name__})") from None


def entries(table: dict, name: str, what: str) -> dict[str, dict]:
    """The tables of a data file that lists one entry per table, which must list at least one."""
    if not table:
        raise ConfigError(f"{name}: lists no {what}")
    for key, value in table.items():
        if not isinstance(value, dict):
            raise ConfigError(f"{name}: '{key}' is {type(value).__name__}, where a [{key}] table is needed")
    return table


def require(table: dict, key: str, where: str, kind: type | tuple = (int, float)):
    if key not in table:
        raise ConfigError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, kind):
        raise ConfigError(f"{where}: '{key}' has the wrong type ({value!r})")
    return value


def positive(table: dict, key: str, where: str) -> float:
    """A value that must be a finite number above zero."""
    value = require(table, key, where)
    if not math.isfinite(value) or value <= 0:
        raise ConfigError(f"{where}: '{key}' must be a finite number above zero, not {value}")
    return value


def temperature(value, where: str) -> float:
    """A temperature in °C read from a file, which must be finite and above absolute zero."""
    if not math.isfinite(value):
        raise ConfigError(f"{where}: 'temperature' must be a finite number, not {value}")
    if value <= ABSOLUTE_ZERO:
        raise ConfigError(f"{where}: 'temperature' {value:.7g} C lies at or below absolute zero"
                          f" ({ABSOLUTE_ZERO:.7g} C)")
    return float(value)


# Model extrapolation

def temperature_remarks(celsius: float, what: str) -> list[str]:
    """A remark when a temperature lies outside the models' range, else none."""
    low, high = MODEL_TEMPERATURE
    if low <= celsius <= high:
        return []
    return [f"model extrapolation: {what} {celsius:.7g} C lies outside the models' {low:.7g} C to {high:.7g} C"]


def supply_remarks(vdd: float, flavour: dict) -> list[str]:
    """A remark when a stress supply lies above the flavour's highest fit supply, else none."""
    top = max(require(flavour, "fit_vdd", f"flavour {flavour['name']}", list))
    if vdd <= top:
        return []
    return [f"model extrapolation: stress supply {vdd:.7g} V on {flavour['name']} lies above its highest"
            f" fit supply of {top:.7g} V"]


def corner_remarks(corner: dict) -> list[str]:
    return temperature_remarks(corner["temperature"], f"corner {corner['name']} at")


def flavours(path: Path = DATA / "flavours.toml") -> dict[str, dict]:
    table = entries(load_toml(path, shown(path)), shown(path), "flavours")
    for name, flavour in table.items():
        where = f"{shown(path)}: [{name}]"
        for key in ("pmos", "nmos"):
            require(flavour, key, where, str)
        for key in ("vdd", "pmos_w", "pmos_l", "nmos_w", "nmos_l"):
            positive(flavour, key, where)
        flavour["name"] = name
        flavour["supply"] = "5v0" if flavour["vdd"] > 2.5 else "1v8"
    return table


def flavour(name: str) -> dict:
    table = flavours()
    if name not in table:
        raise ConfigError(f"unknown flavour '{name}'; data/flavours.toml has {', '.join(table)}")
    return table[name]


def cell_lists(path: Path = DATA / "cells.toml") -> dict:
    """The main job's cells: own flavours and kinds, and the kit cells with their supply class."""
    where = shown(path)
    table = load_toml(path, where)
    found = {}
    for group, keys in (("own", ("flavours", "kinds")), ("kit", ("cells",))):
        part = require(table, group, where, dict)
        for key in keys:
            names = require(part, key, f"{where}: [{group}]", list)
            if not names or not all(isinstance(name, str) and name for name in names):
                raise ConfigError(f"{where}: [{group}] {key} must be a list of names, not {names!r}")
            twice = sorted({name for name in names if names.count(name) > 1})
            if twice:
                raise ConfigError(f"{where}: [{group}] {key} names {', '.join(twice)} twice")
            found[key] = list(names)
    known = flavours()
    for name in found["flavours"]:
        if name not in known:
            raise ConfigError(f"{where}: [own] flavours names unknown flavour '{name}'; data/flavours.toml has"
                              f" {', '.join(known)}")
    found["kit_supply"] = require(table["kit"], "supply", f"{where}: [kit]", str)
    return found


def supply_word(vdd: float) -> str:
    """Vdd as a corner name writes it: 1.8 V is 1v80, 3.3 V is 3v30."""
    hundredths = round(vdd * 100)
    return f"{hundredths // 100}v{hundredths % 100:02d}"


def temperature_word(celsius: float) -> str:
    """A temperature as a corner name writes it: 25 °C is 025C, −40 °C is n40C."""
    degrees = round(celsius)
    if degrees < 0:
        return f"n{-degrees:02d}C"
    return f"{degrees:03d}C"


def corners(path: Path = DATA / "corners.toml") -> dict[str, dict]:
    table = entries(load_toml(path, shown(path)), shown(path), "corners")
    for name, corner in table.items():
        where = f"{shown(path)}: [{name}]"
        process = require(corner, "process", where, str)
        corner["temperature"] = temperature(require(corner, "temperature", where), where)
        require(corner, "supply", where, str)
        positive(corner, "vdd", where)
        require(corner, "kit_liberty", where, str)
        if process not in PROCESSES:
            raise ConfigError(f"{where}: process '{process}' is none of {', '.join(PROCESSES)}")

        # The name is process, temperature and Vdd, so a library's name cannot hide another corner
        words = name.split("_")
        if words[0] != process:
            raise ConfigError(f"{where}: the name must start with {process}_, its process")
        if len(words) < 2 or words[1] != temperature_word(corner["temperature"]):
            raise ConfigError(f"{where}: the name must hold _{temperature_word(corner['temperature'])}_,"
                              " its temperature")
        if not name.endswith("_" + supply_word(corner["vdd"])):
            raise ConfigError(f"{where}: the name must end in _{supply_word(corner['vdd'])}, its Vdd")
        if not corner["kit_liberty"].split("__")[-1].startswith(f"{process}_"):
            raise ConfigError(f"{where}: kit_liberty {corner['kit_liberty']} is not a library of process"
                              f" {process}")
        corner["vdd"] = float(corner["vdd"])
        corner["name"] = name
    return table


def check_suffix(suffix, where: str) -> str:
    """A profile's suffix, which ends aged corner names and must be a plain word."""
    if not isinstance(suffix, str) or not SUFFIX.fullmatch(suffix):
        raise ConfigError(f"{where}: 'suffix' must be a plain word of a to z and 0 to 9, not {suffix!r}")
    return suffix


def corner(name: str, supply: str | None = None, suffix: str | None = None) -> dict:
    """A timing corner by name, and the supply class it must serve when one is given.

    A corner of data/corners.toml is fresh. With a profile's suffix, the corner name followed by
    "_" and the suffix is the aged form of that corner. Every other name is unknown.
    """
    table = corners()
    if suffix is not None:
        check_suffix(suffix, "corner lookup")

    # Fresh or aged
    known = {}
    for base in table:
        known[base] = base
        if suffix is not None:
            if f"{base}_{suffix}" in table:
                raise ConfigError(f"suffix '{suffix}' makes an aged name that is a fresh corner: {base}_{suffix}")
            known[f"{base}_{suffix}"] = base
    if name not in known:
        raise ConfigError(f"unknown corner '{name}'; known corners are {', '.join(known)}")
    base = known[name]

    entry = dict(table[base])
    if supply is not None and supply != entry["supply"]:
        raise ConfigError(f"corner '{base}' serves supply class '{entry['supply']}', not '{supply}'")
    entry["base"] = base
    entry["name"] = name
    entry["aged"] = name != base
    return entry


def corner_for(name: str, supply: str, suffix: str | None = None) -> dict:
    """The corner of another supply class at the process and temperature of a named corner.

    tt_025C_1v80 for supply class 5v0 is tt_025C_3v30; an aged name gives the aged sibling.
    """
    given = corner(name, None, suffix)
    siblings = [entry for entry in corners().values()
                if (entry["process"], entry["temperature"]) == (given["process"], given["temperature"])
                and entry["supply"] == supply]
    if len(siblings) != 1:
        found = ", ".join(entry["name"] for entry in siblings) or "none"
        raise ConfigError(f"corner '{given['base']}' has {len(siblings)} sibling(s) for supply class"
                          f" '{supply}' ({found}); data/corners.toml needs exactly one")
    base = siblings[0]["name"]
    return corner(f"{base}_{suffix}" if given["aged"] else base, supply, suffix)
