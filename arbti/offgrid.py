"""Off-grid points: direct runs against bilinear lookup in the written tables."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

from scipy.stats import qmc

from . import cells, characterise, derate, table

COUNT = 40
SEED = 16
# Points forced into the last interval of the starting axes: along slew, along load, and both
LAST_SLEW, LAST_LOAD, LAST_BOTH = 3, 3, 2
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
QUANTITY = {"cell": "delay", "transition": "transition"}
# Points run whenever their cell is named, beside the sample: a pin, slew and load each. The
# a2111oi_0 point is the between point of the tt tables where signoff's run read 1.1 to 6.2 % above
# the table (design review table, N8).
FIXED = {"sky130_fd_sc_hd__a2111oi_0": [("A2", 0.3744, 0.00105478)]}
# A report's name is one plain word, so that its file stays in the report folder
NAME = re.compile(r"[A-Za-z0-9_-]+")


class OffgridError(ValueError):
    """A table or a run that the comparison cannot use."""


def check_name(name: str) -> str:
    if not NAME.fullmatch(name):
        raise OffgridError(f"--name {name!r} is not one plain word of letters, digits, '-' and '_';"
                           " it names the report's file")
    return name


def _rounded(value: float) -> float:
    return float(f"{value:.6g}")


def _log_between(low: float, high: float, unit: float) -> float:
    return _rounded(math.exp(math.log(low) + unit * (math.log(high) - math.log(low))))


def sample(slews: list[float], loads: list[float], count: int = COUNT, seed: int = SEED) -> list[tuple[float, float]]:
    """A fixed set of points inside the starting axes, log-uniform, some in their last intervals.

    Every point lies off the grid of the starting axes, so it is never a table entry before the
    refinement adds lines.
    """
    forced = LAST_SLEW + LAST_LOAD + LAST_BOTH
    if count <= forced:
        raise OffgridError(f"{count} points leave none for the hypercube after {forced} forced ones")
    units = qmc.LatinHypercube(d=2, seed=seed).random(count)
    found = []
    for k, (u, v) in enumerate(units):
        if k < LAST_SLEW:
            s_range, l_range = (slews[-2], slews[-1]), (loads[0], loads[-1])
        elif k < LAST_SLEW + LAST_LOAD:
            s_range, l_range = (slews[0], slews[-1]), (loads[-2], loads[-1])
        elif k < forced:
            s_range, l_range = (slews[-2], slews[-1]), (loads[-2], loads[-1])
        else:
            s_range, l_range = (slews[0], slews[-1]), (loads[0], loads[-1])
        point = (_log_between(*s_range, u), _log_between(*l_range, v))
        if point[0] in slews or point[1] in loads:
            raise OffgridError(f"point {point} lies on a grid line of the starting axes")
        found.append(point)
    return found


def fixed(cell: str, inputs: list[str]) -> list[tuple[str, tuple[float, float]]]:
    """The fixed points of a cell, each on one of its inputs."""
    found = []
    for pin, slew, load in FIXED.get(cell, []):
        if pin not in inputs:
            raise OffgridError(f"the fixed point of {cell} at {slew} ns, {load} pF names pin {pin}, which it lacks")
        found.append((pin, (slew, load)))
    return found


@dataclass(frozen=True)
class Target:
    """One arc of one cell variant that an off-grid point is compared on."""

    cell: str
    variant: str
    pin: str


def assign(points: list[tuple[float, float]], targets: list[Target]) -> list[tuple[Target, tuple[float, float]]]:
    """Points handed to the targets in turn, so that each arc gets its share."""
    if not targets:
        raise OffgridError("no arc to place the off-grid points on")
    return [(targets[k % len(targets)], point) for k, point in enumerate(points)]


def simulated(kind, pin: str, by_state: dict[str, dict], sense: str) -> dict[str, float]:
    """The slowest delay and transition per output edge over the side states of one sense.

    by_state maps a side-state label to the edges that characterise.edges found there.
    """
    found = {}
    for side, edges in by_state.items():
        state = {} if side == "-" else {name.lstrip("!"): int(not name.startswith("!")) for name in side.split("&")}
        if cells.sense(kind, pin, state) != sense:
            continue
        for out in ("rise", "fall"):
            for name, quantity in ((f"cell_{out}", "delay"), (f"{out}_transition", "transition")):
                value = edges[out][quantity]
                if not math.isfinite(value):
                    raise OffgridError(f"pin {pin} state {side}: {name} is {value}")
                found[name] = max(found.get(name, -math.inf), value)
    if set(found) != set(TABLES):
        raise OffgridError(f"pin {pin}: no side state of sense {sense} was simulated")
    return found


def compare(arc: dict, truth: dict[str, float], slew: float, load: float) -> list[dict]:
    """Lookup against the run for each table of one arc, with the error's share of the arc bound."""
    rows = []
    for name in TABLES:
        if name not in arc:
            raise OffgridError(f"arc {arc.get('related_pin')} has no {name} table")
        try:
            looked = table.interpolate(arc["index_1"], arc["index_2"], arc[name], slew, load)
        except ValueError as error:
            raise OffgridError(f"arc {arc.get('related_pin')} {name}: {error}") from None
        error_ps = (looked - truth[name]) * 1e3
        rows.append({"table": name, "slew": slew, "load": load, "lookup_ns": looked, "run_ns": truth[name],
                     "error_ps": error_ps,
                     "share": characterise.bound_share(error_ps, truth[name] * 1e3, characterise.ARC_PERCENT,
                                                       characterise.ARC_PS)})
    return rows


def past(rows: list[dict]) -> list[dict]:
    """The rows whose error lies past the arc bound; a share of exactly 1 is within it."""
    return [row for row in rows if row["share"] > 1.0]


def past_line(row: dict) -> str:
    return (f"{row['cell']} {row['variant']} {row['pin']} {row['table']} at {row['slew']} ns, {row['load']} pF:"
            f" {row['error_ps']:+.2f} ps, share {row['share']:.3f}")


def worst(rows: list[dict]) -> dict | None:
    """The row with the largest share; the first of equal ones."""
    found = None
    for row in rows:
        if found is None or row["share"] > found["share"]:
            found = row
    return found


# Tables, runs and the comparison of one corner

def checked_tables(path, cell: str, corner: dict, aged: bool, netlist, profile: str, parameter_set: str) -> dict:
    """A cell's tables from any folder, refused unless they come from the netlist that the run
    simulates and, when aged, from the profile and parameter set given.

    The netlist is known by its digest, so tables kept from an earlier run pass as long as the
    netlist they were made from is the one there now.
    """
    shifts = derate.netlist_shifts(netlist) if aged else None
    content = characterise.read_tables(path, cell, corner["name"], aged, shifts)
    expected = characterise.made_record(None, corner, netlist, profile if aged else None,
                                        parameter_set if aged else None)
    characterise.check_made(path, content, expected)
    return content


def plan(cell: str, kind, variant: str, corner: dict, netlist, assigned: list[tuple[str, tuple]],
         limits: dict):
    """One sweep of a cell variant: each assigned point in every side state of its pin, and the
    leakage states that the energy of characterise.edges subtracts."""
    from . import spice

    wanted, meaning = [], {}
    for pin, (slew, load) in assigned:
        for side in cells.sensitising(kind, pin):
            key = (pin, characterise.side_label(side), slew, load)
            if key in meaning.values():
                continue
            point = characterise.transient_point(kind, pin, side, slew, load, corner["vdd"], limits)
            point.label = f"p{len(wanted)}"
            point.title = f"{cell} {variant} off-grid, arc {pin} to Y with {key[1]}, slew {slew} ns, load {load} pF"
            meaning[point.label] = key
            wanted.append(point)
    for state in cells.states(cells.spec_of(kind).inputs):
        point = characterise.leakage_point(kind, state, corner["vdd"])
        point.label = f"p{len(wanted)}"
        point.title = f"{cell} {variant} leakage in state {cells.when(state)}"
        meaning[point.label] = ("leakage", cells.when(state))
        wanted.append(point)
    header = characterise.header_text(cell, kind, corner, netlist)
    return spice.Sweep(f"offgrid/{corner['name']}/{cell}", header, wanted), meaning


def judge(cell: str, kind, tables: dict, assigned: list[tuple[str, tuple]], values: dict, corner: dict,
          limits: dict) -> list[dict]:
    """Rows of every assigned point of one cell variant: each arc of its pin, each timing table."""
    leakage = {key[1]: found["leak"] for key, found in values.items() if key[0] == "leakage"}
    rows = []
    for pin, (slew, load) in assigned:
        by_state = {}
        for side in cells.sensitising(kind, pin):
            key = (pin, characterise.side_label(side), slew, load)
            if key not in values:
                raise OffgridError(f"{cell}: no run for arc {pin} with {key[1]} at {slew} ns, {load} pF")
            by_state[key[1]] = characterise.edges(kind, pin, side, values[key], load, corner["vdd"], slew,
                                                  limits, leakage)
        arcs = [arc for arc in tables["arcs"] if arc["related_pin"] == pin]
        if not arcs:
            raise OffgridError(f"{cell}: the tables have no arc from {pin}")
        for arc in arcs:
            truth = simulated(kind, pin, by_state, arc["timing_sense"])
            for row in compare(arc, truth, slew, load):
                rows.append({"cell": cell, "pin": pin, "sense": arc["timing_sense"], **row})
    return rows
