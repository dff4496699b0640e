"""The signoff configurations held to what the run before them builds."""

from __future__ import annotations

import math
from pathlib import Path

from . import config, flow, kit, pending

NETLIST = "build/netlists/{corner}/{cell}.sp"


class ConfigurationError(ValueError):
    """A signoff configuration names a corner, library or cell that its run does not build."""


def built(corners: list[str], cells: list[str], suffix: str) -> dict[str, dict[str, set[str]]]:
    """The libraries a run writes, by corner, each with the cells it holds.

    A run characterises each cell at the sibling of each named corner for the cell's supply, and an
    own cell also at that corner's aged form under the profile's suffix.
    """
    found: dict[str, dict[str, set[str]]] = {}
    for base in corners:
        for cell in cells:
            name, supply, own = flow.family(cell)
            fresh = config.corner_for(base, supply)["name"]
            for corner in (fresh, f"{fresh}_{suffix}") if own else (fresh,):
                path = flow.shown(flow.library_path(name, corner))
                found.setdefault(corner, {}).setdefault(path, set()).add(cell)
    return found


def check(path: Path, corners: list[str], cells: list[str], suffix: str, rows: dict[str, str] | None = None) -> list[str]:
    """What one configuration names that the run does not build, one line each; none when it fits.

    rows are the pending list's, whose leave-out rows under the configuration's name must name a cell
    and corner of it.
    """
    path = Path(path)
    content = config.load_toml(path)
    libraries = built(corners, cells, suffix)
    problems = []

    # Each corner is one the run builds, as data/corners.toml has it
    listed = content.get("corner")
    if not isinstance(listed, list) or not listed:
        return [f"{path}: no [[corner]]"]
    named = {}
    for entry in listed:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            problems.append(f"{path}: a [[corner]] without a name")
            continue
        if name not in libraries:
            problems.append(f"{path}: corner {name} is not built by a run of {', '.join(corners)}")
            continue
        known = config.corner(name, suffix=suffix)
        for key, value in (("process", known["process"]), ("vdd", known["vdd"]), ("temp", known["temperature"])):
            given = entry.get(key)
            same = given == value if isinstance(value, str) else (
                isinstance(given, (int, float)) and not isinstance(given, bool) and math.isclose(given, value))
            if not same:
                problems.append(f"{path}: corner {name} has {key} {given!r}, while data/corners.toml gives {value!r}")
        libs = entry.get("lib")
        if not isinstance(libs, list) or not libs:
            problems.append(f"{path}: corner {name} names no lib")
            continue
        for lib in libs:
            if lib not in libraries[name]:
                problems.append(f"{path}: corner {name} names {lib}, which the run does not build")
        named[name] = [lib for lib in libs if lib in libraries[name]]

    # Each cell is built, and stands in a library of every corner, which signoff judges it at
    library = content.get("library")
    listed_cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(listed_cells, list) or not listed_cells:
        return problems + [f"{path}: [library] names no cells"]
    for cell in listed_cells:
        if cell not in cells:
            problems.append(f"{path}: cell {cell} is not built by the run")
            continue
        for name, libs in named.items():
            if not any(cell in libraries[name][lib] for lib in libs):
                problems.append(f"{path}: cell {cell} stands in no library that corner {name} names")

    # A cell left out of a corner stands in signoff/pending under this configuration's name
    for cell, corner, key in pending.leave_outs(rows or {}, content.get("name", path.stem)):
        if cell not in listed_cells or corner not in named:
            problems.append(f"{pending.PENDING.name}: row {key} leaves out a cell or corner that {path} does"
                            " not name")

    # Own cells are simulated from the netlists the characteriser wrote, kit cells from the kit's
    own = {cell: not kit.is_kit_cell(cell) for cell in listed_cells if cell in cells}
    netlist = library.get("netlist")
    if any(own.values()) and not all(own.values()):
        problems.append(f"{path}: own and kit cells are simulated from different netlists, so they take"
                        " two configurations")
    elif any(own.values()) and netlist != NETLIST:
        problems.append(f"{path}: own cells need netlist = \"{NETLIST}\", not {netlist!r}")
    elif own and not any(own.values()) and netlist is not None:
        problems.append(f"{path}: kit cells are simulated from the kit's netlists, not {netlist!r}")
    return problems


def left_out(path: Path, rows: dict[str, str]) -> list[tuple[str, str]]:
    """The cells and corners that signoff/pending leaves out under this configuration's name."""
    path = Path(path)
    return [(cell, corner) for cell, corner, _ in pending.leave_outs(rows, config.load_toml(path).get("name", path.stem))]
