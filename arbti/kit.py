"""Kit cells: pins, logic and port order from the kit's files, and the area of their LEF macro.

Only what describes a cell is read here: pin names and directions and the output's function from
the kit Liberty, the port order and output devices from the kit netlist and the size from the LEF.
No table, capacitance, power or area figure comes from a kit Liberty.
"""

from __future__ import annotations

import functools
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, liberty, spice

SUPPLIES = set(cells.SUPPLY_PINS)

# Groups that hold a cell's state
SEQUENTIAL_GROUPS = ("ff", "latch", "statetable", "ff_bank", "latch_bank")

# Liberty groups: where cells start, and the braces and statement ends within them
CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?(\w+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
BRACES = re.compile(r"[{};]")

# Reference of a _0 cell whose family has no _1 in the kit
REFERENCE_CELL = "inv_1"
REFERENCE_OUTPUT = "Y"

# SPICE scale suffixes
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class KitError(ValueError):
    """A kit, cell or file that is not there, or a cell description we cannot read."""


def split(cell: str) -> tuple[str, str]:
    """Kit and cell of a kit cell name such as sky130_fd_sc_hd__inv_2."""
    if "__" not in cell:
        raise KitError(f"'{cell}' is not a kit cell name (<kit>__<cell>)")
    kit, _, name = cell.partition("__")
    return kit, name


def is_kit_cell(cell: str) -> bool:
    return "__" in cell and not cell.startswith("arbti_")


def kit_root(kit: str) -> Path:
    folder = spice.pdk_root() / "sky130A" / "libs.ref" / kit
    if not folder.is_dir():
        raise KitError(f"kit '{kit}' is not on this machine ({folder} is missing)")
    return folder


def netlist_path(kit: str) -> Path:
    path = kit_root(kit) / "spice" / f"{kit}.spice"
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no netlist at {path}")
    return path


@functools.lru_cache(maxsize=None)
def _text(path: Path) -> str:
    return path.read_text(errors="replace")


def _subckt_line(cell: str, text: str) -> re.Match | None:
    return re.search(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t]", text, re.MULTILINE | re.IGNORECASE)


def subckt(cell: str) -> tuple[tuple[str, ...], list[list[str]]]:
    """Ports and element lines of a cell's subcircuit in the kit netlist, continuation lines joined."""
    kit, _ = split(cell)
    path = netlist_path(kit)
    text = _text(path)
    start = _subckt_line(cell, text)
    if start is None:
        raise KitError(f"kit '{kit}' has no cell '{cell}' in its netlist")
    end = re.compile(r"^\.(ends|subckt)\b", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    if end is None or end.group(1).lower() != "ends":
        raise KitError(f"{path}: the subcircuit of '{cell}' has no .ends")
    lines = re.sub(r"\n[ \t]*\+", " ", text[start.end():end.start()]).splitlines()
    body = [line.split() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    return tuple(lines[0].split()), body


def subckt_ports(cell: str) -> tuple[str, ...]:
    return subckt(cell)[0]


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-z]?)", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SCALES[match.group(2)]


def output_width(cell: str, output: str) -> float:
    """Summed width of the transistors whose drain or source is the output net."""
    kit, _ = split(cell)
    _, body = subckt(cell)
    total = 0.0
    for words in body:
        # Device lines: name, drain, gate, source, bulk, model, parameters
        if len(words) < 6 or "fet" not in words[5] or output not in (words[1], words[3]):
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))
        except (KeyError, ValueError):
            raise KitError(f"{netlist_path(kit)}: device {words[0]} of '{cell}' has no width we can read") from None
        if not width > 0 or not math.isfinite(width):
            raise KitError(f"{netlist_path(kit)}: device {words[0]} of '{cell}' has width {parameters['w']}")
        total += width
    if total == 0:
        raise KitError(f"{netlist_path(kit)}: '{cell}' has no transistor on its output {output}")
    return total


def lef_area(cell: str) -> float:
    kit, _ = split(cell)
    path = kit_root(kit) / "lef" / f"{kit}.lef"
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no LEF at {path}")
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", _text(path),
                      re.MULTILINE | re.DOTALL)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.MULTILINE) if match else None
    if size is None:
        raise KitError(f"{path}: no SIZE for '{cell}'")
    return round(float(size.group(1)) * float(size.group(2)), 6)


@functools.lru_cache(maxsize=None)
def _cell_starts(path: Path) -> dict[str, int]:
    return {match.group(1): match.start() for match in CELL_START.finditer(_text(path))}


def cell_group(cell: str, path: Path) -> str:
    """The text of one cell group of a Liberty file, found by matching its braces."""
    text = _text(path)
    start = _cell_starts(path).get(cell)
    if start is None:
        raise KitError(f"{path}: no cell '{cell}'")
    depth = 1
    for brace in BRACES.finditer(text, CELL_START.match(text, start).end()):
        depth += {"{": 1, "}": -1, ";": 0}[brace.group()]
        if depth == 0:
            return text[start:brace.end()]
    raise KitError(f"{path}: the group of '{cell}' does not close")


def outline(group: str) -> str:
    """A cell group without the groups inside its pins (timing and power tables), which we do not read.

    The parser spends nearly all its time on those tables, and we read no figure from a kit Liberty.
    """
    kept, depth, cut, statement = [], 0, 0, 0
    for mark in BRACES.finditer(group):
        if mark.group() == "{":
            depth += 1
            if depth == 3:
                kept.append(group[cut:statement])
        elif mark.group() == "}":
            depth -= 1
            if depth == 2:
                cut = mark.end()
        if depth <= 2:
            statement = mark.end()
    kept.append(group[cut:])
    return "".join(kept)


@functools.lru_cache(maxsize=None)
def parsed_cell(cell: str, kit_liberty: str):
    """The parsed cell group of the kit Liberty, without the groups inside its pins."""
    path = liberty.kit_path(kit_liberty)
    group = outline(cell_group(cell, path))
    try:
        return parse_liberty("library (kit) {\n" + group + "\n}").get_groups("cell")[0]
    except Exception as error:  # liberty-parser raises several types on a bad group
        raise KitError(f"{path}: the group of '{cell}' does not parse ({type(error).__name__})") from None


def _name(value) -> str:
    return str(value).strip('"')


def liberty_pins(cell: str, kit_liberty: str) -> tuple[list[tuple[str, str]], dict[str, str]]:
    """Signal pins with their directions, and each output's function, from the kit Liberty."""
    path = liberty.kit_path(kit_liberty)
    pins, functions = [], {}
    for pin in parsed_cell(cell, kit_liberty).get_groups("pin"):
        name = _name(pin.args[0])
        if name in SUPPLIES:
            continue
        direction = _name(pin["direction"])
        pins.append((name, direction))
        if direction == "output":
            if pin["function"] is None:
                raise KitError(f"{path}: output {name} of '{cell}' has no function")
            functions[name] = _name(pin["function"])
    return pins, functions


def check_kind(cell: str, kit_liberty: str) -> None:
    """Refuse, naming the kind, a cell that characterise does not build yet."""
    group = parsed_cell(cell, kit_liberty)
    for name in SEQUENTIAL_GROUPS:
        if group.get_groups(name):
            article = "an" if name.startswith("ff") else "a"
            raise KitError(f"'{cell}' is sequential (it has {article} {name} group), and sequential cells"
                           f" (an ff, latch or statetable group) are not supported")
    pins = group.get_groups("pin")
    for pin in pins:
        if pin["three_state"] is not None:
            raise KitError(f"'{cell}' output {_name(pin.args[0])} is three-state, and three-state outputs"
                           f" are not supported")

    supplies = {_name(pin.args[0]) for pin in group.get_groups("pg_pin")}
    if supplies != SUPPLIES:
        extra, missing = sorted(supplies - SUPPLIES), sorted(SUPPLIES - supplies)
        said = f"extra supply pins {', '.join(extra)}" if extra else f"no supply pin {', '.join(missing)}"
        raise KitError(f"'{cell}' has {said}, and only cells with the supplies VGND, VNB, VPB and VPWR"
                       f" are supported")

    directions = {_name(pin.args[0]): _name(pin["direction"]) for pin in pins}
    for name, direction in directions.items():
        if direction not in ("input", "output"):
            raise KitError(f"'{cell}' pin {name} has direction {direction}; only inputs and outputs are supported")
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(outputs) != 1:
        said = f"{len(outputs)} outputs ({', '.join(outputs)})" if outputs else "no output"
        raise KitError(f"'{cell}' has {said}, and cells with two outputs or none are not supported")
    function = next(pin["function"] for pin in pins if _name(pin.args[0]) == outputs[0])
    if function is not None and not re.search(r"[A-Za-z_]", _name(function)):
        raise KitError(f"'{cell}' output {outputs[0]} is the constant {_name(function)}, and constant outputs"
                       f" are not supported")


def drive(cell: str, output: str) -> float:
    """The drive that scales the load axis: the number that ends the name, or for a _0 cell its own netlist.

    A _0 cell's drive is the summed width of its output transistors over that of the same cell's _1,
    or of inv_1 where the kit has no _1 of it.
    """
    match = re.search(r"_(\d+)$", cell)
    if match is None:
        raise KitError(f"'{cell}' does not end in its drive strength")
    if int(match.group(1)) > 0:
        return int(match.group(1))
    kit, _ = split(cell)
    reference, reference_output = cell[:match.start()] + "_1", output
    if _subckt_line(reference, _text(netlist_path(kit))) is None:
        reference, reference_output = f"{kit}__{REFERENCE_CELL}", REFERENCE_OUTPUT
    value = round(output_width(cell, output) / output_width(reference, reference_output), 3)
    if not value > 0:
        raise KitError(f"'{cell}': drive {value} against {reference} is not positive")
    return value


def spec(cell: str, kit_liberty: str) -> cells.Kind:
    """The description of a kit cell with one output, checked against its netlist ports."""
    ports = subckt_ports(cell)
    check_kind(cell, kit_liberty)
    pins, functions = liberty_pins(cell, kit_liberty)
    outputs = [name for name, direction in pins if direction == "output"]
    if len(outputs) != 1:
        raise KitError(f"'{cell}' has {len(outputs)} outputs; one is supported")
    output = outputs[0]
    inputs = tuple(name for name in ports if name not in SUPPLIES and name != output)
    if sorted(inputs) != sorted(name for name, direction in pins if direction == "input"):
        raise KitError(f"'{cell}': the netlist ports {', '.join(ports)} and the Liberty pins differ")
    function = functions[output]

    # The function must evaluate in every input state
    for state in cells.states(inputs):
        cells.evaluate(function, state)
    return cells.Kind(inputs, function, {}, 0, name=cell, output=output, subckt_ports=ports,
                      drive=drive(cell, output), lef_area=lef_area(cell))
