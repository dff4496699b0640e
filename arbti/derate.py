"""Late cell-delay derates per library cell and input edge, from the fresh and aged tables."""

from __future__ import annotations

import decimal
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import files, table

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "build" / "sdc"
EDGES = ("rise", "fall")


class DerateError(ValueError):
    """A table that is missing or garbled, an aged grid with points the fresh one lacks, or a cell with
    no entry to use."""


@dataclass(frozen=True)
class Entry:
    """One table entry of one arc and output edge, fresh and aged."""

    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    slew: float
    load: float
    fresh: float
    aged: float
    fresh_run: str
    aged_run: str

    @property
    def ratio(self) -> float:
        return self.aged / self.fresh

    @property
    def used(self) -> bool:
        """An entry whose fresh delay is at least its input slew sets the derate."""
        return self.fresh >= self.slew


@dataclass(frozen=True)
class Derate:
    cell: str
    input_edge: str
    chosen: Entry
    excluded: Entry | None
    entries: int
    used: int

    @property
    def value(self) -> float:
        return self.chosen.ratio


# Tables

ARC_KEYS = {"related_pin": str, "timing_sense": str, "index_1": list, "index_2": list, "cell_rise": list,
            "cell_fall": list, "sides": dict}
SHIFT_PARAM = re.compile(r"^\s*\.param\s+dvth_(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_tables(path: Path, cell: str | None = None, corner: str | None = None, aged: bool | None = None,
                shifts: dict[str, float] | None = None) -> dict:
    """One cell's tables as the characteriser wrote them, checked as far as the derate reads them.

    Given a cell, a corner and whether the tables are aged, the file must say the same. Aged
    tables must record their shifts, and equal `shifts` (device to volts) when it is given,
    fresh ones none.
    """
    path = Path(path)
    content = files.read_json(path, DerateError, "table file")
    if not isinstance(content, dict):
        raise DerateError(f"{path}: the table file holds {type(content).__name__}, not an object")
    for key, kind in (("cell", str), ("output", str), ("corner", str), ("arcs", list), ("runs", dict)):
        files.field(content, key, kind, path, DerateError)
    if not content["arcs"]:
        raise DerateError(f"{path}: the cell has no arc")
    for i, arc in enumerate(content["arcs"]):
        check_arc(arc, f"arcs[{i}]", path)
    for key, run in content["runs"].items():
        if not isinstance(run, str):
            raise files.kind_error(run, str, path, DerateError, f"runs.{key}")

    # What the file must be
    if cell is not None and content["cell"] != cell:
        raise DerateError(f"{path}: the table is of cell {content['cell']}, not {cell}")
    if corner is not None and content["corner"] != corner:
        raise DerateError(f"{path}: the table is of corner {content['corner']}, not {corner}")
    if aged is not None:
        check_shifts(content.get("shifts"), aged, shifts, path)
    return content


def check_arc(arc, place: str, path: Path) -> None:
    """The keys of one arc that the derate reads, and tables of the arc's grid size."""
    if not isinstance(arc, dict):
        raise files.kind_error(arc, dict, path, DerateError, place)
    for key, kind in ARC_KEYS.items():
        files.field(arc, key, kind, path, DerateError, f"{place}.")
    pin = arc["related_pin"]
    for name in ("cell_rise", "cell_fall"):
        try:
            table.check(arc["index_1"], arc["index_2"], arc[name], f"arc {pin} {name}")
        except ValueError as error:
            raise DerateError(f"{path}: {error}") from None
        files.field(arc["sides"], name, list, path, DerateError, f"{place}.sides.")


def check_sides(content: dict, path: Path) -> None:
    """The side state of every delay entry, which the derate's run keys are named by."""
    for arc in content["arcs"]:
        pin = arc["related_pin"]
        for name in ("cell_rise", "cell_fall"):
            sides = arc["sides"][name]
            if len(sides) != len(arc["index_1"]):
                raise DerateError(f"{path}: arc {pin} sides of {name} has {len(sides)} rows, the index_1"
                                  f" {len(arc['index_1'])}")
            for i, row in enumerate(sides):
                if not isinstance(row, list) or len(row) != len(arc["index_2"]):
                    size = len(row) if isinstance(row, list) else type(row).__name__
                    raise DerateError(f"{path}: arc {pin} sides of {name} row {i} has {size} entries, the"
                                      f" index_2 {len(arc['index_2'])}")
                if not all(isinstance(label, str) for label in row):
                    raise DerateError(f"{path}: arc {pin} sides of {name} row {i} holds a side state that is"
                                      " not a string")


def check_shifts(recorded, aged: bool, expected: dict[str, float] | None, path: Path) -> None:
    """Aged tables record a shift per device, equal to the aged netlist's; fresh ones record none."""
    if not aged:
        if recorded:
            raise DerateError(f"{path}: a fresh table records shifts ({', '.join(map(str, recorded))})")
        return
    if not isinstance(recorded, dict) or not recorded:
        raise DerateError(f"{path}: an aged table must name its shifts, and this one records no shifts")
    values = {}
    for device, entry in recorded.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DerateError(f"{path}: shift of {device} is not a number of volts ({entry!r:.60})")
        values[device] = float(value)
    if expected is None:
        return
    if sorted(values) != sorted(expected):
        raise DerateError(f"{path}: the table records shifts of {', '.join(sorted(values))}, the aged netlist"
                          f" of {', '.join(sorted(expected)) or 'no device'}")
    # The netlist holds each shift at seven significant digits, as it was written from the table
    for device, value in values.items():
        if f"{value:.7g}" != f"{expected[device]:.7g}":
            raise DerateError(f"{path}: shift of {device} is {value:.7g} V in the table and"
                              f" {expected[device]:.7g} V in the aged netlist")


def netlist_shifts(path: Path) -> dict[str, float]:
    """The shift of each device as the .param dvth_<device> lines of an aged netlist give it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DerateError(f"{path}: the aged netlist is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DerateError(f"{path}: the aged netlist cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not re.match(r"\s*\.param\s+dvth_", line, re.IGNORECASE):
            continue
        match = SHIFT_PARAM.match(line)
        try:
            found[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise DerateError(f"{path}:{number}: '{line.strip()}' does not give a shift in volts") from None
    return found


def input_edge(sense: str, output_edge: str) -> str:
    """The edge at the arc's input, by which OpenSTA picks a cell-delay derate."""
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    if sense == "positive_unate":
        return output_edge
    raise DerateError(f"timing sense '{sense}' is not unate; a derate needs one input edge per output edge")


def _finite(value, where: str) -> float:
    # A delay may be negative: with a slow input into a light load the output crosses its
    # threshold before the input does.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DerateError(f"{where}: {value!r} is not a delay")
    return float(value)


def _side(arc: dict, name: str, i: int, j: int, where: str, label: str) -> str:
    try:
        return arc["sides"][name][i][j]
    except (KeyError, IndexError, TypeError):
        raise DerateError(f"{where}: the {label} tables hold no side state for the entry") from None


def _run(content: dict, key: str, place: str, label: str) -> str:
    # Every derate names the fresh and the aged run that made it, so a missing key is an error
    run = content["runs"].get(key)
    if not isinstance(run, str) or not run:
        raise DerateError(f"{place}: the {label} tables name no run (no entry '{key}' under runs)")
    return run


def joining_command(cell: str, profile: str | None, corner: str | None) -> str:
    """The characterise command that puts a cell's fresh and aged tables on one grid again."""
    words = ["characterise", "--cells", cell]
    if corner:
        words += ["--corner", corner]
    if profile:
        words += ["--profile", profile]
    return " ".join(words)


def lacking(fresh_index: list, aged_index: list) -> list[str]:
    # Every digit is shown, as a value a step beside a fresh one pairs with none
    return [repr(float(value)) for value in aged_index if value not in fresh_index]


def entries(fresh: dict, aged: dict, profile: str | None = None, corner: str | None = None) -> list[Entry]:
    """Every entry of every arc and output edge on the aged grid, fresh and aged side by side.

    The fresh grid may be finer: a run under another profile refines the fresh tables, which
    every profile shares, past the aged tables of this one. Each aged index value must then be a
    fresh index value too, so that both entries are runs at the same point. profile and corner
    name the aged tables' profile and the base corner in the message of grids that do not pair.
    """
    cell = fresh["cell"]
    if aged["cell"] != cell:
        raise DerateError(f"fresh tables of {cell} paired with aged tables of {aged['cell']}")
    aged_arcs = {arc["related_pin"]: arc for arc in aged["arcs"]}
    found = []
    for arc in fresh["arcs"]:
        pin = arc["related_pin"]
        if pin not in aged_arcs:
            raise DerateError(f"{cell}: the aged tables have no arc from {pin}")
        other = aged_arcs[pin]

        # Aged grid points that the fresh grid lacks
        slews = lacking(arc["index_1"], other["index_1"])
        loads = lacking(arc["index_2"], other["index_2"])
        if slews or loads:
            held = " and ".join(f"{name} {', '.join(values)} {unit}" for name, values, unit
                                in (("slews", slews, "ns"), ("loads", loads, "pF")) if values)
            under = f" under profile {profile}" if profile else ""
            raise DerateError(f"{cell} arc {pin}: the fresh and aged grids differ, as the aged grid{under}"
                              f" holds {held} that the fresh grid lacks;"
                              f" run {joining_command(cell, profile, corner)} to put them on one grid")
        if arc["timing_sense"] != other["timing_sense"]:
            raise DerateError(f"{cell} arc {pin}: the fresh and aged timing senses differ")
        for edge in EDGES:
            name = f"cell_{edge}"
            for i, slew in enumerate(other["index_1"]):
                for j, load in enumerate(other["index_2"]):
                    fi, fj = arc["index_1"].index(slew), arc["index_2"].index(load)
                    where = f"{cell} arc {pin} {name}[{i}][{j}]"
                    fresh_where = f"{cell} arc {pin} {name}[{fi}][{fj}]"
                    fresh_side = _side(arc, name, fi, fj, fresh_where, "fresh")
                    aged_side = _side(other, name, i, j, where, "aged")
                    place = f"{where} at slew {slew:.6g} ns, load {load:.6g} pF"
                    found.append(Entry(
                        cell=cell, pin=pin, output=fresh["output"],
                        input_edge=input_edge(arc["timing_sense"], edge), output_edge=edge,
                        slew=slew, load=load,
                        fresh=_finite(arc[name][fi][fj], fresh_where + " fresh"),
                        aged=_finite(other[name][i][j], where + " aged"),
                        fresh_run=_run(fresh, f"{pin} {fresh_side} {slew} {load}", place, "fresh"),
                        aged_run=_run(aged, f"{pin} {aged_side} {slew} {load}", place, "aged")))
    return found


def derates(fresh: dict, aged: dict, profile: str | None = None, corner: str | None = None) -> list[Derate]:
    """One derate per input edge: the largest ratio over the entries that are used.

    On equal ratios the first entry in table order keeps the derate.
    """
    found = []
    every = entries(fresh, aged, profile, corner)
    for edge in EDGES:
        group = [entry for entry in every if entry.input_edge == edge]
        if not group:
            continue
        used = [entry for entry in group if entry.used]
        if not used:
            raise DerateError(f"{fresh['cell']}: no entry with an input {edge} has a fresh delay of at"
                              " least its input slew, so no derate can be set")
        chosen = max(used, key=lambda entry: entry.ratio)
        # A ratio means nothing where the fresh delay is not positive, so such entries name no worst
        left = [entry for entry in group if not entry.used and entry.fresh > 0]
        excluded = max(left, key=lambda entry: entry.ratio) if left else None
        found.append(Derate(fresh["cell"], edge, chosen, excluded, len(group), len(used)))
    return found


def arc_derates(fresh: dict, aged: dict, profile: str | None = None, corner: str | None = None) -> list[Derate]:
    """One derate per arc and input edge, by the same rule as the cell's: the largest ratio over the
    arc's entries that are used. The cell's derate of an input edge is the largest of its arcs'."""
    found = []
    every = entries(fresh, aged, profile, corner)
    for pin in dict.fromkeys(entry.pin for entry in every):
        for edge in EDGES:
            group = [entry for entry in every if entry.pin == pin and entry.input_edge == edge]
            used = [entry for entry in group if entry.used]
            if not used:
                raise DerateError(f"{fresh['cell']} arc {pin}: no entry with an input {edge} has a fresh delay of"
                                  " at least its input slew, so no derate can be set")
            left = [entry for entry in group if not entry.used and entry.fresh > 0]
            found.append(Derate(fresh["cell"], edge, max(used, key=lambda entry: entry.ratio),
                                max(left, key=lambda entry: entry.ratio) if left else None, len(group), len(used)))
    return found


# SDC

def value_text(value: float) -> str:
    """A derate at seven significant digits, as the tables hold them, rounded up.

    Rounding up keeps a late derate from ever lying below the measured ratio.
    """
    exact = decimal.Decimal(repr(value))
    step = decimal.Decimal(1).scaleb(exact.adjusted() - 6)
    return f"{float(exact.quantize(step, rounding=decimal.ROUND_CEILING)):.7g}"


def lines_of(derate: Derate, library: str) -> list[str]:
    entry = derate.chosen
    for label, run in (("fresh", entry.fresh_run), ("aged", entry.aged_run)):
        if not run:
            raise DerateError(f"{derate.cell} -{derate.input_edge}: the derate names no {label} run")
    runs = f"runs {entry.fresh_run[:8]}, {entry.aged_run[:8]}"
    lines = [f"# {derate.cell} {entry.output} {entry.output_edge} from {entry.pin} {entry.input_edge}:"
             f" {value_text(derate.value)} at slew {entry.slew:.6g} ns, load {entry.load:.6g} pF ({runs})"]
    if derate.excluded is None:
        lines.append("# no entry has an input slew above its fresh delay")
    else:
        other = derate.excluded
        lines.append(f"# slower inputs reach {value_text(other.ratio)} ({other.slew:.6g} ns, {other.load:.6g} pF)"
                     " and are covered by the aged Liberty only")
    lines.append(f"set_timing_derate -late -cell_delay -{derate.input_edge} {value_text(derate.value)}"
                 f" [get_lib_cells {library}/{derate.cell}]")
    return lines


def sdc_text(library: str, aged_corner: str, found: list[Derate]) -> str:
    if not found:
        raise DerateError(f"{library}: no derate to write")
    lines = [f"# arbti late cell derates for library {library} from the aged corner {aged_corner};"
             " written by arbti.derate"]
    for derate in sorted(found, key=lambda each: (each.cell, each.input_edge)):
        lines += lines_of(derate, library)
    return "\n".join(lines) + "\n"


def sdc_path(corner: str, flavour: str, aged_corner: str) -> Path:
    return SDC / corner / f"arbti_{flavour}__{aged_corner}.sdc"


def summary(derate: Derate) -> dict:
    """A derate as the report reads it."""
    entry = derate.chosen
    found = {"cell": derate.cell, "input_edge": derate.input_edge, "output_edge": entry.output_edge,
             "pin": entry.pin, "value": derate.value, "slew": entry.slew, "load": entry.load,
             "fresh": entry.fresh, "aged": entry.aged, "fresh_run": entry.fresh_run,
             "aged_run": entry.aged_run, "entries": derate.entries, "used": derate.used,
             "below_one": derate.value < 1.0, "excluded": None}
    if derate.excluded is not None:
        other = derate.excluded
        found["excluded"] = {"value": other.ratio, "slew": other.slew, "load": other.load, "pin": other.pin,
                             "output_edge": other.output_edge}
    return found
