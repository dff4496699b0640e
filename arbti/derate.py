"""Late cell-delay derates per library cell and input edge, from the fresh and aged tables."""

from __future__ import annotations

import decimal
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import files

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "build" / "sdc"
EDGES = ("rise", "fall")


class DerateError(ValueError):
    """A table that is missing or garbled, two grids that differ, or a cell with no entry to use."""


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

def read_tables(path: Path) -> dict:
    """One cell's tables as the characteriser wrote them, with the keys the derate needs."""
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"{path}: the table file is missing")
    try:
        content = json.loads(path.read_text())
        for key in ("cell", "output", "arcs", "runs", "corner"):
            content[key]
        for arc in content["arcs"]:
            for key in ("related_pin", "timing_sense", "index_1", "index_2", "cell_rise", "cell_fall", "sides"):
                arc[key]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DerateError(f"{path}: the tables do not parse ({type(error).__name__}: {error})") from None
    if not content["arcs"]:
        raise DerateError(f"{path}: the cell has no arc")
    return content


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


def entries(fresh: dict, aged: dict) -> list[Entry]:
    """Every entry of every arc and output edge, fresh and aged side by side."""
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
        if (arc["index_1"], arc["index_2"]) != (other["index_1"], other["index_2"]):
            raise DerateError(f"{cell} arc {pin}: the fresh and aged grids differ")
        if arc["timing_sense"] != other["timing_sense"]:
            raise DerateError(f"{cell} arc {pin}: the fresh and aged timing senses differ")
        for edge in EDGES:
            table = f"cell_{edge}"
            for i, slew in enumerate(arc["index_1"]):
                for j, load in enumerate(arc["index_2"]):
                    where = f"{cell} arc {pin} {table}[{i}][{j}]"
                    fresh_side = arc["sides"][table][i][j]
                    aged_side = other["sides"][table][i][j]
                    found.append(Entry(
                        cell=cell, pin=pin, output=fresh["output"],
                        input_edge=input_edge(arc["timing_sense"], edge), output_edge=edge,
                        slew=slew, load=load,
                        fresh=_finite(arc[table][i][j], where + " fresh"),
                        aged=_finite(other[table][i][j], where + " aged"),
                        fresh_run=fresh["runs"].get(f"{pin} {fresh_side} {slew} {load}", ""),
                        aged_run=aged["runs"].get(f"{pin} {aged_side} {slew} {load}", "")))
    return found


def derates(fresh: dict, aged: dict) -> list[Derate]:
    """One derate per input edge: the largest ratio over the entries that are used.

    On equal ratios the first entry in table order keeps the derate.
    """
    found = []
    every = entries(fresh, aged)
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
    runs = f"runs {entry.fresh_run[:8] or 'unknown'}, {entry.aged_run[:8] or 'unknown'}"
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
    lines = [f"# arbti late cell derates for library {library} from the aged corner {aged_corner};"
             " written by arbti.derate"]
    for derate in sorted(found, key=lambda each: (each.cell, each.input_edge)):
        lines += lines_of(derate, library)
    return "\n".join(lines) + "\n"


def sdc_path(corner: str, flavour: str, aged_corner: str) -> Path:
    return SDC / corner / f"arbti_{flavour}__{aged_corner}.sdc"


def write_sdc(path: Path, library: str, aged_corner: str, found: list[Derate]) -> Path:
    if not found:
        raise DerateError(f"{path}: no derate to write")
    return files.replace_text(path, sdc_text(library, aged_corner, found))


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
