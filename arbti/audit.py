"""Ageing audit: the shift sources of each aged netlist, the aged-to-fresh ratios and the duty.

signoff re-simulates whatever netlist we hand it, so this is our own check that the ageing itself
is right. The shift is evaluated here a second time from the profile and parameter set files,
with code of its own that shares nothing with nbti.py, so that a fault in either one shows.
"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from . import cells, characterise, spice
from .fit import NAMES, Model

ROOT = Path(__file__).resolve().parent.parent
PROFILES = ROOT / "data" / "profiles"
SETS = ROOT / "data" / "nbti"

# Where the ratios are read: the fastest index slew, and a base grid load that every own table holds
AUDIT_SLEW = 0.01
AUDIT_LOAD = 0.0413519

# Bounds of the audit
SOURCE_PERCENT = 1.0
FALL_PERCENT = 2.0

# Bounds on the rising ratio minus 1, as shares of the first-order prediction S(Vdd) dV of the
# fit. On the twelve own cells at 10 ps and 41.35 fF the ratio minus 1 lay between 1.14
# and 1.57 of the prediction, which runs low because the fit drives a 50 ps ramp into 100 fF and
# up. The same runs with every shift halved gave at most 0.67 of it, and doubled at least 2.70.
# The bounds sit between the three groups, and every audit run measures the halved and doubled
# shifts again and fails when either lands inside.
LOWER_SHARE = 0.9
UPPER_SHARE = 2.0

# Profiles of the duty check, P(X = 1) of 0.8, 0.5 and 0.2, so duties 0.2, 0.5 and 0.8
DUTY_PROFILES = {"duty-p80": "ten-year-105C-p80", "duty-p20": "ten-year-105C-p20"}
STATIC = "static"
STATIC_PROFILE = "ten-year-105C-p00"
NOMINAL = "nominal"

# Physical constants of the audit's own evaluation of equation (1)
ELECTRON_VOLT_PER_KELVIN = 8.617333262e-5
ELEMENTARY_CHARGE = 1.602176634e-19
OXIDE_PERMITTIVITY_PER_NM = 3.9 * 8.8541878128e-12 * 1e-9
SECONDS_PER_YEAR = 365.25 * 86400.0


class AuditError(RuntimeError):
    """An aged netlist, table, profile or parameter set that the audit cannot read."""


# Reading the files itself

def read_toml(path: Path) -> dict:
    if not Path(path).is_file():
        raise AuditError(f"{path} is missing")
    try:
        return tomllib.loads(Path(path).read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AuditError(f"{path} does not parse ({error})") from None


def profile_of_suffix(suffix: str, folder: Path = PROFILES) -> tuple[str, dict]:
    """The one profile of the folder whose suffix ends the aged corner."""
    found = [(path.stem, table) for path in sorted(folder.glob("*.toml"))
             for table in [read_toml(path)] if table.get("suffix") == suffix]
    if len(found) != 1:
        raise AuditError(f"{len(found)} profiles in {folder} carry the suffix '{suffix}'")
    return found[0]


def duty_of(profile: dict, pin: str) -> float:
    probability = profile.get("inputs", {}).get(pin, profile["probability"])
    return 1.0 - float(probability)


def equation_one(vth: float, tox: float, vdd: float, kelvin: float, seconds: float, duty: float,
                 period: float, constants: dict, n: Fraction) -> float:
    """The long-term shift in V; lengths in nm. At a duty of 1 the static form (Kv^2 t)^n."""
    overdrive = vdd - vth
    diffusion = math.exp(-constants["Ea"] / (ELECTRON_VOLT_PER_KELVIN * kelvin)) / constants["T0"]
    coefficient = ((ELEMENTARY_CHARGE * tox / OXIDE_PERMITTIVITY_PER_NM) ** 3 * constants["K"] ** 2
                   * OXIDE_PERMITTIVITY_PER_NM / tox * overdrive * math.sqrt(diffusion)
                   * math.exp(2 * overdrive / tox / constants["E0"]))
    if duty >= 1.0:
        return (coefficient ** 2 * seconds) ** float(n)
    recovery = constants["xi1"] * 2 * tox + math.sqrt(constants["xi2"] * diffusion * (1 - duty) * period)
    beta = 1 - recovery / (2 * tox + math.sqrt(diffusion * seconds))
    return (math.sqrt(coefficient ** 2 * period * duty) / (1 - beta ** (1 / (2 * float(n))))) ** (2 * float(n))


# Aged netlists

@dataclass
class Netlist:
    path: Path
    ports: list[str]
    params: dict[str, float]
    sources: list[tuple[str, str, str, str]]      # name, plus node, minus node, parameter
    devices: list[tuple[str, str, str]]           # name, gate node, model
    comments: dict[str, str] = field(default_factory=dict)


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_netlist(path: Path) -> Netlist:
    """The subcircuit of an own cell: its ports, shift parameters, sources, devices and comments."""
    path = Path(path)
    if not path.is_file():
        raise AuditError(f"{path}: the aged netlist is missing")
    text = path.read_text(errors="replace")
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None or not re.search(r"^\.ends", text, re.MULTILINE | re.IGNORECASE):
        raise AuditError(f"{path}: no complete subcircuit")
    found = Netlist(path, header.group(2).split(), {}, [], [])
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        comment = re.match(r"^\*\s+(\w+)\s+\(gate\s+\w+\):\s+(.*)$", line)
        if comment:
            found.comments[comment.group(1)] = comment.group(2)
        elif words[0].lower() == ".param":
            match = re.fullmatch(rf"\.param\s+(\w+)\s*=\s*({_NUMBER})\s*", line.strip(), re.IGNORECASE)
            if match is None:
                raise AuditError(f"{path}: garbled parameter line '{line.strip()}'")
            found.params[match.group(1)] = float(match.group(2))
        elif words[0][0] in "Vv" and len(words) >= 5:
            value = re.fullmatch(r"\{(\w+)\}", words[4])
            if words[3].upper() != "DC" or value is None:
                raise AuditError(f"{path}: source '{line.strip()}' is not DC {{parameter}}")
            found.sources.append((words[0], words[1], words[2], value.group(1)))
        elif words[0][0] in "Xx" and len(words) >= 6:
            found.devices.append((words[0][1:], words[2], words[5]))
    if not found.devices:
        raise AuditError(f"{path}: no device")
    return found


def scan(netlist: Netlist, cell: str, output: str = "Y") -> list[str]:
    """Every PMOS gate behind exactly one source from a cell input, no NMOS gate behind one."""
    problems = []
    for device, gate, model in netlist.devices:
        behind = [source for source in netlist.sources if source[1] == gate]
        arc = f"{cell} {behind[0][2] if behind else gate} to {output}"
        if "pfet" in model:
            if len(behind) != 1:
                problems.append(f"{arc}: PMOS {device} gate {gate} has {len(behind)} shift sources, not 1")
            elif behind[0][2] not in netlist.ports:
                problems.append(f"{arc}: the source of PMOS {device} hangs from {behind[0][2]}, not a cell input")
        elif "nfet" in model and behind:
            problems.append(f"{arc}: NMOS {device} gate {gate} has a shift source ({behind[0][0]})")
    for name, _, _, parameter in netlist.sources:
        if parameter not in netlist.params:
            problems.append(f"{cell}: source {name} takes {parameter}, which no .param sets")
    return problems


def recorded(comment: str, word: str, unit: str) -> float:
    match = re.search(rf"{re.escape(word)} ({_NUMBER}) {re.escape(unit)}", comment)
    if match is None:
        raise AuditError(f"the shift comment lacks {word}: '{comment}'")
    return float(match.group(1))


def check_sources(netlist: Netlist, cell: str, kind: str, vdd: float, profile: dict) -> list[dict]:
    """Each PMOS source against the audit's own shift for its input, and against the overdrive."""
    rows = []
    for device, pin in cells.spec_of(kind).pmos.items():
        parameter = f"dvth_{device}"
        if parameter not in netlist.params or device not in netlist.comments:
            rows.append({"cell": cell, "device": device, "pin": pin, "problem":
                         f"{cell}: no shift or no shift comment for PMOS {device}"})
            continue
        comment = netlist.comments[device]
        set_name = re.search(r"\((\S+), n (\S+),", comment)
        if set_name is None:
            raise AuditError(f"{netlist.path}: the comment of {device} names no parameter set")
        parameters = read_toml(SETS / f"{set_name.group(1).rstrip(',')}.toml")
        n = Fraction(parameters["n"])
        vth, tox = recorded(comment, "|Vth|", "V"), recorded(comment, "t_ox", "nm")
        duty = duty_of(profile, pin)
        stress_vdd = vdd if profile["vdd"] == "nominal" else float(profile["vdd"])
        expected = equation_one(vth, tox, stress_vdd, profile["temperature"] + 273.15,
                                profile["years"] * SECONDS_PER_YEAR, duty, profile["period"],
                                parameters["constants"], n)
        value = netlist.params[parameter]
        row = {"cell": cell, "device": device, "pin": pin, "duty": duty, "netlist_V": value, "audit_V": expected,
               "overdrive_V": stress_vdd - vth, "problem": None}
        if not value < stress_vdd - vth:
            row["problem"] = (f"{cell} {pin} to Y: PMOS {device} shift {value:.6g} V reaches the overdrive"
                              f" {stress_vdd - vth:.6g} V")
        elif abs(value / expected - 1) * 100 > SOURCE_PERCENT:
            row["problem"] = (f"{cell} {pin} to Y: PMOS {device} shift {value:.6g} V differs from the audit's"
                              f" own {expected:.6g} V by more than {SOURCE_PERCENT:g} %")
        rows.append(row)
    return rows


# Ratios

def bounds(prediction: float) -> tuple[float, float]:
    return LOWER_SHARE * prediction, UPPER_SHARE * prediction


def first_order(model: dict, shift: float, vdd: float) -> float:
    """S(Vdd) dV, the first-order relative delay shift of the fit's model of one edge at the audit's supply."""
    return float(Model(**{name: model[name] for name in NAMES}).first_order(vdd, shift))


def rise_verdict(cell: str, pin: str, ratio: float, prediction: float) -> str | None:
    lower, upper = bounds(prediction)
    if not lower <= ratio - 1 <= upper:
        return (f"{cell} {pin} to Y rise: aged over fresh minus 1 is {ratio - 1:.4f}, outside {lower:.4f} to"
                f" {upper:.4f} around the first-order {prediction:.4f}")
    return None


def fall_verdict(cell: str, pin: str, ratio: float) -> str | None:
    if abs(ratio - 1) * 100 > FALL_PERCENT:
        return f"{cell} {pin} to Y fall: aged over fresh is {ratio:.4f}, more than {FALL_PERCENT:g} % from 1"
    return None


def duty_verdict(cell: str, pin: str, ratios: list[tuple[float, float]]) -> str | None:
    """The rising ratio must grow with the duty, whichever order the profiles come in."""
    ordered = sorted(ratios)
    if any(later <= earlier for (_, earlier), (_, later) in zip(ordered, ordered[1:])):
        text = ", ".join(f"{ratio:.4f} at duty {duty:g}" for duty, ratio in ordered)
        return f"{cell} {pin} to Y rise: the ratio does not grow with the duty ({text})"
    return None


def worst(rows: list[dict], key: str) -> dict | None:
    """The row with the smallest margin to its bounds, whichever order the rows come in."""
    kept = [row for row in rows if row.get(key) is not None]
    return min(kept, key=lambda row: row[key]) if kept else None


def rise_margin(ratio: float, prediction: float) -> float:
    """Distance to the nearer bound, as a share of the prediction; negative outside."""
    lower, upper = bounds(prediction)
    return min(ratio - 1 - lower, upper - (ratio - 1)) / prediction


# Points

def points(kind, corner: dict, limits: dict, scale: float | None = None, shifts: dict | None = None,
           windows: dict | None = None) -> list:
    """One transient per arc and side state at the audit's slew and load, with the shift sources
    scaled by `scale` when given, and each arc and side state's windows when given."""
    found = []
    for pin in cells.spec_of(kind).inputs:
        for side in cells.sensitising(kind, pin):
            point = characteristic_point(kind, pin, side, corner, limits,
                                         (windows or {}).get((pin, characterise.side_label(side))))
            if scale is not None:
                scaled = [f"alter @v.xdut.vnbti_{device}[dc] = {shifts[device] * scale:.7g}"
                          for device in cells.spec_of(kind).pmos]
                restore = [f"alter @v.xdut.vnbti_{device}[dc] = {shifts[device]:.7g}"
                           for device in cells.spec_of(kind).pmos]
                point.block = "\n".join(scaled + [point.block] + restore)
            found.append(((pin, characterise.side_label(side)), point))
    return found


def characteristic_point(kind, pin: str, side: dict, corner: dict, limits: dict,
                         windows: tuple[float, float] | None = None) -> spice.Point:
    return characterise.transient_point(kind, pin, side, AUDIT_SLEW, AUDIT_LOAD, corner["vdd"], limits, windows)


def table_windows(content: dict, kind, limits: dict) -> dict:
    """The windows that a table's entries at the audit's slew and load were made with, per arc and
    side state, so that the audit runs those points as the characteriser did. A table from before
    windows were recorded was made with the present window."""
    swing = limits["upper_rise"] - limits["lower_rise"]
    present = characterise.present_window(AUDIT_SLEW, AUDIT_LOAD, swing)
    recorded = content.get("windows", {})
    found = {}
    for pin in cells.spec_of(kind).inputs:
        for side in cells.sensitising(kind, pin):
            label = characterise.side_label(side)
            found[(pin, label)] = tuple(recorded.get(f"{pin} {label} {AUDIT_SLEW} {AUDIT_LOAD}", (present, present)))
    return found


def delays(values: dict, kind, pin: str, side: dict) -> dict[str, float]:
    """Output rise and fall delays in ns from one point, by the function's sense."""
    rising = cells.sense(kind, pin, side) == "positive_unate"
    after_rise, after_fall = values["d_r"] * 1e9, values["d_f"] * 1e9
    return {"rise": after_rise, "fall": after_fall} if rising else {"rise": after_fall, "fall": after_rise}


# The audit of a set of cells

@dataclass
class Job:
    cell: str
    kind: str
    flavour: str
    corner: dict
    netlists: dict[str, Path]          # label -> aged netlist; "nominal" is the profile's
    fresh: Path
    shifts: dict[str, float] = field(default_factory=dict)
    windows: dict[str, dict] = field(default_factory=dict)   # "fresh" and "nominal" -> recorded windows


def sweeps_of(job: Job, limits: dict) -> list[tuple[spice.Sweep, dict]]:
    """Fresh, aged (also halved and doubled) and each duty profile's aged netlist, one session each,
    with what each point label stands for."""
    found = []
    # The static profile's netlist is only read: its shift is checked, not simulated
    simulated = [(label, netlist) for label, netlist in job.netlists.items() if label != STATIC]
    for label, netlist in [("fresh", job.fresh)] + simulated:
        header = characterise.header_text(job.cell, job.kind, job.corner, netlist)
        wanted = points(job.kind, job.corner, limits, windows=job.windows.get(label))
        if label == NOMINAL:
            for scale, name in ((0.5, "half"), (2.0, "double")):
                wanted += [((name,) + key, point) for key, point in points(job.kind, job.corner, limits, scale,
                                                                           job.shifts)]
        named = []
        for number, (key, point) in enumerate(wanted):
            point.label = f"p{number}"
            point.title = f"{job.cell} audit {label} {'/'.join(str(part) for part in key)}"
            named.append(point)
        sweep = spice.Sweep(f"audit/{job.corner['name']}/{job.cell}/{label}", header, named,
                            session=f"audit/{job.cell}/{label}")
        found.append((sweep, {point.label: key for key, point in wanted}))
    return found


def audit(jobs: list[Job], fit: dict, profiles: dict[str, dict], limits: dict, workers: int | None = None,
          tables: dict | None = None) -> dict:
    """Every check of the audit on every job; rows for the report and the problems found."""
    problems: list[str] = []
    report = {"slew": AUDIT_SLEW, "load": AUDIT_LOAD, "lower_share": LOWER_SHARE, "upper_share": UPPER_SHARE,
              "sources": [], "arcs": [], "problems": problems}

    # Netlists
    beyond = False
    for job in jobs:
        for label, netlist_path in job.netlists.items():
            netlist = read_netlist(netlist_path)
            problems += scan(netlist, job.cell)
            for row in check_sources(netlist, job.cell, job.kind, job.corner["vdd"], profiles[label]):
                row["profile"] = label
                report["sources"].append(row)
                if row["problem"]:
                    problems.append(row["problem"])
                    beyond |= "reaches the overdrive" in row["problem"]
            if label == NOMINAL:
                job.shifts = {device: netlist.params.get(f"dvth_{device}", 0.0)
                              for device in cells.spec_of(job.kind).pmos}

    # A shift at or past the overdrive leaves a PMOS with no channel, so nothing is simulated then
    if beyond:
        return report

    # Simulations
    all_sweeps = [(job, sweep, keys) for job in jobs for sweep, keys in sweeps_of(job, limits)]
    with spice.Runner(workers) as runner:
        results = runner.simulate([sweep for _, sweep, _ in all_sweeps])
    measured: dict[tuple, dict] = {}
    failed = False
    for job, sweep, keys in all_sweeps:
        label = sweep.name.rsplit("/", 1)[1]
        result = results[sweep.name]
        for point in sweep.points:
            key = keys[point.label]
            if point.label in result.errors:
                problems.append(f"{job.cell} {key[-2]} to Y: the audit point failed: {result.errors[point.label]}")
                failed = True
                continue
            pin, side_text = key[-2], key[-1]
            side = {} if side_text == "-" else {name.lstrip("!"): int(not name.startswith("!"))
                                               for name in side_text.split("&")}
            scale = key[0] if len(key) == 3 else "nominal"
            measured[(job.cell, label if scale == "nominal" else scale, pin, side_text)] = \
                delays(result.values[point.label], job.kind, pin, side)
    if failed:
        return report

    # Ratios per arc and side state
    for job in jobs:
        vdd = job.corner["vdd"]
        model = fit.get(job.flavour, {}).get("edges", {}).get("rise")
        if model is None or not model.get("published"):
            raise AuditError(f"the fit publishes no rising edge for {job.flavour}; the audit needs its"
                             " first-order sensitivity")
        device_of = {pin: device for device, pin in cells.spec_of(job.kind).pmos.items()}
        for pin in cells.spec_of(job.kind).inputs:
            for side in cells.sensitising(job.kind, pin):
                side_text = characterise.side_label(side)
                fresh = measured[(job.cell, "fresh", pin, side_text)]
                aged = measured[(job.cell, "nominal", pin, side_text)]
                shift = job.shifts[device_of[pin]]
                prediction = first_order(model["model"], shift, vdd)
                rise = aged["rise"] / fresh["rise"]
                fall = aged["fall"] / fresh["fall"]
                row = {"cell": job.cell, "pin": pin, "side": side_text, "shift_V": shift, "prediction": prediction,
                       "lower": bounds(prediction)[0], "upper": bounds(prediction)[1], "rise_minus_1": rise - 1,
                       "fall": fall, "rise_margin": rise_margin(rise, prediction),
                       "fall_margin": FALL_PERCENT / 100 - abs(fall - 1)}
                for scale in ("half", "double"):
                    scaled = measured[(job.cell, scale, pin, side_text)]["rise"] / fresh["rise"]
                    row[f"{scale}_minus_1"] = scaled - 1
                    if rise_verdict(job.cell, pin, scaled, prediction) is None:
                        problems.append(f"{job.cell} {pin} to Y rise: a {scale}d shift gives {scaled - 1:.4f},"
                                        " inside the bounds, so they cannot tell it from the true shift")
                duties = [(duty_of(profiles[label], pin), measured[(job.cell, label, pin, side_text)]["rise"]
                           / fresh["rise"]) for label in job.netlists if label != STATIC]
                row["duty_ratios"] = sorted(duties)
                for verdict in (rise_verdict(job.cell, pin, rise, prediction), fall_verdict(job.cell, pin, fall),
                                duty_verdict(job.cell, pin, duties)):
                    if verdict:
                        problems.append(verdict)
                report["arcs"].append(row)
            if tables is not None:
                sides = [characterise.side_label(side) for side in cells.sensitising(job.kind, pin)]
                slowest = {label: {edge: max(measured[(job.cell, label, pin, side)][edge] for side in sides)
                                   for edge in ("rise", "fall")} for label in ("fresh", "nominal")}
                problems += table_verdicts(tables, job, pin, slowest["fresh"], slowest["nominal"], limits)
    report["tightest_rise"] = worst(report["arcs"], "rise_margin")
    report["tightest_fall"] = worst(report["arcs"], "fall_margin")
    return report


def table_verdicts(tables: dict, job: Job, pin: str, fresh: dict, aged: dict, limits: dict) -> list[str]:
    """The written tables hold the audited delays at the audit's slew and load."""
    found = []
    for label, delays_now in (("fresh", fresh), ("aged", aged)):
        content = tables.get((job.cell, label))
        if content is None:
            found.append(f"{job.cell}: no {label} table to audit")
            continue
        for arc in (arc for arc in content["arcs"] if arc["related_pin"] == pin):
            try:
                i, j = arc["index_1"].index(AUDIT_SLEW), arc["index_2"].index(AUDIT_LOAD)
            except ValueError:
                found.append(f"{job.cell} {pin} to Y: the {label} table has no entry at {AUDIT_SLEW} ns, {AUDIT_LOAD} pF")
                continue
            # The audit's fresh and nominal points run with the windows the table recorded there
            used = job.windows.get("fresh" if label == "fresh" else NOMINAL, {})
            side = arc["sides"]["cell_rise"][i][j]
            if used.get((pin, side)) != table_windows(content, job.kind, limits).get((pin, side)):
                found.append(f"{job.cell} {pin} to Y: the {label} table's entry at {AUDIT_SLEW} ns, {AUDIT_LOAD} pF"
                             f" was made with other windows than the audit ran")
                continue
            for edge in ("rise", "fall"):
                value = arc[f"cell_{edge}"][i][j]
                if abs(value / delays_now[edge] - 1) > 1e-6:
                    found.append(f"{job.cell} {pin} to Y {edge}: the {label} table holds {value:.7g} ns, not the"
                                 f" audited {delays_now[edge]:.7g} ns")
    return found
