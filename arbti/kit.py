"""Kit cells: pins, logic and port order from the kit's files, and the area of their LEF macro.

Only what describes a cell is read here: pin names and directions and the output's function from
the kit Liberty, the port order from the kit netlist and the size from the LEF. No table,
capacitance, power or area figure comes from a kit Liberty.
"""

from __future__ import annotations

import functools
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, liberty, spice

SUPPLIES = set(cells.SUPPLY_PINS)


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


def subckt_ports(cell: str) -> tuple[str, ...]:
    kit, _ = split(cell)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", _text(netlist_path(kit)), re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise KitError(f"kit '{kit}' has no cell '{cell}' in its netlist")
    return tuple(match.group(1).split())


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


def _cell_group(text: str, cell: str, path: Path) -> str:
    """The text of one cell group of a Liberty file, found by matching its braces."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if match is None:
        raise KitError(f"{path}: no cell '{cell}'")
    depth, index = 1, match.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise KitError(f"{path}: the group of '{cell}' does not close")
    return text[match.start():index]


def liberty_pins(cell: str, kit_liberty: str) -> tuple[list[tuple[str, str]], dict[str, str]]:
    """Signal pins with their directions, and each output's function, from the kit Liberty."""
    path = liberty.kit_path(kit_liberty)
    group = _cell_group(_text(path), cell, path)
    try:
        parsed = parse_liberty("library (kit) {\n" + group + "\n}").get_groups("cell")[0]
    except Exception as error:  # liberty-parser raises several types on a bad group
        raise KitError(f"{path}: the group of '{cell}' does not parse ({type(error).__name__})") from None
    pins, functions = [], {}
    for pin in parsed.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if name in SUPPLIES:
            continue
        direction = str(pin["direction"]).strip('"')
        pins.append((name, direction))
        if direction == "output":
            if pin["function"] is None:
                raise KitError(f"{path}: output {name} of '{cell}' has no function")
            functions[name] = str(pin["function"]).strip('"')
    return pins, functions


def drive(cell: str) -> int:
    match = re.search(r"_(\d+)$", cell)
    if match is None:
        raise KitError(f"'{cell}' does not end in its drive strength")
    return int(match.group(1))


def spec(cell: str, kit_liberty: str) -> cells.Kind:
    """The description of a kit cell with one output, checked against its netlist ports."""
    kit, _ = split(cell)
    ports = subckt_ports(cell)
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
                      drive=drive(cell), lef_area=lef_area(cell))
