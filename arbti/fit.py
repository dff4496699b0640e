"""Alpha-power fit of each flavour's inverter: pilot grid, hypercube samples, held-out proof and delvto."""

from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import cells, characterise, config, files, spice

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "build" / "fit"

# The fit's circuit: the flavour's inverter driven by a 50 ps ramp (20 % to 80 %) into a load
SLEW_NS = 0.05
SWING = 0.6
RAMP_SEGMENTS = 20
STEP_PS = 2.0
STEP_PS_PER_PF = 100.0
SETTLED_FRACTION = 0.01

# Output transition of the pilot, from 20 % to 80 % of the supply as in the characteriser's decks
TRANSITION_LOW = 0.2
TRANSITION_HIGH = 0.8

# Six-digit rounding of samples and windows: a value this close to a pilot axis value lies on it
ROUNDING = 1e-6

# Pilot grid and hypercube draws
PILOT_SHARES = (0.4, 0.8, 1.2)
SHIFT_SHARE = 1.2
TRAIN_COUNT = 160
HELDOUT_COUNT = 40
TRAIN_SEED = 1
HELDOUT_SEED = 2

# Corners of the domain that the proof runs besides the held-out draw: both ends of the supply and
# load ranges, each at the largest shift
CORNER_COUNT = 4

# Bounds of the specification
PROOF_BOUND = 0.01
SPREAD_BOUND = 0.01
FIRST_ORDER_BOUND = 0.01

# Output edges; the rising output is driven by the PMOS
EDGES = ("rise", "fall")
SETS = ("pilot", "train", "heldout", "corner")
METHODS = ("fresh", "aged", "delvto")
WINDOWS = tuple(f"window_{edge}" for edge in EDGES)
TRANSITIONS = tuple(f"{edge}_{method}_transition" for method in ("fresh", "aged") for edge in EDGES)
COLUMNS = ("set", "index", "vdd", "shift", "load") + tuple(
    f"{edge}_{method}" for method in METHODS for edge in EDGES) + WINDOWS + ("key",)
PILOT_COLUMNS = COLUMNS[:-1] + TRANSITIONS + ("key",)


class FitError(ValueError):
    """A sample file that cannot be read, a flavour without a domain, or a fit that cannot be made."""


# Setup of one flavour

@dataclass
class Setup:
    flavour: str
    cell: str
    pmos: str
    corner: dict
    vdd_range: tuple[float, float]
    load_range: tuple[float, float]
    pilot_vdd: list[float]
    pilot_loads: list[float]
    shift_default: float
    shift_max: float
    netlist: Path = field(default=Path())
    header: str = ""
    pilot: list[dict] = field(default_factory=list)
    reruns: int = 0


def _pair(flavour: dict, key: str) -> tuple[float, float]:
    value = flavour.get(key)
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)
            and 0 < value[0] < value[1]):
        raise FitError(f"flavour {flavour['name']}: '{key}' must be two increasing positive numbers, not {value!r}")
    return float(value[0]), float(value[1])


def _axis(flavour: dict, key: str, count: int) -> list[float]:
    value = flavour.get(key)
    if not (isinstance(value, list) and len(value) == count and all(isinstance(v, (int, float)) for v in value)
            and all(0 < a < b for a, b in zip(value, value[1:]))):
        raise FitError(f"flavour {flavour['name']}: '{key}' must be {count} increasing positive numbers,"
                       f" not {value!r}")
    return [float(v) for v in value]


def setup(flavour_name: str, corner_name: str, shift_default: float) -> Setup:
    """The fit's domain limits and pilot axes of one flavour, from data/flavours.toml.

    The corner names the process and temperature; the flavour's supply picks its sibling.
    """
    flavour = config.flavour(flavour_name)
    corner = config.corner_for(corner_name, flavour["supply"])
    if corner["aged"]:
        raise FitError(f"the fit runs at a fresh corner, not {corner_name}")
    if not (math.isfinite(shift_default) and shift_default > 0):
        raise FitError(f"flavour {flavour_name}: the default profile's shift {shift_default!r} V is not positive")
    return Setup(flavour=flavour_name, cell=cells.cell_name("inv", flavour_name), pmos=flavour["pmos"],
                 corner=corner, vdd_range=_pair(flavour, "fit_vdd"), load_range=_pair(flavour, "fit_load"),
                 pilot_vdd=_axis(flavour, "pilot_vdd", 4), pilot_loads=_axis(flavour, "pilot_loads", 6),
                 shift_default=shift_default, shift_max=round(SHIFT_SHARE * shift_default, 6))


def prepare(item: Setup, folder: Path = FIT) -> None:
    """Write the fit's inverter netlist and its deck header.

    The netlist holds no shift; each point sets the shift source or the PMOS delvto itself.
    """
    text = cells.netlist_text("inv", item.flavour, None,
                              f"{item.cell} for the alpha-power fit; each point sets its shift source"
                              " or delvto; written by arbti.fit")
    item.netlist = files.replace_text(folder / item.flavour / f"{item.cell}.sp", text)
    item.header = spice.render("fit_inverter.sp", cell=item.cell, corner=item.corner["name"],
                               models=spice.models_path(), process=item.corner["process"],
                               netlist=item.netlist, temperature=item.corner["temperature"],
                               vdd=item.corner["vdd"])


# Decks

def _number(value: float) -> str:
    return f"{value:.7g}"


def rounded(value: float) -> float:
    return float(f"{value:.6g}")


def present_window(load: float) -> float:
    """The window of one edge in ns before it was sized from the response, rounded to six digits."""
    return rounded(characterise.present_window(SLEW_NS, load, SWING))


def window(load: float, windows: dict[str, float] | None = None) -> dict[str, float]:
    """Times of one transient in seconds: the input rises at t1 and falls at t2.

    `windows` gives each output edge's window in ns, and without it both take the present window.
    The falling output's window runs from t1 to t2, the rising output's from t2 to the stop.
    """
    windows = windows or {edge: present_window(load) for edge in EDGES}
    t1 = 0.1e-9
    t2 = t1 + windows["fall"] * 1e-9
    return {"ramp": SLEW_NS / SWING * 1e-9, "t1": t1, "t2": t2, "stop": t2 + windows["rise"] * 1e-9}


def ramp_values(vdd: float, times: dict) -> list[float]:
    points = [(0.0, 0.0)]
    for start, low, high in ((times["t1"], 0.0, vdd), (times["t2"], vdd, 0.0)):
        for k in range(RAMP_SEGMENTS + 1):
            points.append((start + times["ramp"] * k / RAMP_SEGMENTS, low + (high - low) * k / RAMP_SEGMENTS))
    return [value for point in points for value in point]


def pmos_instance(item: Setup) -> str:
    # The kit wraps each model in a subcircuit whose device is M<model>
    return f"@m.xdut.xmp_a.m{item.pmos}[delvto]"


def run_lines(item: Setup, tag: str, shift: float, method: str, vdd: float, times: dict, load: float,
              transitions: bool = False) -> list[str]:
    """One transient at one shift, by the gate source or by delvto, and its measurements.

    With `transitions` it also measures each output edge's transition.
    """
    lines = []
    if method == "delvto":
        lines.append(f"alter {pmos_instance(item)} = kit_delvto - {_number(shift)}")
    else:
        lines.append(f"alter @v.xdut.vnbti_mp_a[dc] = {_number(shift)}")
    step = times["ramp"] / RAMP_SEGMENTS
    largest = max(STEP_PS, STEP_PS_PER_PF * load) * 1e-12
    lines += [f"tran {_number(step)} {_number(times['stop'] + largest)} 0 {_number(largest)}", "rusage trantime"]
    half = _number(vdd / 2)
    t1, t2, stop = (_number(times[name]) for name in ("t1", "t2", "stop"))
    lines += [
        f"meas tran fall_{tag} trig v(a) val={half} td={t1} rise=1 targ v(y) val={half} td={t1} fall=1",
        f"meas tran rise_{tag} trig v(a) val={half} td={t2} fall=1 targ v(y) val={half} td={t2} rise=1",
        f"meas tran low_{tag} find v(y) at={t2}",
        f"meas tran high_{tag} find v(y) at={stop}",
    ]
    if transitions:
        low, high = _number(TRANSITION_LOW * vdd), _number(TRANSITION_HIGH * vdd)
        lines += [
            f"meas tran fall_transition_{tag} trig v(y) val={high} td={t1} fall=1 targ v(y) val={low} td={t1} fall=1",
            f"meas tran rise_transition_{tag} trig v(y) val={low} td={t2} rise=1 targ v(y) val={high} td={t2} rise=1",
        ]
    if method == "delvto":
        lines.append(f"alter {pmos_instance(item)} = kit_delvto")
    lines += ["alter @v.xdut.vnbti_mp_a[dc] = 0", "destroy all"]
    return lines


NOTES = {"fall": "delay of the falling output after the input rise",
         "rise": "delay of the rising output after the input fall",
         "low": "settled low output before the input fall",
         "high": "settled high output at the end",
         "fall_transition": "transition of the falling output, 80 % to 20 %",
         "rise_transition": "transition of the rising output, 20 % to 80 %"}


def sample_point(item: Setup, label: str, vdd: float, load: float, runs: list[tuple[str, float, str]],
                 windows: dict[str, float] | None = None, transitions: bool = False) -> spice.Point:
    """A point at one supply and load: one transient per (tag, shift, method), each edge in its window
    (ns, present without `windows`); `transitions` adds the output transitions."""
    windows = windows or {edge: present_window(load) for edge in EDGES}
    times = window(load, windows)
    lines = [f"alter @vpwr[dc] = {_number(vdd)}",
             "alter @va[pwl] = [ " + " ".join(_number(v) for v in ramp_values(vdd, times)) + " ]",
             f"alter cload = {_number(load * 1e-12)}"]
    expects = []
    if any(method == "delvto" for _, _, method in runs):
        lines += [f"let kit_delvto = {pmos_instance(item)}", "print kit_delvto"]
        expects.append("kit_delvto")
    notes = {"kit_delvto": "the PMOS delvto that the kit sets"}
    names = ("fall", "rise", "low", "high") + (("fall_transition", "rise_transition") if transitions else ())
    for tag, shift, method in runs:
        lines += run_lines(item, tag, shift, method, vdd, times, load, transitions)
        for name in names:
            expects.append(f"{name}_{tag}")
            notes[f"{name}_{tag}"] = f"{NOTES[name]}, {method} run at shift {_number(shift)} V"
    lines += [f"print {name}" for name in expects if name != "kit_delvto"]
    title = (f"{item.cell} fit point {label}: Vdd {_number(vdd)} V, load {_number(load)} pF, windows"
             f" {_number(windows['fall'])} ns falling and {_number(windows['rise'])} ns rising")
    return spice.Point(label, "\n".join(lines), expects, title=title, notes=notes)


# Pilot grid and samples

def pilot_plan(item: Setup) -> list[dict]:
    """Rows of the pilot grid: each supply and load, fresh and at three shifts."""
    shifts = [rounded(share * item.shift_default) for share in PILOT_SHARES]
    rows = []
    for vdd in item.pilot_vdd:
        for load in item.pilot_loads:
            windows = {f"window_{edge}": present_window(load) for edge in EDGES}
            for number, shift in enumerate(shifts):
                rows.append({"set": "pilot", "index": len(rows), "vdd": vdd, "shift": shift, "load": load,
                             "tag": f"s{number}", **windows})
    return rows


def draw(count: int, seed: int, vdd_range: tuple[float, float], shift_max: float,
         load_range: tuple[float, float]) -> list[tuple[float, float, float]]:
    """Latin-hypercube samples of supply, shift and load (log-uniform), rounded to six digits."""
    from scipy.stats import qmc

    unit = qmc.LatinHypercube(d=3, rng=seed).random(count)
    low, high = math.log(load_range[0]), math.log(load_range[1])
    return [(rounded(vdd_range[0] + u[0] * (vdd_range[1] - vdd_range[0])),
             rounded(u[1] * shift_max),
             rounded(math.exp(low + u[2] * (high - low)))) for u in unit]


def responses(item: Setup, pilot: list[dict]) -> dict[tuple[float, float, float], dict[str, float]]:
    """Each output edge's response in ns at every pilot supply, shift and load; a fresh run has shift 0."""
    found = {}
    for row in pilot:
        for method, shift in (("fresh", 0.0), ("aged", row["shift"])):
            place = (float(row["vdd"]), float(shift), float(row["load"]))
            values = {}
            for edge in EDGES:
                delay, transition = row.get(f"{edge}_{method}"), row.get(f"{edge}_{method}_transition")
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (delay, transition)) \
                        or not transition > 0:
                    raise FitError(f"flavour {item.flavour}: the pilot point at {place[0]} V, shift {place[1]} V,"
                                   f" {place[2]} pF has no {edge} delay and transition ({delay!r}, {transition!r})")
                values[edge] = characterise.response(delay * 1e-9, transition * 1e-9)
            found[place] = values
    return found


def beside(axis: list[float], value: float) -> list[float] | None:
    """The axis values that bracket a value: the one it lies on, else the nearest on either side.

    None when the value lies outside the axis.
    """
    for each in axis:
        if abs(each - value) <= ROUNDING * max(abs(each), abs(value)):
            return [each]
    lower = [each for each in axis if each < value]
    upper = [each for each in axis if each > value]
    if not lower or not upper:
        return None
    return [lower[-1], upper[0]]


def sample_windows(item: Setup, table: dict[tuple, dict[str, float]], vdd: float, shift: float,
                   load: float) -> dict[str, float]:
    """Each output edge's window in ns for a sample, from the slowest response among the pilot points
    that bracket it in supply and load, at shift 0 for its fresh run and around its own shift."""
    axes = [sorted({place[number] for place in table}) for number in range(3)]
    supplies, loads = beside(axes[0], vdd), beside(axes[2], load)
    fresh, aged = beside(axes[1], 0.0), beside(axes[1], shift)
    if not (supplies and loads and fresh and aged):
        raise FitError(f"flavour {item.flavour}: the sample at {vdd} V, shift {shift} V, {load} pF lies outside the"
                       f" pilot grid (supplies {axes[0]}, shifts {axes[1]}, loads {axes[2]})")
    corners = [(v, s, l) for v in supplies for s in fresh + aged for l in loads]
    missing = [place for place in corners if place not in table]
    if missing:
        raise FitError(f"flavour {item.flavour}: the pilot grid lacks the point at {missing[0][0]} V, shift"
                       f" {missing[0][1]} V, {missing[0][2]} pF beside the sample at {vdd} V, shift {shift} V,"
                       f" {load} pF")
    slowest = {edge: max(table[place][edge] for place in corners) for edge in EDGES}
    return {edge: rounded(characterise.sized_window(SLEW_NS, load, SWING, slowest[edge])) for edge in EDGES}


def domain_corners(item: Setup, domain: dict) -> list[tuple[float, float, float]]:
    """Supply, shift and load at the domain's corners with the largest shift, lowest supply first."""
    return [(vdd, item.shift_max, load) for vdd in (domain["vdd_low"], domain["vdd_high"])
            for load in (domain["load_low"], domain["load_high"])]


def sample_plan(item: Setup, domain: dict) -> list[dict]:
    """Training and held-out samples and the domain's corners, each with its windows sized from the
    pilot grid's responses."""
    if not item.pilot:
        raise FitError(f"flavour {item.flavour}: no pilot grid to size the sample windows from")
    table = responses(item, item.pilot)
    loads = (domain["load_low"], domain["load_high"])
    draws = {"train": draw(TRAIN_COUNT, TRAIN_SEED, item.vdd_range, item.shift_max, loads),
             "heldout": draw(HELDOUT_COUNT, HELDOUT_SEED, item.vdd_range, item.shift_max, loads),
             "corner": domain_corners(item, domain)}
    rows = []
    for name, chosen in draws.items():
        for index, (vdd, shift, load) in enumerate(chosen):
            windows = sample_windows(item, table, vdd, shift, load)
            rows.append({"set": name, "index": index, "vdd": vdd, "shift": shift, "load": load,
                         **{f"window_{edge}": windows[edge] for edge in EDGES}})
    return rows


def points_of(item: Setup, rows: list[dict]) -> dict[str, tuple[spice.Point, list[dict]]]:
    """Points of a plan, each with the rows it measures.

    Pilot rows at one supply and load share a point, whose fresh run serves all three shifts.
    Held-out points run the shift a second time through delvto.
    """
    found: dict[str, tuple[spice.Point, list[dict]]] = {}
    pilot: dict[tuple, list[dict]] = {}
    for row in rows:
        if row["set"] == "pilot":
            pilot.setdefault((row["vdd"], row["load"]), []).append(row)
            continue
        label = f"{row['set']}/{row['index']:03d}"
        found[label] = (point_of(item, label, [row]), [row])
    for (vdd, load), group in pilot.items():
        label = f"pilot/{_number(vdd)}V/{_number(load)}pF"
        found[label] = (point_of(item, label, group), group)
    return found


def point_of(item: Setup, label: str, group: list[dict]) -> spice.Point:
    """The point of a sample row, or of the pilot rows at one supply and load, in the first row's windows."""
    first = group[0]
    windows = {edge: first[f"window_{edge}"] for edge in EDGES}
    if first["set"] == "pilot":
        runs = [("fresh", 0.0, "fresh")] + [(row["tag"], row["shift"], "aged") for row in group]
        return sample_point(item, label, first["vdd"], first["load"], runs, windows, transitions=True)
    runs = [("fresh", 0.0, "fresh"), ("aged", first["shift"], "aged")]
    if first["set"] == "heldout":
        runs.append(("delvto", first["shift"], "delvto"))
    return sample_point(item, label, first["vdd"], first["load"], runs, windows)


def tags_of(row: dict) -> dict[str, str]:
    """The run tag of each method that a row reads."""
    tags = {"fresh": "fresh", "aged": row.get("tag", "aged")}
    if row["set"] == "heldout":
        tags["delvto"] = "delvto"
    return tags


def settled(values: dict, tag: str, vdd: float) -> str | None:
    low, high = values[f"low_{tag}"], values[f"high_{tag}"]
    if low > SETTLED_FRACTION * vdd:
        return f"output not settled low before the input fall ({low:.4g} V)"
    if high < (1 - SETTLED_FRACTION) * vdd:
        return f"output not settled high at the end ({high:.4g} V)"
    return None


def unsettled(values: dict, group: list[dict]) -> str | None:
    """Why a point's output did not settle in one of its runs, or None when every run settled."""
    for row in group:
        for tag in tags_of(row).values():
            problem = settled(values, tag, row["vdd"])
            if problem:
                return problem
    return None


def short(row: dict) -> bool:
    """Whether a row's windows are shorter than the present window in either edge."""
    return any(row[f"window_{edge}"] < present_window(row["load"]) for edge in EDGES)


def settle_reruns(item: Setup, planned: dict, results: spice.SweepResult) -> dict[str, tuple[spice.Point, list[dict]]]:
    """The points to run again with the present window, with their rows in that window.

    A point whose output did not settle in a short window, or whose measurement failed there, runs
    again. A point that fails in the present window is left to measured_rows as an error.
    """
    again = {}
    for label, (point, group) in planned.items():
        if not short(group[0]):
            continue
        if label not in results.errors and not unsettled(results.values[label], group):
            continue
        rows = [dict(row, **{f"window_{edge}": present_window(row["load"]) for edge in EDGES}) for row in group]
        again[label] = (point_of(item, label, rows), rows)
    return again


def measured_rows(item: Setup, planned: dict, results: spice.SweepResult) -> tuple[list[dict], list[str]]:
    """Sample rows with delays in ns and their windows, and the errors of points that failed or did not
    settle. Pilot rows carry the output transitions too."""
    rows, errors = [], []
    for label, (point, group) in planned.items():
        if label in results.errors:
            errors.append(results.errors[label])
            continue
        values = results.values[label]
        problem = unsettled(values, group)
        if problem:
            errors.append(f"{point.title}: {problem}")
            continue
        for row in group:
            out = {name: row[name] for name in ("set", "index", "vdd", "shift", "load") + WINDOWS}
            tags = tags_of(row)
            for method in METHODS:
                tag = tags.get(method)
                for edge in EDGES:
                    out[f"{edge}_{method}"] = values[f"{edge}_{tag}"] * 1e9 if tag else float("nan")
                    if row["set"] == "pilot" and method != "delvto":
                        out[f"{edge}_{method}_transition"] = values[f"{edge}_transition_{tag}"] * 1e9
            out["key"] = results.keys[label]
            rows.append(out)
    return rows, errors


# Sample files

def write_samples(path: Path, rows: list[dict]) -> Path:
    """A sample file; one that holds pilot rows carries their output transitions too."""
    columns = PILOT_COLUMNS if any(row["set"] == "pilot" for row in rows) else COLUMNS
    frame = pd.DataFrame(rows, columns=list(columns))
    text = ("# Fit samples written by arbti.fit: delays, transitions and windows in ns, vdd and shift in V,"
            " load in pF\n")
    return files.replace_text(path, text + frame.to_csv(index=False, float_format="%.7g"))


def _row_lines(path: Path) -> list[int]:
    """The line number of each sample row; a row with more or fewer fields than the header fails.

    pandas fills a short row with blanks, so the field count is checked here.
    """
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise FitError(f"{path}: the sample file cannot be read as text ({error})") from None
    header, found = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            fields = len(next(csv.reader([line])))
        except csv.Error as error:
            raise FitError(f"{path}:{number}: the row does not parse ({error})") from None
        if header is None:
            header = fields
            continue
        if fields != header:
            raise FitError(f"{path}:{number}: the row has {fields} fields, the header {header}")
        found.append(number)
    return found


def read_samples(path: Path) -> pd.DataFrame:
    """A sample file, checked: every column, known sets, finite positive numbers where needed.

    Pilot rows need their output transitions, which size the windows of the samples.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: the sample file is missing")
    try:
        frame = pd.read_csv(path, comment="#", dtype={"set": str, "key": str})
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError, ValueError) as error:
        # A long row stops pandas; the count of fields names its line
        _row_lines(path)
        raise FitError(f"{path}: the sample file does not parse ({error})") from None
    missing = [name for name in COLUMNS if name not in frame.columns]
    if missing:
        raise FitError(f"{path}: the sample file lacks the column(s) {', '.join(missing)}")
    lines = _row_lines(path)
    if frame.empty:
        raise FitError(f"{path}: the sample file holds no sample")
    if len(lines) != len(frame):
        raise FitError(f"{path}: {len(frame)} samples read from {len(lines)} rows")
    frame.index = range(len(frame))

    # Names: set, index and key
    for name in ("set", "key"):
        blank = frame[name].isna() | (frame[name].astype(str).str.strip() == "")
        if blank.any():
            raise FitError(f"{path}:{lines[int(blank.idxmax())]}: column {name} is empty")
    unknown = sorted(set(frame["set"].astype(str)) - set(SETS))
    if unknown:
        raise FitError(f"{path}: unknown sample set(s) {', '.join(unknown)}")
    index = pd.to_numeric(frame["index"], errors="coerce")
    bad = index.isna() | (index < 0) | (index != index.round())
    if bad.any():
        row = int(bad.idxmax())
        raise FitError(f"{path}:{lines[row]}: column index holds '{frame['index'][row]}', not a whole number")
    frame["index"] = index.astype(int)

    # Numbers
    pilot = frame["set"] == "pilot"
    numbers = ["vdd", "shift", "load"] + [f"{edge}_{method}" for method in METHODS for edge in EDGES] + list(WINDOWS)
    if pilot.any():
        missing = [name for name in TRANSITIONS if name not in frame.columns]
        if missing:
            raise FitError(f"{path}: the sample file holds pilot rows but lacks the column(s) {', '.join(missing)}")
        numbers += list(TRANSITIONS)
    for name in numbers:
        converted = pd.to_numeric(frame[name], errors="coerce")
        bad = converted.isna() & frame[name].notna()
        if bad.any():
            row = int(bad.idxmax())
            raise FitError(f"{path}:{lines[row]}: column {name} holds '{frame[name][row]}', not a number")
        frame[name] = converted
    needed = ["vdd", "shift", "load"] + [f"{edge}_{method}" for method in ("fresh", "aged") for edge in EDGES] \
        + list(WINDOWS) + (list(TRANSITIONS) if pilot.any() else [])
    for name in needed:
        values = frame[name].to_numpy(dtype=float)
        bad = ~np.isfinite(values) | (values < 0) | ((values == 0) & (name != "shift"))
        if name in TRANSITIONS:
            bad &= pilot.to_numpy()
        if bad.any():
            line = lines[int(np.argmax(bad))]
            raise FitError(f"{path}:{line}: column {name} must be finite and positive, not {values[bad][0]}")
    delvto = frame["set"] == "heldout"
    for edge in EDGES:
        values = frame.loc[delvto, f"{edge}_delvto"].to_numpy(dtype=float)
        if not (np.isfinite(values) & (values > 0)).all():
            raise FitError(f"{path}: a held-out sample lacks its {edge}_delvto delay")
    return frame


# The fit summary of a corner, fit-<corner>.json

def summary_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"fit-{corner}.json"


def histogram_path(folder: Path, corner: str, flavour: str, edge: str) -> Path:
    return Path(folder) / f"fit-{corner}-{flavour}-{edge}.png"


def summary_corners(folder: Path) -> list[str]:
    """The corners whose fit summary stands in a folder, by the file names."""
    return sorted(path.name.removeprefix("fit-").removesuffix(".json") for path in Path(folder).glob("fit-*.json"))


def read_summary(path: Path) -> dict:
    """A corner's fit summary, checked as far as the audit and the next fit read it.

    The corner it records must be the one its file name gives, so that no fit stands in for another.
    """
    path = Path(path)
    named = path.name.removeprefix("fit-").removesuffix(".json")
    if path.name != f"fit-{named}.json" or not named:
        raise FitError(f"{path}: a fit summary is named fit-<corner>.json")
    content = files.read_json(path, FitError, "fit summary")
    if not isinstance(content, dict):
        raise FitError(f"{path}: the fit summary holds {type(content).__name__}, not an object")
    corner = files.field(content, "corner", str, path, FitError)
    if corner != named:
        raise FitError(f"{path}: the fit summary records corner {corner}, but its name gives {named};"
                       " the summary is garbled")
    flavours = files.field(content, "flavours", dict, path, FitError)
    for name, entry in flavours.items():
        place = f"flavours.{name}"
        if not isinstance(entry, dict):
            raise files.kind_error(entry, dict, path, FitError, place)
        edges = files.field(entry, "edges", dict, path, FitError, f"{place}.")
        for edge, result in edges.items():
            here = f"{place}.edges.{edge}"
            if not isinstance(result, dict):
                raise files.kind_error(result, dict, path, FitError, here)
            files.field(result, "published", bool, path, FitError, f"{here}.")
            model = files.field(result, "model", dict, path, FitError, f"{here}.")
            for key in NAMES:
                files.field(model, key, (int, float), path, FitError, f"{here}.model.")
        files.field(entry, "corner", str, path, FitError, f"{place}.")
        files.field(entry, "run", str, path, FitError, f"{place}.")
    for name, reason in files.field(content, "failures", dict, path, FitError).items():
        if not isinstance(reason, str):
            raise files.kind_error(reason, str, path, FitError, f"failures.{name}")
    if not isinstance(content.get("runs", {}), dict):
        raise files.kind_error(content["runs"], dict, path, FitError, "runs")
    return content


def check_corners(summary: dict, path: Path, base: str, names) -> None:
    """The entries of the flavours named must have been made at their supply's corner of `base`."""
    for name in names:
        entry = summary["flavours"].get(name)
        if entry is None:
            continue
        try:
            wanted = config.corner_for(base, config.flavour(name)["supply"])["name"]
        except config.ConfigError as error:
            raise FitError(f"{path}: the entry of flavour {name} cannot be placed at a corner ({error})") from None
        if entry["corner"] != wanted:
            raise FitError(f"{path}: the fit of {name} was made at {entry['corner']}, not at {wanted}; a fit at"
                           " one corner never stands in for another")


def without(summary: dict, names) -> dict:
    """A fit summary less the entries and failures of the flavours named, and of runs no flavour names."""
    flavours = {name: entry for name, entry in summary["flavours"].items() if name not in names}
    failures = {name: reason for name, reason in summary.get("failures", {}).items() if name not in names}
    named = {entry["run"] for entry in flavours.values()}
    runs = {run: figures for run, figures in summary.get("runs", {}).items() if run in named}
    return dict(summary, flavours=flavours, failures=failures, runs=runs)


def merged(earlier: dict | None, now: dict, names) -> dict:
    """The summary of a run of some flavours over the earlier one, whose other flavours stay."""
    if earlier is None:
        earlier = {"flavours": {}, "failures": {}, "runs": {}}
    kept = without(earlier, names)
    flavours = dict(kept["flavours"], **now["flavours"])
    failures = dict(kept["failures"], **now["failures"])
    runs = dict(kept["runs"], **{now["run"]["id"]: now["run"]})
    return dict(now, flavours=flavours, failures=failures, runs=runs)


def write_summary(path: Path, summary: dict) -> Path:
    return files.replace_text(path, json.dumps(summary, indent=1))


# Domain from the pilot grid

def spreads(pilot: pd.DataFrame, loads: list[float]) -> dict[tuple, float]:
    """Spread of the aged-to-fresh ratio over the given loads, per supply, shift and edge."""
    found = {}
    rows = pilot[pilot["load"].isin(loads)]
    for (vdd, shift), group in rows.groupby(["vdd", "shift"]):
        if len(group) < 2:
            continue
        for edge in EDGES:
            ratio = group[f"{edge}_aged"] / group[f"{edge}_fresh"]
            found[(float(vdd), float(shift), edge)] = float(ratio.max() - ratio.min())
    return found


def worst_spread(found: dict[tuple, float], keep=lambda key: True) -> tuple[float, tuple | None]:
    """The largest spread among the keys kept, with its key."""
    best, where = 0.0, None
    for key, value in found.items():
        if keep(key) and (where is None or value > best):
            best, where = value, key
    return best, where


def domain(pilot: pd.DataFrame, vdd_range: tuple[float, float], load_range: tuple[float, float],
           bound: float = SPREAD_BOUND) -> dict:
    """The fit's load range: from the lowest pilot load inside the starting range from which the
    ratio spreads by at most the bound at every supply of the range, up to the range's top.

    The domain never reaches below the starting range, and a flavour with no such load has none.
    """
    loads = sorted(float(value) for value in pilot["load"].unique())
    inside = [load for load in loads if load_range[0] * (1 - 1e-9) <= load <= load_range[1] * (1 + 1e-9)]
    in_range = lambda key: vdd_range[0] - 1e-9 <= key[0] <= vdd_range[1] + 1e-9
    if len(inside) < 2 or load_range[1] not in [round(load, 12) for load in inside]:
        raise FitError(f"the pilot loads {loads} do not span the starting load range {load_range}")
    low = None
    for number, load in enumerate(inside[:-1]):
        value, _ = worst_spread(spreads(pilot, inside[number:]), in_range)
        if value <= bound:
            low = load
            break
    result = {"vdd_low": vdd_range[0], "vdd_high": vdd_range[1], "load_low": low, "load_high": load_range[1],
              "bound": bound}
    if low is None:
        value, where = worst_spread(spreads(pilot, inside[-2:]), in_range)
        raise FitError(f"no load range from the pilot grid keeps the ratio's spread within {bound}:"
                       f" {value:.4f} even between {inside[-2]} and {inside[-1]} pF at {where}")
    kept = [load for load in loads if low <= load <= load_range[1]]
    result["spread_inside"], result["spread_inside_at"] = worst_spread(spreads(pilot, kept), in_range)
    result["spread_start"], result["spread_start_at"] = worst_spread(spreads(pilot, inside), in_range)
    result["spread_all_loads"], result["spread_all_loads_at"] = worst_spread(spreads(pilot, loads), in_range)
    below = lambda key: key[0] < vdd_range[0] - 1e-9
    result["spread_below_vdd"], result["spread_below_vdd_at"] = worst_spread(spreads(pilot, kept), below)
    return result


# The delay model

NAMES = ("k", "cp", "vth0", "alpha", "sensitivity", "decay", "curvature", "curvature_slope", "vdd_ref")


def _log_series(x):
    """-ln(1 - x) / x, which is 1 at x = 0; nan where 1 - x is not positive."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-9
    safe = np.where(small, 0.5, x)
    with np.errstate(invalid="ignore", divide="ignore"):
        found = np.where(1 - safe > 0, -np.log1p(-safe) / safe, np.nan)
    return np.where(small, 1 + x / 2, found)


@dataclass
class Model:
    """The fresh alpha-power delay times the ageing ratio, in ns, pF and V.

    D = k (C_L + C_p) Vdd / (Vdd - V_th0)^alpha * R, with R = (1 - c dVth)^(-S / c),
    S = sensitivity exp(-decay (Vdd - vdd_ref)) and c = curvature + curvature_slope (Vdd - vdd_ref).
    R is the alpha-power ratio (X / (X - dVth))^a of an overdrive X = 1 / c and an exponent a = S / c,
    both moving with the supply; S is the first-order relative delay shift per volt.
    """

    k: float
    cp: float
    vth0: float
    alpha: float
    sensitivity: float
    decay: float
    curvature: float
    curvature_slope: float
    vdd_ref: float
    errors: dict = field(default_factory=dict)
    at_bounds: list = field(default_factory=list)

    def fresh(self, vdd, load):
        vdd, load = np.asarray(vdd, dtype=float), np.asarray(load, dtype=float)
        return self.k * (load + self.cp) * vdd / (vdd - self.vth0) ** self.alpha

    def slope(self, vdd):
        """S, the first-order relative delay shift per volt of shift, at a supply."""
        return self.sensitivity * np.exp(-self.decay * (np.asarray(vdd, dtype=float) - self.vdd_ref))

    def bend(self, vdd):
        return self.curvature + self.curvature_slope * (np.asarray(vdd, dtype=float) - self.vdd_ref)

    def ratio(self, vdd, shift):
        shift = np.asarray(shift, dtype=float)
        return np.exp(self.slope(vdd) * shift * _log_series(self.bend(vdd) * shift))

    def delay(self, vdd, shift, load):
        return self.fresh(vdd, load) * self.ratio(vdd, shift)

    def first_order(self, vdd, shift):
        """The first-order relative delay shift, S dVth."""
        return self.slope(vdd) * np.asarray(shift, dtype=float)

    def values(self) -> dict:
        return {name: getattr(self, name) for name in NAMES}


def fit_model(vdd, shift, load, delay, start: dict, vdd_ref: float) -> Model:
    """Least-squares fit of the model's logarithm to measured delays (lmfit)."""
    import lmfit

    vdd, shift, load, delay = (np.asarray(v, dtype=float) for v in (vdd, shift, load, delay))
    count = len(NAMES) - 1
    if not (len(vdd) == len(shift) == len(load) == len(delay)) or len(vdd) < count:
        raise FitError(f"the fit needs at least {count} delays of equal count, not {len(delay)}")
    if not (np.isfinite(delay).all() and (delay > 0).all()):
        raise FitError("the fit was given a delay that is not finite and positive")
    headroom = float(np.min(vdd))
    parameters = lmfit.Parameters()
    parameters.add("k", value=start["k"], min=0)
    parameters.add("cp", value=start["cp"], min=0, max=float(np.max(load)) * 10)
    parameters.add("vth0", value=start["vth0"], min=0, max=0.9 * headroom)
    parameters.add("alpha", value=start["alpha"], min=0.5, max=3.0)
    parameters.add("sensitivity", value=start["sensitivity"], min=-5.0, max=10.0)
    parameters.add("decay", value=start["decay"], min=-10.0, max=10.0)
    parameters.add("curvature", value=start["curvature"], min=-3.0, max=3.0)
    parameters.add("curvature_slope", value=start["curvature_slope"], min=-10.0, max=10.0)

    def model_of(p) -> Model:
        return Model(*(p[name].value for name in NAMES[:-1]), vdd_ref=vdd_ref)

    def residual(p):
        model = model_of(p)
        found = model.delay(vdd, shift, load)
        if (vdd - model.vth0 <= 0).any() or not np.isfinite(found).all():
            return np.full(delay.shape, 1e3)
        return np.log(found) - np.log(delay)

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=20000)
    if not result.success:
        raise FitError(f"the least-squares fit did not converge: {result.message}")
    model = model_of(result.params)
    model.errors = {name: result.params[name].stderr for name in NAMES[:-1]}
    model.at_bounds = [name for name, parameter in result.params.items()
                       if any(abs(parameter.value - limit) <= 1e-9 * max(1.0, abs(limit))
                              for limit in (parameter.min, parameter.max) if math.isfinite(limit))]
    return model


def start_values(edge: str, vdd_nominal: float, load: np.ndarray, delay: np.ndarray, vdd: np.ndarray) -> dict:
    vth0, alpha = 0.3 * vdd_nominal, 1.3
    cp = 0.1 * float(np.min(load))
    k = float(np.median(delay * (vdd - vth0) ** alpha / ((load + cp) * vdd)))
    pmos = edge == "rise"
    return {"k": k, "cp": cp, "vth0": vth0, "alpha": alpha, "sensitivity": 1.0 if pmos else 0.0, "decay": 0.0,
            "curvature": 1.0 if pmos else 0.0, "curvature_slope": 0.0}


def fit_edge(frame: pd.DataFrame, edge: str, vdd_nominal: float) -> Model:
    """The model of one output edge from the training rows, fresh and aged, about the nominal supply."""
    train = frame[frame["set"] == "train"]
    vdd = np.concatenate([train["vdd"], train["vdd"]])
    shift = np.concatenate([np.zeros(len(train)), train["shift"]])
    load = np.concatenate([train["load"], train["load"]])
    delay = np.concatenate([train[f"{edge}_fresh"], train[f"{edge}_aged"]])
    return fit_model(vdd, shift, load, delay, start_values(edge, vdd_nominal, load, delay, vdd), vdd_nominal)


# Checks of the fit

def proof(labels, predicted, measured, bound: float = PROOF_BOUND) -> dict:
    """Predicted against measured ratios at every point: the worst error and whether all lie within."""
    labels = list(labels)
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if not (len(labels) == len(predicted) == len(measured)) or not labels:
        raise FitError(f"the proof needs one prediction and one measurement per point"
                       f" ({len(labels)} labels, {len(predicted)} predicted, {len(measured)} measured)")
    if not (np.isfinite(predicted).all() and np.isfinite(measured).all()):
        raise FitError("the proof was given a ratio that is not a number")
    errors = predicted - measured
    worst = int(np.argmax(np.abs(errors)))
    return {"points": len(labels), "worst_error": float(errors[worst]), "worst_point": labels[worst],
            "misses": int((np.abs(errors) > bound).sum()), "bound": bound,
            "passed": bool((np.abs(errors) <= bound).all())}


def first_order_limit(shifts, errors, bound: float = FIRST_ORDER_BOUND) -> dict:
    """The largest shift up to which every error lies within the bound, and the first shift past it."""
    shifts, errors = np.asarray(shifts, dtype=float), np.asarray(errors, dtype=float)
    if len(shifts) != len(errors) or not len(shifts) or not np.isfinite(errors).all():
        raise FitError("the first-order limit needs one finite error per shift")
    order = np.argsort(shifts, kind="stable")
    missing = np.abs(errors[order]) > bound
    worst = float(errors[np.argmax(np.abs(errors))])
    if not missing.any():
        return {"limit": float(shifts.max()), "first_miss": None, "worst_error": worst, "bound": bound}
    first = int(np.argmax(missing))
    miss_shift = float(shifts[order][first])
    within = shifts[order][:first]
    within = within[within < miss_shift]
    return {"limit": float(within.max()) if len(within) else None, "first_miss": miss_shift,
            "worst_error": worst, "bound": bound}


def delvto_difference(frame: pd.DataFrame, edge: str) -> dict:
    """delvto against gate-source aged delays on the held-out points, in ps and %."""
    rows = frame[frame["set"] == "heldout"]
    if rows.empty:
        raise FitError("no held-out sample to compare delvto with")
    gate = rows[f"{edge}_aged"].to_numpy(dtype=float)
    delvto = rows[f"{edge}_delvto"].to_numpy(dtype=float)
    picoseconds = (delvto - gate) * 1e3
    percent = (delvto - gate) / gate * 100
    worst = int(np.argmax(np.abs(percent)))
    return {"worst_ps": float(picoseconds[np.argmax(np.abs(picoseconds))]), "worst_percent": float(percent[worst]),
            "mean_ps": float(picoseconds.mean()), "mean_percent": float(percent.mean()),
            "worst_point": int(rows["index"].iloc[worst]), "worst_sample": sample_of(rows.iloc[worst])}


def sample_of(row) -> dict:
    return {name: float(row[name]) for name in ("vdd", "shift", "load")}


# Measurement

def split(points: list, parts: int) -> list[list]:
    """Points dealt round-robin into at most `parts` non-empty sweeps."""
    return [chunk for chunk in (points[number::parts] for number in range(max(1, parts))) if chunk]


def measure(items: dict[str, Setup], plans: dict[str, list[dict]], runner: spice.Runner, parts: int,
            stage: str, report=print) -> tuple[dict[str, tuple[list[dict], list[str]]], dict]:
    """Simulate every flavour's plan in `parts` sessions per flavour; rows and errors per flavour.

    Points whose short window did not settle run again with the present window in a second round.
    Session names carry no stage, so the sample stage and the reruns reuse the pilot's processes and
    models. A flavour's pilot rows stay on its setup, to size the windows of its samples.
    """
    planned = {flavour: points_of(item, plans[flavour]) for flavour, item in items.items()}
    stats = {"loads": 0, "transients": 0, "analysis_s": 0.0, "cached": 0, "points": 0, "rejected": [],
             "reruns": {}}

    def done(sweep, result):
        for name in ("loads", "transients", "analysis_s", "cached"):
            stats[name] += getattr(result, name)
        stats["points"] += len(sweep.points)
        stats["rejected"] += result.rejected
        report(f"  {sweep.name}: {len(sweep.points) - len(result.errors)} of {len(sweep.points)} points"
               f" measured ({result.cached} from the cache, {len(result.errors)} failed), {result.loads}"
               f" model load(s), {result.transients} transients, analysis {result.analysis_s:.1f} s", flush=True)

    merged = simulate_points(items, {flavour: [point for point, _ in found.values()]
                                     for flavour, found in planned.items()}, runner, parts, stage, done)

    # Points whose short window did not settle, once more in the present window
    again = {flavour: settle_reruns(item, planned[flavour], merged[flavour]) for flavour, item in items.items()}
    if any(again.values()):
        rerun = simulate_points(items, {flavour: [point for point, _ in found.values()]
                                        for flavour, found in again.items() if found},
                                runner, parts, f"{stage}-rerun", done)
        for flavour, result in rerun.items():
            for label, entry in again[flavour].items():
                planned[flavour][label] = entry
                for name in ("values", "errors", "keys"):
                    getattr(merged[flavour], name).pop(label, None)
            merged[flavour].values.update(result.values)
            merged[flavour].errors.update(result.errors)
            merged[flavour].keys.update(result.keys)

    found = {}
    for flavour, item in items.items():
        count = len(again[flavour])
        item.reruns += count
        stats["reruns"][flavour] = count
        report(f"  fit/{flavour}/{stage}: {count} point(s) run again with the present window", flush=True)
        found[flavour] = measured_rows(item, planned[flavour], merged[flavour])
        pilot = [row for row in found[flavour][0] if row["set"] == "pilot"]
        if pilot:
            item.pilot = pilot
    return found, stats


def simulate_points(items: dict[str, Setup], points: dict[str, list[spice.Point]], runner: spice.Runner,
                    parts: int, stage: str, done) -> dict[str, spice.SweepResult]:
    """Each flavour's points in at most `parts` sessions of its own, merged into one result per flavour."""
    sweeps, owner = [], {}
    for flavour, chosen in points.items():
        for number, chunk in enumerate(split(chosen, parts), 1):
            sweep = spice.Sweep(f"fit/{flavour}/{stage}/{number}", items[flavour].header, chunk,
                                session=f"fit/{flavour}/{number}")
            sweeps.append(sweep)
            owner[sweep.name] = flavour

    # Sweeps whose process is still open go first, so that fewer models load again
    sweeps.sort(key=lambda sweep: sweep.session not in runner.sessions)
    results = runner.simulate(sweeps, on_done=done)
    merged = {flavour: spice.SweepResult(f"fit/{flavour}/{stage}") for flavour in points}
    for sweep in sweeps:
        result, into = results[sweep.name], merged[owner[sweep.name]]
        into.values.update(result.values)
        into.errors.update(result.errors)
        into.keys.update(result.keys)
    return merged


# Analysis of one flavour

def ratios(frame: pd.DataFrame, edge: str) -> np.ndarray:
    return (frame[f"{edge}_aged"] / frame[f"{edge}_fresh"]).to_numpy(dtype=float)


def proof_of(model: Model, rows: pd.DataFrame, edge: str) -> dict:
    """The proof of one edge's model at the points of one set, with the place of the worst."""
    labels = [f"{name}/{index:03d}" for name, index in zip(rows["set"], rows["index"])]
    checked = proof(labels, model.ratio(rows["vdd"], rows["shift"]), ratios(rows, edge))
    checked["worst_sample"] = sample_of(rows.iloc[labels.index(checked["worst_point"])])
    return checked


def analyse(item: Setup, frame: pd.DataFrame, region: dict) -> dict:
    """Fit, held-out proof at the drawn points and the domain's corners, first-order limit and delvto
    difference per output edge. An edge is published when both proofs pass."""
    heldout = frame[frame["set"] == "heldout"]
    corners = frame[frame["set"] == "corner"]
    samples = frame[frame["set"].isin(["train", "heldout"])]
    counts = [len(frame[frame["set"] == "train"]), len(heldout), len(corners)]
    if counts != [TRAIN_COUNT, HELDOUT_COUNT, CORNER_COUNT]:
        raise FitError(f"{item.flavour}: the samples hold {counts[0]} training, {counts[1]} held-out and"
                       f" {counts[2]} corner points, not {TRAIN_COUNT}, {HELDOUT_COUNT} and {CORNER_COUNT}")
    found = {"flavour": item.flavour, "cell": item.cell, "corner": item.corner["name"], "domain": region,
             "shift_default": item.shift_default, "shift_max": item.shift_max, "reruns": item.reruns,
             "edges": {}}
    nominal = config.flavour(item.flavour)["vdd"]
    for edge in EDGES:
        model = fit_edge(frame, edge, nominal)
        checked = proof_of(model, heldout, edge)
        at_corners = proof_of(model, corners, edge)
        first = model.first_order(samples["vdd"], samples["shift"]) - (ratios(samples, edge) - 1)
        delay_errors = np.concatenate([
            model.delay(heldout["vdd"], 0.0, heldout["load"]) / heldout[f"{edge}_fresh"] - 1,
            model.delay(heldout["vdd"], heldout["shift"], heldout["load"]) / heldout[f"{edge}_aged"] - 1])
        found["edges"][edge] = {
            "model": model.values(), "stderr": model.errors, "at_bounds": model.at_bounds,
            "alpha_in_range": bool(1 < model.alpha < 2),
            "delay_error_percent": float(100 * delay_errors[np.argmax(np.abs(delay_errors))]),
            "proof": checked, "corners": at_corners,
            "errors": [float(v) for v in model.ratio(heldout["vdd"], heldout["shift"]) - ratios(heldout, edge)],
            "corner_errors": [float(v) for v in model.ratio(corners["vdd"], corners["shift"]) - ratios(corners, edge)],
            "first_order": first_order_limit(samples["shift"], first),
            "delvto": delvto_difference(frame, edge),
            "published": checked["passed"] and at_corners["passed"],
        }
    return found


def plot_errors(summary: dict, folder: Path, corner: str) -> list[Path]:
    """One histogram of held-out ratio errors per edge of a flavour's fit at a base corner, with the
    errors at the domain's corners marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for edge, entry in summary["edges"].items():
        figure, axes = plt.subplots(figsize=(5, 3.2))
        axes.hist(entry["errors"], bins=20, color="0.4", label="held-out draw")
        axes.plot(entry["corner_errors"], [0] * len(entry["corner_errors"]), "v", color="black",
                  label="domain corners")
        axes.legend(fontsize=7)
        for sign in (-1, 1):
            axes.axvline(sign * entry["proof"]["bound"], color="red", linestyle="--", linewidth=1)
        axes.set_xlabel("predicted minus simulated aged-to-fresh ratio")
        axes.set_ylabel("held-out points")
        axes.set_title(f"{summary['cell']}, {edge} output")
        figure.tight_layout()
        path = histogram_path(folder, corner, summary["flavour"], edge)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def miss_key(flavour: str, corner: str, edge: str) -> str:
    """The pending key of a flavour and edge left out of the published fit at the flavour's corner."""
    return f"fit:model:{flavour}/{corner}/{edge}"
