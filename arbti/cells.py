"""Own cells: kinds, logic, area, and the fresh and aged netlists that everyone simulates."""

from __future__ import annotations

import itertools
import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from . import config, files

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "spice" / "cells"
NETLISTS = ROOT / "build" / "netlists"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")

# Area estimate from the hd site and the device count
SITE_WIDTH = 0.46
SITE_HEIGHT = 2.72


@dataclass(frozen=True)
class Kind:
    """What the characteriser needs of a cell: pins, logic, ports and area.

    An own kind names its PMOS devices and estimates its area. A kit cell carries its name, its
    output pin, the port order of the kit netlist, its drive and the area of its LEF macro.
    """

    inputs: tuple[str, ...]
    function: str
    pmos: dict  # device name -> gating input
    devices: int
    name: str = ""
    output: str = "Y"
    subckt_ports: tuple[str, ...] = ()
    drive: float = 1
    lef_area: float | None = None

    @property
    def sites(self) -> int:
        # One site per gate column and one more for the contacts at the ends
        return self.devices // 2 + 1

    @property
    def area(self) -> float:
        if self.lef_area is not None:
            return self.lef_area
        return round(self.sites * SITE_WIDTH * SITE_HEIGHT, 4)

    @property
    def area_note(self) -> str:
        if self.lef_area is not None:
            return "size of the kit's LEF macro"
        return f"estimate from the hd site ({SITE_WIDTH} um x {SITE_HEIGHT} um) and the device count"

    @property
    def ports(self) -> tuple[str, ...]:
        return self.subckt_ports or self.inputs + SUPPLY_PINS + (self.output,)


KINDS = {
    "inv": Kind(("A",), "!A", {"mp_a": "A"}, 2),
    "nand2": Kind(("A", "B"), "!(A&B)", {"mp_a": "A", "mp_b": "B"}, 4),
    "nor2": Kind(("A", "B"), "!(A|B)", {"mp_a": "A", "mp_b": "B"}, 4),
}


class CellError(ValueError):
    """An unknown cell, a function we cannot evaluate or a missing shift."""


def cell_name(kind: str, flavour: str) -> str:
    return f"arbti_{kind}_{flavour}"


def split_name(cell: str) -> tuple[str, str]:
    match = re.fullmatch(r"arbti_([a-z0-9]+)_(\w+)", cell)
    if match is None or match.group(1) not in KINDS:
        raise CellError(f"'{cell}' is not an own cell (arbti_<kind>_<flavour>, kinds {', '.join(KINDS)})")
    config.flavour(match.group(2))
    return match.group(1), match.group(2)


def spec_of(kind) -> Kind:
    """An own kind by its word, or a Kind as it is (a kit cell)."""
    if isinstance(kind, Kind):
        return kind
    if kind not in KINDS:
        raise CellError(f"unknown kind '{kind}'; own kinds are {', '.join(KINDS)}")
    return KINDS[kind]


def ports(kind) -> tuple[str, ...]:
    return spec_of(kind).ports


# Logic

_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def sense(kind, pin: str, side: dict[str, int]) -> str:
    """positive_unate when the output follows the pin in this side state, else negative_unate."""
    spec = spec_of(kind)
    low = evaluate(spec.function, {**side, pin: 0})
    high = evaluate(spec.function, {**side, pin: 1})
    if low == high:
        raise CellError(f"{spec.name or kind} pin {pin}: side state {when(side) or '-'} does not sensitise it")
    return "positive_unate" if high > low else "negative_unate"


def evaluate(function: str, state: dict[str, int]) -> int:
    """Value of a Liberty function (!, &, |, parentheses) in one input state."""
    words = []
    for name, symbol in _TOKEN.findall(function):
        if name:
            if name not in state:
                raise CellError(f"function '{function}' uses '{name}', which the state lacks")
            words.append("True" if state[name] else "False")
        elif symbol in "!&|()":
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(symbol, symbol))
        elif not symbol.isspace():
            raise CellError(f"function '{function}': '{symbol}' is not supported")
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}})))
    except (SyntaxError, NameError, TypeError):
        raise CellError(f"function '{function}' is garbled") from None


def states(inputs) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state: dict[str, int]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def sensitising(kind, pin: str) -> list[dict[str, int]]:
    """Side states in which the output follows the pin."""
    spec = spec_of(kind)
    others = [name for name in spec.inputs if name != pin]
    found = []
    for side in states(others):
        low = evaluate(spec.function, {**side, pin: 0})
        high = evaluate(spec.function, {**side, pin: 1})
        if low != high:
            found.append(side)
    return found


# Netlists

def _number(value: float) -> str:
    return f"{value:.7g}"


def shift_lines(kind: str, shifts: dict[str, dict] | None) -> str:
    """The .param lines of the shifts, each with the inputs that produced it."""
    lines = []
    for device, pin in KINDS[kind].pmos.items():
        if shifts is None:
            lines.append(f"* {device} (gate {pin}): fresh, no shift")
            lines.append(f".param dvth_{device} = 0")
            continue
        if device not in shifts:
            raise CellError(f"no shift given for {device} of {kind}")
        shift = shifts[device]
        if not isinstance(shift.get("value"), (int, float)) or not math.isfinite(shift["value"]) \
                or shift["value"] < 0:
            raise CellError(f"shift of {device} is {shift.get('value')!r}, not a finite magnitude in V")
        lines.append(f"* {device} (gate {pin}): {shift['comment']}")
        lines.append(f".param dvth_{device} = {_number(shift['value'])}")
    return "\n".join(lines)


def netlist_text(kind: str, flavour_name: str, shifts: dict[str, dict] | None, title: str) -> str:
    flavour = config.flavour(flavour_name)
    stack = flavour.get("stack_factor", 1)
    values = {
        "flavour": flavour_name,
        "pmos": flavour["pmos"],
        "nmos": flavour["nmos"],
        "pmos_w": _number(flavour["pmos_w"]),
        "pmos_l": _number(flavour["pmos_l"]),
        "nmos_w": _number(flavour["nmos_w"]),
        "nmos_l": _number(flavour["nmos_l"]),
        "pmos_stack_w": _number(flavour["pmos_w"] * stack),
        "nmos_stack_w": _number(flavour["nmos_w"] * stack),
        "shifts": shift_lines(kind, shifts),
    }
    template = (TEMPLATES / f"{kind}.sp").read_text()
    body = string.Template(template).substitute(values)
    return f"* {title}\n{body}"


def netlist_path(corner: str, cell: str) -> Path:
    return NETLISTS / corner / f"{cell}.sp"


def write_netlist(cell: str, corner: str, shifts: dict[str, dict] | None, title: str) -> Path:
    kind, flavour_name = split_name(cell)
    text = netlist_text(kind, flavour_name, shifts, title)
    return files.replace_text(netlist_path(corner, cell), text)
