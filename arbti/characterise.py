"""NLDM characterisation of own cells, fresh and aged, with a between-point check that adds index points."""

from __future__ import annotations

import concurrent.futures
import json
import math
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import between, cells, derate, files, liberty, nbti, spice, table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# Starting index: seven geometric points per axis, loads scaled by drive
BASE_SLEWS = (0.01, 1.5)
BASE_LOADS = (0.0005, 0.1)
BASE_POINTS = 7

# Between-point bound that adds points: three quarters of the specification's arc bound,
# leaving room for the difference between our run and the one that judges the table
REFINE_PERCENT = 3.75
REFINE_PS = 1.5
ARC_PERCENT = 5.0
ARC_PS = 2.0

# Three passes left the aged arbti_nor2_01v8_lvt rise transition 3.52 ps off on 70.11 ps at
# 0.142 ns and 0.5 fF, just past the arc bound, so a fourth pass may add points. A miss that the
# prediction leaves uncalled is found a pass later, and arbti_nor2_g5v0d10v5 needed a fifth.
PASSES = 5

# Reference entry for the full-swing pin capacitance (nearest index values)
CAPACITANCE_SLEW = 0.05
CAPACITANCE_LOAD = 0.005

# rise_capacitance and fall_capacitance are the charge that takes the pin to the delay threshold,
# read off the tables of that charge at this input slew (ns) with the cell's output carrying this
# many of the pin's full-swing capacitance. The rising charge grows with slew, and at 0.3 ns each
# inverter's figure lies within 10 % of its value over the 20 ps to 1.5 ns of the loaded nodes of
# arbti.fanout.
THRESHOLD_SLEW = 0.3
THRESHOLD_FANOUT = 4

# The present window: settling allowance after an input ramp, and the settled band
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 200.0
SETTLED_FRACTION = 0.01

# A window sized from the response: the full ramp plus SETTLE_MARGIN times the slower
# neighbour's max(delay, 0) + transition, at least SETTLE_FLOOR_NS, never past the present
# window. With a single-pole tail the output settles to 1 % about 2.8 transitions after it
# crosses 50 %, so three responses leave room for a neighbour a little faster than the point.
SETTLE_MARGIN = 3.0
SETTLE_FLOOR_NS = 0.5

# A short window has settled when the supply current over its last tenth, less the final state's
# leakage, flowing on to the end of the present window would move the switching energy by less than
# this share
SETTLE_ENERGY_PERCENT = 1.0

# Time steps: ngspice steps at each ramp segment's corner, and tmax follows the load
RAMP_SEGMENTS = 20

# Simulator options of every cell deck, in this order; the deck template explains the values
DECK_OPTIONS = (("method", "trap"), ("xmu", "0.45"), ("reltol", "1e-4"))
STEP_PS = 2.0
STEP_PS_PER_PF = 100.0


class CharacteriseError(RuntimeError):
    """A characterisation that cannot go on: missing inputs or an unsupported library header."""


def rounded(value: float) -> float:
    return float(f"{value:.6g}")


def geometric(first: float, last: float, count: int) -> list[float]:
    if not (0 < first < math.inf and 0 < last < math.inf) or count < 2:
        raise CharacteriseError(f"a geometric axis needs two positive ends and two points or more,"
                                f" not {first!r} to {last!r} in {count}")
    ratio = (last / first) ** (1.0 / (count - 1))
    return [rounded(first * ratio**k) for k in range(count)]


def base_axes(drive: float = 1.0, cell: str = "") -> tuple[list[float], list[float]]:
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or not 0 < drive < math.inf:
        raise CharacteriseError(f"{cell or 'a cell'}: drive {drive!r} is not a positive number, so it gives"
                                f" no load axis")
    slews = geometric(*BASE_SLEWS, BASE_POINTS)
    loads = geometric(BASE_LOADS[0] * drive, BASE_LOADS[1] * drive, BASE_POINTS)
    return slews, loads


def midpoints(axis: list[float]) -> list[float]:
    return [rounded((a + b) / 2) for a, b in zip(axis, axis[1:])]


def between_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Centres of every interval and cell of the grid, where bilinear lookup is least certain."""
    slew_mid, load_mid = midpoints(slews), midpoints(loads)
    found = [(s, l) for s in slew_mid for l in loads]
    found += [(s, l) for s in slews for l in load_mid]
    found += [(s, l) for s in slew_mid for l in load_mid]
    return found


def bound_share(error_ps: float, reference_ps: float, percent: float, floor_ps: float) -> float:
    """An error as a share of its bound, the larger of a percentage and a floor; above 1 misses."""
    return abs(error_ps) / max(percent / 100.0 * abs(reference_ps), floor_ps)


def within(error_ps: float, reference_ps: float, percent: float, floor_ps: float) -> bool:
    return bound_share(error_ps, reference_ps, percent, floor_ps) <= 1.0


# Thresholds from the kit header

def thresholds(header: dict) -> dict[str, float]:
    """Fractions of the swing for delay and slew, from the kit's Liberty header."""
    try:
        derate = float(header["slew_derate_from_library"])
        found = {
            "input_rise": header["input_threshold_pct_rise"] / 100.0,
            "input_fall": header["input_threshold_pct_fall"] / 100.0,
            "output_rise": header["output_threshold_pct_rise"] / 100.0,
            "output_fall": header["output_threshold_pct_fall"] / 100.0,
            "lower_rise": header["slew_lower_threshold_pct_rise"] / 100.0,
            "upper_rise": header["slew_upper_threshold_pct_rise"] / 100.0,
            "lower_fall": header["slew_lower_threshold_pct_fall"] / 100.0,
            "upper_fall": header["slew_upper_threshold_pct_fall"] / 100.0,
        }
    except KeyError as missing:
        raise CharacteriseError(f"the kit header lacks {missing}") from None
    if derate != 1.0:
        raise CharacteriseError(f"slew_derate_from_library {derate} is not supported (only 1.0)")
    if found["lower_rise"] != found["lower_fall"] or found["upper_rise"] != found["upper_fall"]:
        raise CharacteriseError("rise and fall slew thresholds differ; the input ramp assumes one pair")
    return found


# Decks

@dataclass
class Variant:
    """One netlist of a cell at one corner: fresh, or aged under a profile."""

    label: str
    corner: str
    netlist: Path
    header: str = ""
    measured: dict = field(default_factory=dict)
    keys: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    recorded: dict = field(default_factory=dict)


def pwl_values(level_0: float, level_1: float, times: dict) -> list[float]:
    """A straight two-edge ramp, cut into segments so that each corner is a time step."""
    points = [(0.0, level_0)]
    for start, low, high in ((times["t1"], level_0, level_1), (times["t2"], level_1, level_0)):
        for k in range(RAMP_SEGMENTS + 1):
            points.append((start + times["ramp"] * k / RAMP_SEGMENTS, low + (high - low) * k / RAMP_SEGMENTS))
    return [value for point in points for value in point]


def options_text(options=DECK_OPTIONS) -> str:
    return " ".join(f"{name}={value}" for name, value in options)


def idle_sources(kind, suffix: str = "") -> str:
    """A PWL source per input at 0 V; points alter them and the load in place, so each point costs
    no re-parse."""
    idle = window(0.1, 0.001, 1.0)
    return "\n".join(f"V{pin.lower()}{suffix} {pin.lower()}{suffix} 0 pwl("
                     + " ".join(_number(v) for v in pwl_values(0.0, 0.0, idle)) + ")"
                     for pin in cells.spec_of(kind).inputs)


def connections_text(kind, suffix: str = "") -> str:
    """The nodes of a cell's ports, in the order of its subcircuit."""
    nodes = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", cells.spec_of(kind).output: "y"}
    return " ".join(f"{nodes.get(port, port.lower())}{suffix}" for port in cells.ports(kind))


def header_text(cell: str, kind, corner: dict, netlist: Path) -> str:
    return spice.render("cell_arcs.sp", cell=cell, corner=corner["name"], models=spice.models_path(),
                        process=corner["process"], netlist=netlist,
                        temperature=corner["temperature"], vdd=corner["vdd"], sources=idle_sources(kind),
                        connections=connections_text(kind), options=options_text())


def source_lines(kind, levels: dict[str, tuple[float, float]], times: dict, suffix: str = "") -> list[str]:
    lines = []
    for name in cells.spec_of(kind).inputs:
        values = " ".join(_number(v) for v in pwl_values(*levels[name], times))
        lines.append(f"alter @v{name.lower()}{suffix}[pwl] = [ {values} ]")
    return lines


def alter_lines(kind, levels: dict[str, tuple[float, float]], times: dict, load: float, suffix: str = "") -> list[str]:
    return source_lines(kind, levels, times, suffix) + [f"alter cload{suffix} = {_number(load * 1e-12)}"]


def _number(value: float) -> str:
    return f"{value:.7g}"


def present_window(slew_ns: float, load_pf: float, swing: float) -> float:
    """The window of one edge in ns before it was sized from the response: two ramps, the
    settling allowance and a time per pF of load."""
    return 2.0 * slew_ns / swing + SETTLE_NS + SETTLE_NS_PER_PF * load_pf


def response(delay_s: float, transition_s: float) -> float:
    """The response of one edge in ns. A delay may be negative, with a slow input into a light load,
    and then counts as zero."""
    return (max(delay_s, 0.0) + transition_s) * 1e9


def sized_window(slew_ns: float, load_pf: float, swing: float, response_ns: float) -> float:
    """The window of one edge in ns from the response of a neighbouring point."""
    if not response_ns > 0:
        raise ValueError(f"a response of {response_ns!r} ns cannot size a window")
    sized = slew_ns / swing + max(SETTLE_MARGIN * response_ns, SETTLE_FLOOR_NS)
    return min(sized, present_window(slew_ns, load_pf, swing))


def window(slew_ns: float, load_pf: float, swing: float, windows: tuple[float, float] | None = None) -> dict[str, float]:
    """Times of one two-edge transient, in seconds; `windows` gives each edge's window in ns, and
    without it both take the present window."""
    ramp = slew_ns / swing * 1e-9
    rise, fall = windows or (present_window(slew_ns, load_pf, swing),) * 2
    t1 = 0.1e-9
    t2 = t1 + rise * 1e-9
    stop = t2 + fall * 1e-9
    return {"ramp": ramp, "t1": t1, "t2": t2, "stop": stop}


def crossing_share(in_edge: str, limits: dict) -> float:
    """How far along a rail-to-rail input ramp the input crosses its delay threshold."""
    threshold = limits[f"input_{in_edge}"]
    return threshold if in_edge == "rise" else 1.0 - threshold


def edge_lines(tag: str, pin: str, in_edge: str, out_edge: str, start: float, end: float,
               vdd: float, limits: dict, ramp: float, suffix: str = "") -> list[str]:
    node, out, supply = f"{pin.lower()}{suffix}", f"y{suffix}", f"vpwr{suffix}"
    crossing = start + ramp * crossing_share(in_edge, limits)
    vin = vdd * limits[f"input_{in_edge}"]
    vout = vdd * limits[f"output_{out_edge}"]
    lower = vdd * limits[f"lower_{out_edge}"]
    upper = vdd * limits[f"upper_{out_edge}"]
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    s, e = _number(start), _number(end)
    return [
        f"meas tran d_{tag} trig v({node}) val={_number(vin)} td={s} {in_edge}=1"
        f" targ v({out}) val={_number(vout)} td={s} {out_edge}=1",
        f"meas tran t_{tag} trig v({out}) val={_number(first)} td={s} {out_edge}=1"
        f" targ v({out}) val={_number(second)} td={s} {out_edge}=1",
        f"meas tran q_{tag} integ i({supply}) from={s} to={e}",
        f"meas tran c_{tag} integ i(v{node}) from={s} to={e}",
        f"meas tran h_{tag} integ i(v{node}) from={s} to={_number(crossing)}",
        f"meas tran y_{tag} find v({out}) at={e}",
        f"meas tran i_{tag} avg i({supply}) from={_number(end - (end - start) / 10)} to={e}",
    ]


MEASURES = ("d", "t", "q", "c", "h", "y", "i")
MEANINGS = {"d": "delay", "t": "output transition", "q": "supply charge", "c": "input pin charge",
            "h": "input pin charge to the delay threshold", "y": "settled output",
            "i": "supply current over the window's last tenth"}
EDGES = {"r": "input rise", "f": "input fall"}


def transient_point(kind, pin: str, side: dict, slew: float, load: float, vdd: float,
                    limits: dict, windows: tuple[float, float] | None = None, suffix: str = "",
                    before: list[str] | None = None) -> spice.Point:
    """Input rises then falls; each edge is measured over its own window (ns, present without
    `windows`). suffix follows every node and source name of the cell, and before holds lines that
    run ahead of the point's own, as where a deck holds several cells."""
    swing = limits["upper_rise"] - limits["lower_rise"]
    times = window(slew, load, swing, windows)
    spec = cells.spec_of(kind)
    out_low = cells.evaluate(spec.function, {**side, pin: 0})
    out_high = cells.evaluate(spec.function, {**side, pin: 1})
    out_after_rise = "rise" if out_high > out_low else "fall"
    out_after_fall = "fall" if out_after_rise == "rise" else "rise"

    levels = {name: (0.0, vdd) if name == pin else (vdd * side[name],) * 2 for name in spec.inputs}
    lines = list(before or []) + alter_lines(kind, levels, times, load, suffix)
    step = times["ramp"] / RAMP_SEGMENTS
    largest = max(STEP_PS, STEP_PS_PER_PF * load) * 1e-12
    stop = times["stop"] + largest
    lines.append(f"tran {_number(step)} {_number(stop)} 0 {_number(largest)}")
    for tag, in_edge, out_edge, start, end in (("r", "rise", out_after_rise, times["t1"], times["t2"]),
                                               ("f", "fall", out_after_fall, times["t2"], times["stop"])):
        lines += edge_lines(tag, pin, in_edge, out_edge, start, end, vdd, limits, times["ramp"], suffix)
    expects = [f"{m}_{e}" for e in ("r", "f") for m in MEASURES]
    lines += [f"print {name}" for name in expects]
    lines += ["rusage trantime", "destroy all"]
    notes = {f"{m}_{e}": f"{MEANINGS[m]} after the {EDGES[e]}" for m in MEASURES for e in EDGES}
    return spice.Point("", "\n".join(lines), expects, notes=notes)


def leakage_point(kind, state: dict, vdd: float) -> spice.Point:
    levels = {name: (vdd * state[name],) * 2 for name in cells.spec_of(kind).inputs}
    lines = alter_lines(kind, levels, window(0.1, 0.001, 1.0), 0.001)
    lines += ["op", "let leak = -i(vpwr)", "print leak", "destroy all"]
    return spice.Point("", "\n".join(lines), ["leak"], notes={"leak": "DC supply current"})


# Reading a point

def ending_state(spec, side: dict, pin: str, level: int, leakage: dict[str, float]) -> str:
    """The input state an edge ends in, whose leakage must have been measured."""
    state = {**side, pin: level}
    found = cells.when({name: state[name] for name in spec.inputs})
    if found not in leakage:
        raise ValueError(f"no leakage for state {found}")
    return found


def edge_energy(values: dict, tag: str, out: str, vdd: float, load: float, seconds: float, leaking: float) -> float:
    """Energy in J beyond leakage and, on a rising output, the load's C V^2. The load charge still
    owed at the window's end comes from the supply too, so it is added."""
    energy = vdd * -values[f"q_{tag}"] - vdd * leaking * seconds
    if out == "rise":
        energy += load * 1e-12 * (vdd - values[f"y_{tag}"]) * vdd - load * 1e-12 * vdd * vdd
    return energy


def edges(kind, pin: str, side: dict, values: dict, load: float, vdd: float,
          slew: float, limits: dict, leakage: dict[str, float],
          windows: tuple[float, float] | None = None) -> dict[str, dict]:
    """Delay, transition, energy and pin capacitance per output edge, from one point and the
    windows it was simulated with.

    The leakage subtracted over each window is the DC supply current of the state the edge
    ends in; a current read off the transient's last step rings with the integration.
    """
    spec = cells.spec_of(kind)
    rises = cells.evaluate(spec.function, {**side, pin: 1}) > cells.evaluate(spec.function, {**side, pin: 0})
    swing = limits["upper_rise"] - limits["lower_rise"]
    times = window(slew, load, swing, windows)
    found = {}
    for tag, start, end, level in (("r", times["t1"], times["t2"], 1), ("f", times["t2"], times["stop"], 0)):
        out = "rise" if rises == bool(level) else "fall"
        final = values[f"y_{tag}"]
        if (out == "rise" and final < vdd * (1 - SETTLED_FRACTION)) or \
                (out == "fall" and final > vdd * SETTLED_FRACTION):
            raise ValueError(f"output not settled after the input {'rise' if level else 'fall'}"
                             f" ({final:.4g} V at {end * 1e9:.4g} ns)")

        leaking = leakage[ending_state(spec, side, pin, level, leakage)]
        energy = edge_energy(values, tag, out, vdd, load, end - start, leaking)
        charge = -values[f"c_{tag}"] if tag == "r" else values[f"c_{tag}"]
        found[out] = {
            "delay": values[f"d_{tag}"] * 1e9,
            "transition": values[f"t_{tag}"] * 1e9,
            "energy": energy * 1e12,
            "capacitance": charge / vdd * 1e12,
            "input": "rise" if tag == "r" else "fall",
        }
    return found


def unsettled(kind, pin: str, side: dict, values: dict, load: float, vdd: float, slew: float,
              limits: dict, leakage: dict[str, float], windows: tuple[float, float] | None = None) -> list[str]:
    """Why each edge of a point did not settle inside its window, or nothing when both did.

    An edge settles when its output ends within SETTLED_FRACTION of the rail. A window shorter than
    the present one must also give the energy that the present one would: the supply current
    averaged over its last tenth, less the leakage of the state it ends in, flowing on to the end of
    the present window must move the switching energy, the internal energy and the load's C V^2,
    by less than SETTLE_ENERGY_PERCENT. The present window is the reference, and some cells carry a
    slow tail through it (an internal stack node of a NOR2 that only leakage moves), so it is held
    to its output alone.
    """
    spec = cells.spec_of(kind)
    swing = limits["upper_rise"] - limits["lower_rise"]
    times = window(slew, load, swing, windows)
    rises = cells.evaluate(spec.function, {**side, pin: 1}) > cells.evaluate(spec.function, {**side, pin: 0})
    found = []
    for tag, start, end, level in (("r", times["t1"], times["t2"], 1), ("f", times["t2"], times["stop"], 0)):
        edge = f"after the input {'rise' if level else 'fall'}"
        out = "rise" if rises == bool(level) else "fall"
        final = values[f"y_{tag}"]
        rail = vdd if out == "rise" else 0.0
        if abs(final - rail) > SETTLED_FRACTION * vdd:
            found.append(f"output at {final:.4g} V {edge}, {end * 1e9:.4g} ns")
            continue
        leaking = leakage[ending_state(spec, side, pin, level, leakage)]
        energy = edge_energy(values, tag, out, vdd, load, end - start, leaking)
        rest = present_window(slew, load, swing) * 1e-9 - (end - start)
        if rest <= 1e-9 * (end - start):
            continue
        switching = abs(energy) + load * 1e-12 * vdd * vdd
        limit = SETTLE_ENERGY_PERCENT / 100 * switching / (vdd * rest)
        current = -values[f"i_{tag}"] - leaking
        if abs(current) > limit:
            found.append(f"supply current {current * 1e9:.4g} nA above leakage over the last tenth {edge},"
                         f" past {limit * 1e9:.4g} nA")
    return found


def side_label(side: dict) -> str:
    return cells.when(side) if side else "-"


# The characterisation of one cell, fresh and aged

@dataclass
class CellJob:
    """One cell at one corner, fresh and possibly aged, through all its passes.

    mode "predicted" simulates, in each side state, the between points that the second
    differences of that state's own tables call for, a fixed verification set in every state and
    every point of the intervals sent back to full checking; mode "full" simulates every between
    point in every side state.
    """

    cell: str
    kind: str | cells.Kind
    flavour: str
    slews: list[float]
    loads: list[float]
    variants: list[Variant]
    worst: dict = field(default_factory=dict)
    converged: bool = False
    passes: int = 0
    failure: str | None = None
    mode: str = "predicted"
    parts: int = 1
    full_slew: set = field(default_factory=set)
    full_load: set = field(default_factory=set)
    asked: dict = field(default_factory=dict)
    recheck: set = field(default_factory=set)
    counts: dict = field(default_factory=lambda: dict.fromkeys(("grid", "verification", "predicted", "recheck"), 0))
    reruns: int = 0

    def arcs(self):
        for pin in cells.spec_of(self.kind).inputs:
            for side in cells.sensitising(self.kind, pin):
                yield pin, side


@dataclass(slots=True)
class CellSweep(spice.Sweep):
    """A sweep of one cell variant: what each point label stands for, and where results go."""

    meaning: dict = field(default_factory=dict)
    variant: Variant | None = None


def _point_key(pin, side, slew, load):
    return (pin, side_label(side), slew, load)


def point_title(job: CellJob, variant: Variant, key: tuple) -> str:
    """Cell, corner, arc, slew and load of a point, as an error names it."""
    where = f"{job.cell} at {variant.corner}"
    if key[0] == "leakage":
        return f"{where}, leakage in state {key[1]}"
    pin, side, slew, load = key
    held = "no side input" if side == "-" else f"side inputs {side}"
    return f"{where}, arc {pin} to Y with {held}, slew {slew} ns, load {load} pF"


# Points of each round

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
QUANTITY_OF = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
               "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}


def grid_points(job: CellJob) -> list[tuple]:
    """Every grid point in every side state, with the verification set or, in full mode, every between point."""
    return [(pin, side, s, l) for pin, side in job.arcs() for s, l in grid_places(job) + first_between(job)]


def grid_places(job: CellJob) -> list[tuple[float, float]]:
    return [(s, l) for s in job.slews for l in job.loads]


def first_between(job: CellJob) -> list[tuple[float, float]]:
    """The between points of a pass's first round: every one in full mode, else the verification set."""
    if job.mode == "full":
        return between_points(job.slews, job.loads)
    return sorted(between.verification(job.slews, job.loads))


def grid_waves(job: CellJob) -> list[list[tuple]]:
    """The grid points not yet measured, in rounds whose points each have a measured neighbour.

    A point takes its window from the slower of its measured neighbours. The first pass has none,
    so its grid runs in rounds along the anti-diagonals from the smallest slew and load, each point
    taking its window from the points measured one round before beside it. Only the corner of the
    smallest slew and load takes the present window. Later passes add index values between measured
    ones, so their points all go in one round.
    """
    def waiting(place) -> bool:
        return any(_point_key(pin, side, *place) not in variant.measured
                   and _point_key(pin, side, *place) not in variant.errors
                   for variant in job.variants for pin, side in job.arcs())

    places = [place for place in grid_places(job) if waiting(place)]
    measured = any(key[0] != "leakage" for variant in job.variants for key in variant.measured)
    if measured:
        return [[(pin, side, *place) for pin, side in job.arcs() for place in places]] if places else []
    waves = []
    for number in range(len(job.slews) + len(job.loads) - 1):
        diagonal = [(slew, load) for i, slew in enumerate(job.slews) for j, load in enumerate(job.loads)
                    if i + j == number and (slew, load) in places]
        if diagonal:
            waves.append([(pin, side, *place) for pin, side in job.arcs() for place in diagonal])
    return waves


def in_ranges(low: float, high: float, ranges: set) -> bool:
    return any(first <= low and high <= last for first, last in ranges)


def full_intervals(job: CellJob) -> tuple[set[int], set[int]]:
    """Intervals of the present grid that lie in a range sent back to full checking."""
    slew = {i for i in range(len(job.slews) - 1) if in_ranges(job.slews[i], job.slews[i + 1], job.full_slew)}
    load = {j for j in range(len(job.loads) - 1) if in_ranges(job.loads[j], job.loads[j + 1], job.full_load)}
    return slew, load


def state_grid(job: CellJob, variant: Variant, pin: str, side: dict, corner: dict,
               limits: dict) -> dict[str, list[list[float]]]:
    """The timing tables of one arc in one side state on the grid, in ns."""
    grid = {(s, l): grid_edges(job, variant, pin, side, s, l, corner, limits) for s in job.slews for l in job.loads}
    return {name: [[grid[(s, l)][QUANTITY_OF[name][0]][QUANTITY_OF[name][1]] for l in job.loads]
                   for s in job.slews] for name in TABLE_NAMES}


def predicted_points(job: CellJob, corner: dict, limits: dict,
                     variants: list[Variant] | None = None) -> dict[str, list[tuple]]:
    """Per variant, each arc and side state at the between points that its own tables call for,
    and every arc and state at the points of the intervals under full checking.

    A side state whose tables are smooth around a point is not run there, whether or not it is
    the slowest. Where the slowest state of an arc differs between the ends of an interval, its
    between point runs in every state of that arc. `variants` picks some of the job's variants, by
    default all.
    """
    slew_full, load_full = full_intervals(job)
    full = between.interval_points(job.slews, job.loads, slew_full, load_full)
    wanted = {}
    for variant in job.variants if variants is None else variants:
        grids, senses = {}, {}
        for pin, side in job.arcs():
            grids[(pin, side_label(side))] = state_grid(job, variant, pin, side, corner, limits)
            senses.setdefault((pin, cells.sense(job.kind, pin, side)), []).append(side_label(side))

        # Points where another state takes over, in every state of the arc
        switched = {}
        for (pin, _), labels in senses.items():
            if len(labels) < 2:
                continue
            points = set()
            for name in TABLE_NAMES:
                _, chosen = table.slowest({label: grids[(pin, label)][name] for label in labels})
                points |= between.switching(job.slews, job.loads, chosen)
            for label in labels:
                switched[(pin, label)] = points

        found = []
        for pin, side in job.arcs():
            tables = grids[(pin, side_label(side))]
            asked = between.wanted(job.slews, job.loads, [tables[name] for name in TABLE_NAMES],
                                   REFINE_PERCENT, REFINE_PS)
            asked |= switched.get((pin, side_label(side)), set())
            job.asked.setdefault((variant.label, pin, side_label(side)), set()).update(asked)
            found += [(pin, side, *point) for point in sorted(asked | full)]
        wanted[variant.label] = found
    return wanted


def recheck_points(job: CellJob) -> dict[str, list[tuple]]:
    """Per variant, the points that the last check asked for, in every state."""
    return {variant.label: [(pin, side, *point) for point in sorted(job.recheck) for pin, side in job.arcs()]
            for variant in job.variants}


def sweeps_of(job: CellJob, corner: dict, limits: dict, wanted: dict[str, list[tuple]], stage: str,
              leakage: bool = False, variants: list[Variant] | None = None) -> list[CellSweep]:
    """The points not yet measured, each variant's split over the cell's parts; `variants` picks
    some of the job's variants, by default all."""
    sweeps = []
    for variant in job.variants if variants is None else variants:
        chosen = {}
        for pin, side, slew, load in wanted.get(variant.label, []):
            key = _point_key(pin, side, slew, load)
            if key in variant.measured or key in variant.errors or key in chosen:
                continue
            if key not in variant.windows:
                variant.windows[key] = point_windows(job, variant, key, limits)
            chosen[key] = transient_point(job.kind, pin, side, slew, load, corner["vdd"], limits,
                                          variant.windows[key])
        if leakage:
            for state in cells.states(cells.spec_of(job.kind).inputs):
                chosen[("leakage", cells.when(state))] = leakage_point(job.kind, state, corner["vdd"])
        items = list(chosen.items())
        for number, (key, point) in enumerate(items):
            point.label = f"p{number}"
            point.title = point_title(job, variant, key)
        for part in range(job.parts):
            share = items[part::job.parts]
            if share:
                sweeps.append(CellSweep(f"{variant.corner}/{job.cell}/pass{job.passes}/{stage}/{part}",
                                        variant.header, [point for _, point in share],
                                        session=session_name(job, variant, part),
                                        meaning={point.label: key for key, point in share}, variant=variant))
    return sweeps


def point_windows(job: CellJob, variant: Variant, key: tuple, limits: dict) -> tuple[float, float]:
    """Each edge's window in ns for a point: the one recorded with its table entry where there is
    one, else sized from the slower of its measured neighbours, else the present window.

    The neighbours are the measured points of the same arc and side state at the point's own index
    values or the nearest measured ones on either side in each axis. Those that share the point's
    slew or load are taken where there are any, since they bracket it; the diagonal ones otherwise.
    Where every neighbour has a lighter load than the point, as along the smallest slew in the
    first pass, each response is scaled up by the ratio of the loads, since a loaded output's
    response grows about in proportion to its load.
    """
    pin, side, slew, load = key
    swing = limits["upper_rise"] - limits["lower_rise"]
    if key in variant.recorded:
        return variant.recorded[key]
    measured = {(k[2], k[3]): values for k, values in variant.measured.items() if k[0] == pin and k[1] == side}

    def beside(axis: list[float], value: float) -> set[float]:
        lower = [each for each in axis if each < value]
        upper = [each for each in axis if each > value]
        return set(lower[-1:] + upper[:1] + ([value] if value in axis else []))

    slews, loads = sorted({s for s, _ in measured}), sorted({l for _, l in measured})
    around = [(s, l) for s in beside(slews, slew) for l in beside(loads, load)
              if (s, l) in measured and (s, l) != (slew, load)]
    corners = [place for place in around if place[0] == slew or place[1] == load] or around
    if not corners:
        present = present_window(slew, load, swing)
        return present, present
    lighter = all(place[1] < load for place in corners)
    found = []
    for tag, edge in (("r", "input rise"), ("f", "input fall")):
        responses = []
        for place in sorted(corners):
            values = measured[place]
            try:
                responses.append(response(values[f"d_{tag}"], values[f"t_{tag}"]) * (load / place[1] if lighter else 1.0))
            except (KeyError, TypeError) as problem:
                raise ValueError(f"{job.cell} {variant.label} at {variant.corner}, arc {pin} with {side}: the"
                                 f" neighbour at {place[0]} ns, {place[1]} pF has no delay and transition after"
                                 f" the {edge} ({problem})") from None
        slowest = max(responses)
        if not slowest > 0 or slowest != slowest or slowest == float("inf"):
            raise ValueError(f"{job.cell} {variant.label} at {variant.corner}, arc {pin} with {side}: a neighbour"
                             f" of {slew} ns, {load} pF gives a response of {slowest!r} ns after the {edge}")
        found.append(sized_window(slew, load, swing, slowest))
    return found[0], found[1]


def plan(job: CellJob, corner: dict, limits: dict, first: bool) -> list[spice.Sweep]:
    """The first round of a pass: grid points, and the verification set or every between point."""
    return sweeps_of(job, corner, limits, {variant.label: grid_points(job) for variant in job.variants},
                     "grid", leakage=first)


def session_name(job: CellJob, variant: Variant, part: int = 0) -> str:
    name = f"{variant.corner}/{job.cell}"
    return f"{name}/{part}" if job.parts > 1 else name


def absorb(sweep: CellSweep, result: spice.SweepResult) -> None:
    variant = sweep.variant
    for label, key in sweep.meaning.items():
        if label in result.errors:
            variant.errors[key] = result.errors[label]
            continue
        values = result.values[label]
        if key[0] == "leakage":
            variant.leakage[key[1]] = values["leak"]
        else:
            variant.measured[key] = values
            variant.keys[key] = result.keys[label]


def settle_reruns(job: CellJob, sweeps: list[CellSweep], corner: dict, limits: dict) -> dict[str, list[tuple]]:
    """Per variant, the points of these sweeps to run again with the present window.

    A point whose short window did not settle, or whose measurement failed in it, runs again with
    the present window. A point that does not settle in the present window is an error, and none
    is written from a window that did not settle.
    """
    swing = limits["upper_rise"] - limits["lower_rise"]
    sides = {(pin, side_label(side)): side for pin, side in job.arcs()}
    wanted: dict[str, list[tuple]] = {}
    for sweep in sweeps:
        variant = sweep.variant
        for key in sweep.meaning.values():
            if key[0] == "leakage":
                continue
            pin, label, slew, load = key
            side = sides[(pin, label)]
            if key in variant.errors:
                problems = [variant.errors[key]]
            else:
                problems = unsettled(job.kind, pin, side, variant.measured[key], load, corner["vdd"], slew, limits,
                                     variant.leakage, variant.windows[key])
            if not problems:
                continue
            present = present_window(slew, load, swing)
            variant.measured.pop(key, None)
            variant.keys.pop(key, None)
            if any(abs(each - present) > 1e-9 * present for each in variant.windows[key]):
                variant.errors.pop(key, None)
                variant.windows[key] = (present, present)
                wanted.setdefault(variant.label, []).append((pin, side, slew, load))
            else:
                variant.errors[key] = (f"{point_title(job, variant, key)}: not settled in the present window:"
                                       f" {'; '.join(problems)}")
    return wanted


def point_values(variant: Variant, pin: str, side: dict, slew: float, load: float) -> dict:
    key = _point_key(pin, side, slew, load)
    if key in variant.errors:
        raise ValueError(variant.errors[key])
    return variant.measured[key]


def grid_edges(job: CellJob, variant: Variant, pin: str, side: dict, slew: float, load: float,
               corner: dict, limits: dict) -> dict:
    return edges(job.kind, pin, side, point_values(variant, pin, side, slew, load), load, corner["vdd"], slew,
                 limits, variant.leakage, variant.windows.get(_point_key(pin, side, slew, load)))


def send_back(job: CellJob, point: tuple) -> None:
    """Send the intervals of a between point back to full checking from this pass on."""
    i, j = between.intervals_of(job.slews, job.loads, point)
    if i is not None:
        job.full_slew.add((job.slews[i], job.slews[i + 1]))
    if j is not None:
        job.full_load.add((job.loads[j], job.loads[j + 1]))
    slew_full, load_full = full_intervals(job)
    job.recheck |= between.interval_points(job.slews, job.loads, slew_full, load_full)


def check(job: CellJob, corner: dict, limits: dict) -> tuple[set[int], set[int]]:
    """Intervals whose between points miss the refinement bound; keeps the worst miss per arc.

    Each side state's tables are checked against that state's runs at the between points where
    it was simulated. An on-axis midpoint that misses blames its own axis. A cell centre that
    misses, with neither of its intervals blamed already, blames the axis whose midpoints beside
    it miss by more.

    A verification point that misses while the prediction had not called for it sends its slew
    and load intervals back to full checking, and a missed centre whose four midpoints were not
    all simulated asks for them. The points that these add are left in job.recheck, and the
    blame is final only once none of them is left unmeasured.
    """
    slew_mid, load_mid = midpoints(job.slews), midpoints(job.loads)
    slew_blamed, load_blamed = set(), set()
    centres = []
    job.worst = {}
    job.recheck = set()
    verification = between.verification(job.slews, job.loads) if job.mode != "full" else set()
    for variant in job.variants:
        for pin, side in job.arcs():
            label = side_label(side)
            tables = state_grid(job, variant, pin, side, corner, limits)
            asked = job.asked.get((variant.label, pin, label), set())
            runs = {point: grid_edges(job, variant, pin, side, *point, corner, limits)
                    for point in between_points(job.slews, job.loads)
                    if _point_key(pin, side, *point) in variant.measured
                    or _point_key(pin, side, *point) in variant.errors}
            for name in TABLE_NAMES:
                out, quantity = QUANTITY_OF[name]
                title = f"{variant.label} {pin} {label} {out} {quantity}"
                ratio = {}
                for point, found in runs.items():
                    truth = found[out][quantity] * 1e3
                    error = table.interpolate(job.slews, job.loads, tables[name], *point) * 1e3 - truth
                    ratio[point] = bound_share(error, truth, REFINE_PERCENT, REFINE_PS)
                    spec = bound_share(error, truth, ARC_PERCENT, ARC_PS)
                    if spec > job.worst.get(title, (-1,))[0]:
                        job.worst[title] = (spec, error, truth, *point)
                    if point in verification and ratio[point] > 1.0 and point not in asked:
                        send_back(job, point)
                for point, value in ratio.items():
                    s, l = point
                    if value <= 1.0:
                        continue
                    if s in slew_mid and l in load_mid:
                        i, j = slew_mid.index(s), load_mid.index(l)
                        beside = [(s, job.loads[j]), (s, job.loads[j + 1]), (job.slews[i], l), (job.slews[i + 1], l)]
                        if all(each in ratio for each in beside):
                            centres.append((i, j, ratio))
                        else:
                            job.recheck |= set(beside)
                    elif s in slew_mid:
                        slew_blamed.add(slew_mid.index(s))
                    else:
                        load_blamed.add(load_mid.index(l))
    for i, j, ratio in centres:
        if i in slew_blamed or j in load_blamed:
            continue
        along_slew = max(ratio[(slew_mid[i], job.loads[j])], ratio[(slew_mid[i], job.loads[j + 1])])
        along_load = max(ratio[(job.slews[i], load_mid[j])], ratio[(job.slews[i + 1], load_mid[j])])
        (slew_blamed if along_slew >= along_load else load_blamed).add(i if along_slew >= along_load else j)
    job.recheck = {point for point in job.recheck
                   if any(_point_key(pin, side, *point) not in variant.measured
                          and _point_key(pin, side, *point) not in variant.errors
                          for variant in job.variants for pin, side in job.arcs())}
    return slew_blamed, load_blamed


def refine(axis: list[float], intervals: set[int]) -> list[float]:
    middle = midpoints(axis)
    return sorted(set(axis) | {middle[i] for i in intervals})


def arc_of(pin: str, sense: str, states: dict[str, dict], slews: list[float], loads: list[float]) -> dict:
    """One arc's tables, each entry from the slowest of the given side states."""
    arc = {"related_pin": pin, "timing_sense": sense, "index_1": slews, "index_2": loads, "sides": {}}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
        worst, chosen = table.slowest({label: entry[name] for label, entry in states.items()})
        arc[name] = worst
        if name.startswith("cell_"):
            arc["sides"][name] = chosen
    arc["side_states"] = sorted(states)
    return arc


def threshold_capacitance(values: dict, in_edge: str, vdd: float, limits: dict) -> float:
    """The charge into the pin up to its delay threshold over the voltage it crossed, in pF."""
    tag = "r" if in_edge == "rise" else "f"
    charge = -values[f"h_{tag}"] if in_edge == "rise" else values[f"h_{tag}"]
    return charge / (vdd * crossing_share(in_edge, limits)) * 1e12


def pin_capacitances(job: CellJob, variant: Variant, pin: str, corner: dict, limits: dict) -> dict:
    """A pin's three capacitances, each the largest over its side states.

    capacitance is the mean of the charge over the full swing, rising and falling, at the entry
    nearest CAPACITANCE_SLEW and CAPACITANCE_LOAD. rise_capacitance and fall_capacitance are the
    charge to the delay threshold, looked up at THRESHOLD_SLEW with THRESHOLD_FANOUT times that
    capacitance on the output, since a driver's delay to its threshold sees only the charge its
    loads take by then. threshold_by_slew gives that charge at each slew of the index, with the
    same load, to show how far the figure moves with the slew of the node.
    """
    reference = (min(job.slews, key=lambda s: abs(s - CAPACITANCE_SLEW)),
                 min(job.loads, key=lambda l: abs(l - CAPACITANCE_LOAD)))
    sides = cells.sensitising(job.kind, pin)
    full = {"rise": [], "fall": []}
    for side in sides:
        found = grid_edges(job, variant, pin, side, *reference, corner, limits)
        for out in ("rise", "fall"):
            full[found[out]["input"]].append(found[out]["capacitance"])
    capacitance = (max(full["rise"]) + max(full["fall"])) / 2
    load = THRESHOLD_FANOUT * capacitance
    if not job.loads[0] <= load <= job.loads[-1] or not job.slews[0] <= THRESHOLD_SLEW <= job.slews[-1]:
        raise ValueError(f"{job.cell} {variant.label} at {variant.corner} pin {pin}: {THRESHOLD_SLEW} ns and"
                         f" {THRESHOLD_FANOUT} x {capacitance:.6g} pF lie outside the index"
                         f" ({job.slews[0]} to {job.slews[-1]} ns, {job.loads[0]} to {job.loads[-1]} pF)")
    threshold, by_slew = {}, {"slews": list(job.slews)}
    for in_edge in ("rise", "fall"):
        found, rows = [], []
        for side in sides:
            grid = [[threshold_capacitance(point_values(variant, pin, side, s, l), in_edge, corner["vdd"], limits)
                     for l in job.loads] for s in job.slews]
            found.append(table.interpolate(job.slews, job.loads, grid, THRESHOLD_SLEW, load))
            rows.append([table.interpolate(job.slews, job.loads, grid, s, load) for s in job.slews])
        threshold[in_edge] = max(found)
        by_slew[in_edge] = [max(values) for values in zip(*rows)]
    return {"capacitance": capacitance, "rise_capacitance": threshold["rise"], "fall_capacitance": threshold["fall"],
            "threshold_by_slew": by_slew}


def tables_of(job: CellJob, variant: Variant, corner: dict, limits: dict) -> dict:
    """The cell's Liberty content at one corner, each entry from its slowest side state."""
    spec = cells.spec_of(job.kind)
    arcs, pins = [], {}
    for pin in spec.inputs:
        by_sense: dict[str, dict] = {}
        for side in cells.sensitising(job.kind, pin):
            grid = {(s, l): grid_edges(job, variant, pin, side, s, l, corner, limits)
                    for s in job.slews for l in job.loads}
            entry = {}
            for out in ("rise", "fall"):
                entry[f"cell_{out}"] = [[grid[(s, l)][out]["delay"] for l in job.loads] for s in job.slews]
                entry[f"{out}_transition"] = [[grid[(s, l)][out]["transition"] for l in job.loads]
                                              for s in job.slews]
                entry[f"{out}_power"] = [[grid[(s, l)][out]["energy"] for l in job.loads]
                                         for s in job.slews]
            by_sense.setdefault(cells.sense(job.kind, pin, side), {})[side_label(side)] = entry

        # A non-unate pin gets one arc per sense, each from the side states of that sense
        for sense in sorted(by_sense):
            arcs.append(arc_of(pin, sense, by_sense[sense], job.slews, job.loads))
        pins[pin] = pin_capacitances(job, variant, pin, corner, limits)

    leakage = []
    for state in cells.states(spec.inputs):
        label = cells.when(state)
        if label not in variant.leakage:
            raise ValueError(variant.errors.get(("leakage", label), f"no leakage for {label}"))
        leakage.append({"when": label, "value": variant.leakage[label] * corner["vdd"] * 1e9})
    keys = {f"{k[0]} {k[1]} {k[2]} {k[3]}": v for k, v in variant.keys.items()
            if k[2] in job.slews and k[3] in job.loads}
    windows = {f"{k[0]} {k[1]} {k[2]} {k[3]}": list(variant.windows[k]) for k in variant.keys
               if k[2] in job.slews and k[3] in job.loads}
    return {
        "cell": job.cell,
        "flavour": job.flavour,
        "kind": spec.name or job.kind,
        "function": spec.function,
        "area": spec.area,
        "area_note": spec.area_note,
        "inputs": list(spec.inputs),
        "output": spec.output,
        "pins": pins,
        "leakage": leakage,
        "cell_leakage_power": sum(item["value"] for item in leakage) / len(leakage),
        "arcs": arcs,
        "corner": variant.corner,
        "netlist": str(variant.netlist.resolve().relative_to(ROOT))
        if variant.netlist.resolve().is_relative_to(ROOT) else str(variant.netlist),
        "runs": keys,
        "windows": windows,
    }


def lanes(limit: int, variants: int) -> tuple[int, int]:
    """Cells characterised at once, and ngspice processes per cell, within a process limit.

    A cell keeps one process per variant through all its passes, so its models load once per
    corner. Below two processes a cell's variants share one, and each round loads them again.
    """
    per_cell = max(1, min(variants, limit))
    return max(1, limit // per_cell), per_cell


# A cell whose first round costs more than this many drive-1 transients per process is split over
# more processes, each with its own model load, so that it does not run on alone at the end
PART_POINTS = 150


def first_cost(job: CellJob) -> float:
    """The first round of one variant in drive-1 transients.

    A transient's window grows with the load axis, which scales with the drive, so a kit cell of
    drive 4 took 0.56 s a transient against 0.13 s to 0.17 s for the own cells in the CI run of
    347d794 on eight cores, where it ran on alone for the last half of the characterisation.
    """
    return len(grid_points(job)) * cells.spec_of(job.kind).drive


def parts_of(job: CellJob, limit: int, widest: int = 1) -> int:
    """Processes per variant: enough that none costs much more than PART_POINTS of the first round.

    `widest` is the most variants of any cell in the run. Where that cell takes every process, the
    run splits nothing, since its one-variant cells then run in pairs beside each other and a split
    only adds a model load and a wait at each round. The six kit cells and arbti_inv_01v8 at tt on
    two processes took 555 s with the kit cells split (at c45b464) and 497 s whole (at 9c1cb2a),
    with the same tables.
    """
    if widest >= limit:
        return 1
    per_variant = max(1, limit // len(job.variants))
    return max(1, min(per_variant, round(first_cost(job) / PART_POINTS)))


class Budget:
    """ngspice processes still free under the limit; a cell takes its processes while it runs."""

    def __init__(self, limit: int):
        self.free = limit
        self.condition = threading.Condition()

    def take(self, count: int) -> None:
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count: int) -> None:
        with self.condition:
            self.free += count
            self.condition.notify_all()


class Progress:
    """Run figures summed over cells and per cell, and one printed line per cell, pass and round."""

    def __init__(self, cells_total: int, report=print):
        self.stats = {"loads": 0, "transients": 0, "analysis_s": 0.0, "sweep_wall_s": 0.0, "cached": 0,
                      "points": 0, "failed": 0, "reruns": 0, "rejected": [], "cells": {}}
        self.cells_total = cells_total
        self.cells_done = 0
        self.report = report
        self.lock = threading.Lock()

    def sweep(self, job: CellJob, sweep: CellSweep, result: spice.SweepResult) -> None:
        total = len(sweep.meaning)
        failed = sum(1 for label in sweep.meaning if label in result.errors)
        stage = sweep.name.split("/")[-2]
        with self.lock:
            for name in ("loads", "transients", "analysis_s", "cached"):
                self.stats[name] += getattr(result, name)
            self.stats["sweep_wall_s"] += result.wall_s
            self.stats["points"] += total
            self.stats["failed"] += failed
            self.stats["rejected"] += result.rejected
            own = self.stats["cells"].setdefault(job.cell, {"loads": 0, "transients": 0, "analysis_s": 0.0,
                                                            "points": 0, "cached": 0})
            for name in ("loads", "transients", "analysis_s", "cached"):
                own[name] += getattr(result, name)
            own["points"] += total
            self.report(f"  {sweep.session} pass {job.passes + 1} {stage}: {total - failed} of {total} points"
                        f" measured ({result.cached} from the cache, {failed} failed),"
                        f" {result.loads} model load(s), {result.transients} transients,"
                        f" analysis {result.analysis_s:.1f} s, wall {result.wall_s:.1f} s", flush=True)

    def cell(self, job: CellJob, wall_s: float = 0.0) -> None:
        with self.lock:
            self.cells_done += 1
            own = self.stats["cells"].setdefault(job.cell, {"loads": 0, "transients": 0, "analysis_s": 0.0,
                                                            "points": 0, "cached": 0})
            own.update(wall_s=wall_s, processes=len(job.variants) * job.parts, between=dict(job.counts),
                       reruns=job.reruns)
            state = f"failed: {job.failure}" if job.failure else (
                "converged" if job.converged else "between points still miss")
            self.stats["reruns"] += job.reruns
            self.report(f"  {job.cell} done after {job.passes + 1} pass(es), {len(job.slews)} x"
                        f" {len(job.loads)} grid, {state}; {job.reruns} rerun(s); {self.cells_done} of"
                        f" {self.cells_total} cells done", flush=True)


def characterise(jobs: list[CellJob], corner_of: dict[str, dict], limits: dict,
                 workers: int | None = None, report=print, observe=None) -> dict:
    """Simulate, check between points and refine until every cell passes or the passes run out.

    Cells run side by side, each with its own ngspice processes for all its passes, so that no
    more processes than the limit exist at any time. The largest cell that fits the free
    processes starts first, so a one-process cell never waits behind a two-process one while a
    process stands idle.
    """
    start = time.monotonic()
    limit = spice.process_limit(workers)
    budget = Budget(limit)
    progress = Progress(len(jobs), report)
    trees: dict = {}
    widest = max((len(job.variants) for job in jobs), default=1)
    for job in jobs:
        job.parts = parts_of(job, limit, widest)
    need = {id(job): min(limit, len(job.variants) * job.parts) for job in jobs}

    def run(job: CellJob) -> None:
        try:
            spice.check_stop()
            run_job(job, corner_of[job.cell], limits, spice.Runner(need[id(job)], trees), progress, observe)
        finally:
            budget.give(need[id(job)])

    # The costliest cells start first, however many processes they take, so that none of them is
    # left running alone at the end
    waiting = sorted(jobs, key=lambda job: -first_cost(job) * len(job.variants))
    running = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=limit) as pool:
        try:
            while waiting or running:
                with budget.condition:
                    fitting = next((job for job in waiting if need[id(job)] <= budget.free), None)
                    if fitting is not None:
                        budget.free -= need[id(fitting)]
                if fitting is not None:
                    waiting.remove(fitting)
                    running[pool.submit(run, fitting)] = fitting
                    continue
                done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    running.pop(future)
                    future.result()
        except (KeyboardInterrupt, spice.Interrupted):
            # Cells not started never start, and those running return once their ngspice is gone
            spice.interrupt()
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    stats = progress.stats
    stats["wall_s"] = time.monotonic() - start
    stats["workers"] = min(limit, sum(need.values()))
    return stats


# Full-checking rounds within one pass: each adds the intervals that the one before sent back
RECHECKS = 3


def run_job(job: CellJob, corner: dict, limits: dict, runner: spice.Runner, progress: Progress,
            observe=None) -> None:
    """All passes of one cell on its own runner, which is closed at the end.

    Each variant runs the grid rounds and the between round of a pass on its own process without
    waiting for the others, since a point's window and the between points it calls for come from
    its own variant's results alone. The variants meet for each check, which judges them together.

    observe(job, corner, limits), when given, is called after each pass's final check.
    """
    start = time.monotonic()
    lock = threading.Lock()
    failed = threading.Event()

    def simulate(sweeps: list[CellSweep], stage: str) -> None:
        results = runner.simulate(sweeps, on_done=lambda sweep, result: progress.sweep(job, sweep, result))
        verification = between.verification(job.slews, job.loads) if job.mode != "full" else set()
        with lock:
            for sweep in sweeps:
                absorb(sweep, results[sweep.name])
                for key in sweep.meaning.values():
                    if key[0] == "leakage":
                        continue
                    on_grid = key[2] in job.slews and key[3] in job.loads
                    job.counts["grid" if on_grid else "verification" if key[2:] in verification else stage] += 1

        # Points whose short window did not settle run once more with the present window
        again = settle_reruns(job, sweeps, corner, limits)
        if again:
            with lock:
                job.reruns += sum(len(points) for points in again.values())
            reruns = sweeps_of(job, corner, limits, again, "rerun")
            results = runner.simulate(reruns, on_done=lambda sweep, result: progress.sweep(job, sweep, result))
            for sweep in reruns:
                absorb(sweep, results[sweep.name])
            settle_reruns(job, reruns, corner, limits)

    def first_rounds(variants: list[Variant], waves: list[list[tuple]], first: bool) -> None:
        """The grid rounds and the between round of one pass for some of the variants."""
        try:
            for wave, points in enumerate(waves):
                if failed.is_set():
                    return
                simulate(sweeps_of(job, corner, limits, {variant.label: points for variant in variants},
                                   "grid", leakage=(first and wave == 0), variants=variants), "grid")
            if failed.is_set():
                return
            firsts = [(pin, side, *place) for pin, side in job.arcs() for place in first_between(job)]
            if job.mode == "full":
                wanted = {variant.label: firsts for variant in variants}
            else:
                wanted = {label: firsts + points
                          for label, points in predicted_points(job, corner, limits, variants).items()}
            simulate(sweeps_of(job, corner, limits, wanted, "between", variants=variants), "predicted")
        except BaseException:
            failed.set()
            raise

    def side_by_side(waves: list[list[tuple]], first: bool) -> None:
        """first_rounds of each variant on its own thread, when the runner holds a process for each."""
        if len(job.variants) == 1 or runner.workers < len(job.variants) * job.parts:
            first_rounds(job.variants, waves, first)
            return
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(job.variants)) as pool:
            futures = [pool.submit(first_rounds, [variant], waves, first) for variant in job.variants]

        # A variant that failed stopped the others at their next round; the first failed in
        # variant order gives the cell's error
        for future in futures:
            future.result()

    with runner:
        for number in range(PASSES):
            job.passes = number
            failed.clear()
            try:
                side_by_side(grid_waves(job), number == 0)
                for _ in range(RECHECKS + 1):
                    slow, load = check(job, corner, limits)
                    if not job.recheck:
                        break
                    simulate(sweeps_of(job, corner, limits, recheck_points(job), "recheck"), "recheck")
                else:
                    raise ValueError(f"full checking still adds points after {RECHECKS} rounds")
            except spice.SpiceError as error:
                # A run that was stopped fails no cell
                spice.check_stop()
                job.failure = str(error)
                break
            except (ValueError, KeyError) as error:
                spice.check_stop()
                job.failure = f"{type(error).__name__}: {error}"
                break
            if observe:
                observe(job, corner, limits)
            if not (slow or load):
                job.converged = True
                break
            if number < PASSES - 1:
                job.slews = refine(job.slews, slow)
                job.loads = refine(job.loads, load)
    progress.cell(job, time.monotonic() - start)


def worst_between(job: CellJob, label: str | None = None) -> tuple[str, tuple] | None:
    """The between point that misses most, over one variant or over all."""
    names = [name for name in job.worst if label is None or name.startswith(f"{label} ")]
    if not names:
        return None
    name = max(names, key=lambda k: job.worst[k][0])
    return name, job.worst[name]


def miss(job: CellJob, label: str) -> str | None:
    """Why a cell must stay out of one variant's library, or None when it may go in."""
    if job.failure:
        return f"failed run: {job.failure}"
    worst = worst_between(job, label)
    if worst is None:
        return "no between point was checked"
    name, (ratio, error, truth, slew, load) = worst
    if ratio > 1.0:
        return (f"between points {name} misses by {error:+.2f} ps on {truth:.2f} ps"
                f" at {slew} ns, {load} pF after {job.passes + 1} passes")
    return None


# Tables written, and read back for a library

def write_tables(path: Path, content: dict) -> None:
    """One cell's tables at one corner; they must name the run that made them."""
    made = content.get("made")
    if not isinstance(made, dict) or not isinstance(made.get("run"), str) or not made["run"]:
        raise CharacteriseError(f"{path}: tables that name no run are never written")
    files.replace_text(path, json.dumps(content, indent=1))


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# What a table's record names besides its netlist
CONDITIONS = ("process", "vdd", "temperature")
SOURCES = (("profile", "profile", nbti.PROFILES), ("parameter_set", "parameter set", nbti.SETS))


def made_record(run: str | None, corner: dict, netlist: Path, profile: str | None = None,
                parameter_set: str | None = None, ngspice: str | None = None) -> dict:
    """What a cell's tables at one corner come from, so that a later run can tell whether they still hold.

    The netlist, profile and parameter set are named with the digest of their files. A fresh
    corner names no profile or parameter set.
    """
    return {
        "run": run,
        "ngspice": ngspice,
        "corner": corner["name"],
        "conditions": {key: corner[key] for key in CONDITIONS},
        "netlist": shown(netlist),
        "netlist_sha256": files.digest(netlist),
        "profile": profile,
        "profile_sha256": files.digest(nbti.PROFILES / f"{profile}.toml") if profile else None,
        "parameter_set": parameter_set,
        "parameter_set_sha256": files.digest(nbti.SETS / f"{parameter_set}.toml") if parameter_set else None,
    }


def check_made(path: Path, content: dict, expected: dict) -> None:
    """Fail, naming the cell and what changed, unless the tables come from the files there now."""
    cell, corner = content["cell"], content["corner"]
    made = content.get("made")
    if not isinstance(made, dict) or not isinstance(made.get("run"), str) or not made["run"]:
        raise CharacteriseError(f"{path}: the tables of {cell} at {corner} name no run that made them;"
                                f" characterise {cell} again")
    # The netlist is known by its content, so a build folder that moves keeps its tables
    changed = []
    if expected["netlist_sha256"] is None:
        changed.append(f"their netlist {expected['netlist']} is missing")
    elif made.get("netlist_sha256") != expected["netlist_sha256"]:
        changed.append(f"their netlist {expected['netlist']} has changed since")
    if made.get("conditions") != expected["conditions"]:
        changed.append(f"the corner's process, Vdd and temperature were {made.get('conditions')},"
                       f" now {expected['conditions']}")
    # A library names one ngspice release in its header, so its tables must come from that one
    if expected.get("ngspice") and made.get("ngspice") != expected["ngspice"]:
        changed.append(f"they were simulated by {made.get('ngspice')}, this run by {expected['ngspice']}")
    for key, label, folder in SOURCES:
        if made.get(key) != expected[key]:
            changed.append(f"they were made under {label} {made.get(key)}, not {expected[key]}")
        elif made.get(f"{key}_sha256") != expected[f"{key}_sha256"]:
            changed.append(f"the {label} file {shown(folder / f'{expected[key]}.toml')} has changed since")
    if changed:
        raise CharacteriseError(f"{cell} at {corner}: the tables {path} of run {made['run']} are older than what"
                                f" they come from ({'; '.join(changed)}); characterise {cell} again")


def read_tables(path: Path, cell: str, corner: str, aged: bool, shifts: dict[str, float] | None = None) -> dict:
    """A cell's tables read back for a library: what the derate reads, the Liberty content, and
    the cell, corner and shifts that the file must hold."""
    try:
        content = derate.read_tables(path, cell, corner, aged=aged, shifts=shifts)
        derate.check_sides(content, path)
    except derate.DerateError as error:
        raise CharacteriseError(str(error)) from None
    try:
        liberty.check_cell(content)
    except liberty.LibertyError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    return content


# The grid a cell starts from

def present_tables(path: Path, cell: str, corner: str) -> tuple[dict | None, str | None]:
    """The fresh tables that a run is about to replace, read before it removes them, or the reason
    they cannot be read. No file gives neither."""
    if not Path(path).exists():
        return None, None
    try:
        return read_tables(path, cell, corner, aged=False), None
    except CharacteriseError as error:
        return None, str(error)


def current_windows(path: Path, present: tuple[dict | None, str | None], expected: dict) -> dict:
    """The recorded windows of the present fresh tables while they are current, else none."""
    content, _ = present
    if content is None:
        return {}
    try:
        check_made(path, content, expected)
    except CharacteriseError:
        return {}
    return recorded_windows(content, path)


def recorded_windows(content: dict, path: Path) -> dict[tuple, tuple[float, float]]:
    """The windows that a table's entries were simulated with, by point, so that a later run of one
    of its points gives the same digits."""
    found = {}
    windows = content.get("windows", {})
    if not isinstance(windows, dict):
        raise CharacteriseError(f"{path}: 'windows' is {type(windows).__name__}, not an object")
    for name, value in windows.items():
        words = name.split(" ")
        try:
            if len(words) != 4 or len(value) != 2:
                raise ValueError
            slew, load, rise, fall = float(words[2]), float(words[3]), float(value[0]), float(value[1])
        except (ValueError, TypeError):
            raise CharacteriseError(f"{path}: windows.{name} is {value!r}, not a pin, side state, slew and load"
                                    " with two windows in ns") from None
        if not (rise > 0 and fall > 0 and rise < float("inf") and fall < float("inf")):
            raise CharacteriseError(f"{path}: windows.{name} is {value!r}, not two positive windows in ns")
        found[(words[0], words[1], slew, load)] = (rise, fall)
    return found


def starting_axes(path: Path, cell: str, present: tuple[dict | None, str | None],
                  expected: dict) -> tuple[list[float], list[float], str | None]:
    """The grid a cell's job starts from, and a line that says where it comes from.

    The fresh tables of a cell are shared by every profile, and the aged ones carry the profile's
    suffix. While the present fresh tables come from the files there now, the job starts from
    their grid joined with the base axes. A grid then only grows, and the aged tables of every
    profile made since lie on a part of the fresh grid, which is where the derate pairs them.
    """
    slews, loads = base_axes()
    content, reason = present
    if content is None:
        if reason is None:
            return slews, loads, None
        return slews, loads, f"{cell} starts from the base grid, as its fresh tables do not read ({reason})"
    try:
        check_made(path, content, expected)
    except CharacteriseError as error:
        return slews, loads, f"{cell} starts from the base grid, as its fresh tables are not current ({error})"
    slews = sorted(set(slews).union(*(arc["index_1"] for arc in content["arcs"])))
    loads = sorted(set(loads).union(*(arc["index_2"] for arc in content["arcs"])))
    return slews, loads, (f"{cell} starts from the {len(slews)} x {len(loads)} grid of its fresh tables of run"
                          f" {content['made']['run']}")


# Predicted against simulated between points, for setting the safety factor

CALIBRATION_FIELDS = ("cell", "variant", "pin", "side", "table", "pass", "slew", "load", "place", "verification",
                      "predicted_share", "simulated_share")


def calibration_rows(job: CellJob, corner: dict, limits: dict) -> list[dict]:
    """Every simulated between point of one pass with its predicted and simulated share of the
    refinement bound, per arc, side state and timing table."""
    rows = []
    verification = between.verification(job.slews, job.loads)
    slew_mid, load_mid = set(midpoints(job.slews)), set(midpoints(job.loads))
    for variant in job.variants:
        for pin, side in job.arcs():
            tables = state_grid(job, variant, pin, side, corner, limits)
            for name in TABLE_NAMES:
                out, quantity = QUANTITY_OF[name]
                values = tables[name]
                predicted = between.predicted_shares(job.slews, job.loads, values, REFINE_PERCENT, REFINE_PS)
                for point in between_points(job.slews, job.loads):
                    if _point_key(pin, side, *point) not in variant.measured:
                        continue
                    truth = grid_edges(job, variant, pin, side, *point, corner, limits)[out][quantity] * 1e3
                    error = table.interpolate(job.slews, job.loads, values, *point) * 1e3 - truth
                    place = ("centre" if point[0] in slew_mid and point[1] in load_mid else
                             "slew" if point[0] in slew_mid else "load")
                    rows.append({"cell": job.cell, "variant": variant.label, "pin": pin, "side": side_label(side),
                                 "table": name, "pass": job.passes + 1, "slew": point[0], "load": point[1],
                                 "place": place, "verification": point in verification,
                                 "predicted_share": predicted[point],
                                 "simulated_share": bound_share(error, truth, REFINE_PERCENT, REFINE_PS)})
    return rows
