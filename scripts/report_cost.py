"""Write reports/cost.md: characterisation cost and accuracy before and after the between-point prediction.

`report_cost.py windows ...` writes the settle-window section alone, in place of the one there, and
leaves the sections above it as they were generated.
"""

from __future__ import annotations

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import reporting

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arbti import between  # noqa: E402

SWEEP = re.compile(r"^  (?P<session>\S+) pass \d+(?: \w+)?: \d+ of \d+ points measured \(\d+ from the cache, \d+ failed\),"
                   r" (?P<loads>\d+) model load\(s\), (?P<transients>\d+) transients, analysis (?P<analysis>[\d.]+) s,"
                   r" wall (?P<wall>[\d.]+) s$")
TOTAL = re.compile(r"^characterise (?P<corner>\S+): (?P<loads>\d+) model loads, (?P<transients>\d+) transients,"
                   r" \d+ points from the cache, analysis (?P<analysis>[\d.]+) s, wall (?P<wall>[\d.]+) s on"
                   r" (?P<workers>\d+) workers")
CI_TIME = re.compile(r"^== CI took (\d+) s$")
RERUNS = re.compile(r"^characterise (?P<corner>\S+): (?P<reruns>\d+) point\(s\) ran again with the present window$")
CELL_DONE = re.compile(r"^  (?P<cell>\S+) done after \d+ pass\(es\), (?P<grid>\d+ x \d+) grid, (?P<state>[^;]+)"
                       r"(?:; (?P<reruns>\d+) rerun\(s\))?; \d+ of \d+ cells done$")
WINDOWS_HEADING = "## Settle windows"
CONFIGURATIONS = ("arbti", "arbti_hv", "kitcells")


class ReportError(ValueError):
    """A log, table folder or report that the cost report cannot read."""


def read_log(path: Path) -> dict:
    """Per-cell loads, transients, analysis and wall time of a characterisation, its totals and the CI time.

    A cell's wall time is that of its busiest process, the sum of the sweeps it ran, since a
    cell's processes run side by side.
    """
    cells, sessions, total, ci, reruns = {}, {}, None, None, 0
    for line in Path(path).read_text(errors="replace").splitlines():
        match = CELL_DONE.match(line)
        if match:
            own = cells.setdefault(match["cell"], {"loads": 0, "transients": 0, "analysis_s": 0.0})
            own.update(grid=match["grid"], state=match["state"], reruns=int(match["reruns"] or 0))
            continue
        match = RERUNS.match(line)
        if match:
            reruns += int(match["reruns"])
            continue
        match = SWEEP.match(line)
        if match:
            parts = match["session"].split("/")
            if len(parts) < 2:
                raise ReportError(f"{path}: session {match['session']} names no cell")
            cell = parts[1]
            own = cells.setdefault(cell, {"loads": 0, "transients": 0, "analysis_s": 0.0})
            own["loads"] += int(match["loads"])
            own["transients"] += int(match["transients"])
            own["analysis_s"] += float(match["analysis"])
            sessions[match["session"]] = sessions.get(match["session"], 0.0) + float(match["wall"])
            continue
        match = TOTAL.match(line)
        if match:
            total = {"loads": int(match["loads"]), "transients": int(match["transients"]),
                     "analysis_s": float(match["analysis"]), "wall_s": float(match["wall"]),
                     "workers": int(match["workers"])}
            continue
        match = CI_TIME.match(line)
        if match:
            ci = int(match[1])
    if not cells or total is None:
        raise ReportError(f"{path}: no characterisation lines")
    for session, wall in sessions.items():
        cell = session.split("/")[1]
        cells[cell]["wall_s"] = max(cells[cell].get("wall_s", 0.0), wall)
    total["reruns"] = reruns
    return {"cells": cells, "total": total, "ci_s": ci}


def table_entries(folder: Path) -> dict[str, int]:
    """Written table entries per cell: grid points over every arc of every variant."""
    found = {}
    paths = sorted(Path(folder).glob("*/*.json"))
    if not paths:
        raise ReportError(f"{folder}: no tables")
    for path in paths:
        content = json.loads(path.read_text())
        found[content["cell"]] = found.get(content["cell"], 0) + sum(
            len(arc["index_1"]) * len(arc["index_2"]) for arc in content["arcs"])
    return found


def calibration(path: Path, safeties: tuple[float, ...]) -> dict:
    """From a full-mode run: how far the prediction fell short, and what each safety factor costs.

    A point is needed when its simulated share of the refinement bound passes 1, since only
    then does it add index points. Points are counted per arc, side state, variant and place,
    over the tables of that arc, as the prediction asks for a place when any table calls for
    it. An interval is left uncalled when it holds needed points and the prediction calls for
    none of them and none is a verification point.
    """
    places: dict[tuple, dict] = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            key = (row["cell"], row["variant"], row["pin"], row["side"], row["pass"], row["slew"], row["load"])
            entry = places.setdefault(key, {"predicted": 0.0, "simulated": 0.0, "place": row["place"],
                                            "verification": row["verification"] == "True"})
            entry["predicted"] = max(entry["predicted"], float(row["predicted_share"]))
            entry["simulated"] = max(entry["simulated"], float(row["simulated_share"]))
    if not places:
        raise ReportError(f"{path}: no between point")
    needed = {key: entry for key, entry in places.items() if entry["simulated"] > 1.0}
    intervals: dict[tuple, list] = {}
    for key, entry in needed.items():
        cell, _, _, _, number, slew, load = key
        if entry["place"] in ("slew", "centre"):
            intervals.setdefault((cell, number, "slew", slew), []).append(entry)
        if entry["place"] in ("load", "centre"):
            intervals.setdefault((cell, number, "load", load), []).append(entry)
    costs = {}
    for safety in safeties:
        costs[safety] = {
            "asked": sum(1 for entry in places.values() if safety * entry["predicted"] >= 1.0),
            "missed": sum(1 for entry in needed.values() if safety * entry["predicted"] < 1.0),
            "intervals": sum(1 for entries in intervals.values()
                             if not any(safety * e["predicted"] >= 1.0 or e["verification"] for e in entries))}
    return {"places": len(places), "needed": len(needed), "intervals": len(intervals), "costs": costs}


def signoff_worst(folder: Path) -> dict[str, float]:
    """The largest share of the arc bound over the arcs items of each configuration's report."""
    found = {}
    for name in CONFIGURATIONS:
        path = Path(folder) / name / "report.json"
        if not path.is_file():
            raise ReportError(f"{path}: no signoff report")
        report = json.loads(path.read_text())
        found[name] = {"verdict": report["verdict"], "worst": arcs_worst(report, path)}
    return found


def arcs_worst(report: dict, path: Path) -> float:
    """Each delay and slew item's table value against the slowest ngspice value, as a share of 5 % or 2 ps."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no arcs check") from None
    shares = [abs(item["table_ps"] - max(item["ngspice_ps"])) / max(0.05 * abs(max(item["ngspice_ps"])), 2.0)
              for item in items if "table_ps" in item]
    if not shares:
        raise ReportError(f"{path}: the arcs check compares no table")
    return max(shares)


def offgrid_worst(path: Path) -> dict[str, dict]:
    report = json.loads(Path(path).read_text())
    return {group: entry for group, entry in report["groups"].items()}


def signoff_rows(signoff: dict) -> list[str]:
    """The arcs check's verdict and worst share of each configuration, before and after."""
    rows = ["| configuration | verdict before | after | worst share before | after | change |", "|---|---|---|---|---|---|"]
    for name in CONFIGURATIONS:
        old, new = signoff["before"][name], signoff["after"][name]
        rows.append(f"| {name} | {old['verdict']} | {new['verdict']} | {old['worst']:.3f} | {new['worst']:.3f} |"
                    f" {new['worst'] - old['worst']:+.3f} |")
    return rows


def share_rows(before: dict, after: dict) -> list[str]:
    rows = []
    for group in before:
        old, new = before[group]["worst"], after[group]["worst"]
        rows.append(f"| {group} | {old['share']:.3f} | {new['share']:.3f} | {new['share'] - old['share']:+.3f} |"
                    f" {new['cell']} {new['variant']} {new['pin']} {new['table']} at {new['slew']} ns,"
                    f" {new['load']} pF |")
    return rows


def table_pairs(before: Path, after: Path) -> dict[str, list[tuple[dict, dict]]]:
    """The tables of each cell and corner that both folders hold, before and after."""
    found: dict[str, list[tuple[dict, dict]]] = {}
    paths = sorted(Path(after).glob("*/*.json"))
    if not paths:
        raise ReportError(f"{after}: no tables")
    for path in paths:
        other = Path(before) / path.parent.name / path.name
        if not other.is_file():
            raise ReportError(f"{other}: no table to compare with {path}")
        pair = (json.loads(other.read_text()), json.loads(path.read_text()))
        found.setdefault(pair[1]["cell"], []).append(pair)
    return found


def agreement(pairs: list[tuple[dict, dict]], vdd_of) -> dict:
    """The largest difference of the after tables from the before ones at the grid entries both hold:
    pin capacitance, and energy as a share of the switching energy, the before entry's internal energy
    and the load's C V^2, as the settling test counts it, with the largest difference in fJ."""
    worst = {"capacitance": (0.0, ""), "energy": (0.0, ""), "entries": 0, "energy_fj": (0.0, "")}
    for old, new in pairs:
        for pin, figures in new["pins"].items():
            for name in ("rise_capacitance", "fall_capacitance"):
                share = abs(figures[name] - old["pins"][pin][name]) / abs(old["pins"][pin][name])
                if share > worst["capacitance"][0]:
                    worst["capacitance"] = (share, f"{new['corner']} {pin} {name}")
        vdd = vdd_of(new["corner"])
        old_arcs = {(arc["related_pin"], arc["timing_sense"]): arc for arc in old["arcs"]}
        for arc in new["arcs"]:
            before = old_arcs[(arc["related_pin"], arc["timing_sense"])]
            for i, slew in enumerate(arc["index_1"]):
                if slew not in before["index_1"]:
                    continue
                for j, load in enumerate(arc["index_2"]):
                    if load not in before["index_2"]:
                        continue
                    worst["entries"] += 1
                    k, m = before["index_1"].index(slew), before["index_2"].index(load)
                    for name in ("rise_power", "fall_power"):
                        difference = arc[name][i][j] - before[name][k][m]
                        share = abs(difference) / (abs(before[name][k][m]) + load * vdd * vdd)
                        where = f"{new['corner']} {arc['related_pin']} {name} at {slew} ns, {load} pF"
                        if share > worst["energy"][0]:
                            worst["energy"] = (share, where)
                        if abs(difference) * 1e3 > abs(worst["energy_fj"][0]):
                            worst["energy_fj"] = (difference * 1e3, where)
    return worst


def windows_main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="report_cost.py windows", description="the settle-window section")
    for name in ("before-log", "after-log", "before-tables", "after-tables", "before-offgrid", "after-offgrid",
                 "before-signoff", "after-signoff"):
        parser.add_argument(f"--{name}", required=True)
    parser.add_argument("--run", action="append", default=[], required=True,
                        help="label=description of each run the section names, in the order of its table")
    parser.add_argument("--ci", action="append", default=[], help="label=cores=log of a whole CI run")
    parser.add_argument("--out", default=str(ROOT / "reports" / "cost.md"))
    arguments = parser.parse_args(argv)

    from arbti import config  # noqa: E402

    before, after = read_log(arguments.before_log), read_log(arguments.after_log)
    offgrid = {"before": offgrid_worst(arguments.before_offgrid), "after": offgrid_worst(arguments.after_offgrid)}
    signoff = {"before": signoff_worst(arguments.before_signoff), "after": signoff_worst(arguments.after_signoff)}
    pairs = table_pairs(Path(arguments.before_tables), Path(arguments.after_tables))
    agreed = {cell: agreement(found, lambda corner: config.corner(corner.split("_nbti")[0])["vdd"])
              for cell, found in sorted(pairs.items())}
    ci = []
    for text in arguments.ci:
        label, cores, source = text.split("=", 2)
        found = read_log(source)
        if found["ci_s"] is None:
            raise ReportError(f"{source}: no CI time")
        ci.append((label, cores, found))

    lines = [
        WINDOWS_HEADING,
        "",
        f"Generated by `scripts/report_cost.py windows` at commit {reporting.commit()} from the runs below,"
        " whose logs, tables and signoff reports stay outside the repository. Each edge's window is its"
        " ramp plus three responses of the slower measured neighbour, as `doc/characterisation.rst` says.",
        "",
        "| run | what was run |",
        "|---|---|",
        *(f"| {text.split('=', 1)[0]} | {text.split('=', 1)[1]} |" for text in arguments.run),
        "",
        "| figure | before | after | after / before |",
        "|---|---|---|---|",
    ]
    figures = (("transients", before["total"]["transients"], after["total"]["transients"]),
               ("reruns with the present window", before["total"]["reruns"], after["total"]["reruns"]),
               ("model loads", before["total"]["loads"], after["total"]["loads"]),
               ("analysis (s)", before["total"]["analysis_s"], after["total"]["analysis_s"]),
               ("analysis per transient (ms)", 1e3 * before["total"]["analysis_s"] / before["total"]["transients"],
                1e3 * after["total"]["analysis_s"] / after["total"]["transients"]),
               ("characterisation wall (s)", before["total"]["wall_s"], after["total"]["wall_s"]))
    for name, old, new in figures:
        text = (lambda v: f"{v:,.2f}") if isinstance(old, float) else (lambda v: f"{v:,}")
        ratio = f"{new / old:.2f}" if old else "no reruns before"
        lines.append(f"| {name} | {text(old)} | {text(new)} | {ratio} |")
    lines += [
        "",
        "Model loads, pipe traffic and the end of the run do not shrink with the window, so the wall time"
        " falls less than the analysis.",
        "",
        "| cell | transients before | after | analysis before (s) | after (s) | per transient before (ms) |"
        " after (ms) | reruns after | wall before (s) | after (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in sorted(before["cells"]):
        old, new = before["cells"][cell], after["cells"].get(cell)
        if new is None or "transients" not in new or not new["transients"]:
            raise ReportError(f"{arguments.after_log}: no figures of {cell}")
        lines.append(f"| {cell} | {old['transients']:,} | {new['transients']:,} | {old['analysis_s']:.1f} |"
                     f" {new['analysis_s']:.1f} | {1e3 * old['analysis_s'] / old['transients']:.1f} |"
                     f" {1e3 * new['analysis_s'] / new['transients']:.1f} | {new.get('reruns', 0)} |"
                     f" {old['wall_s']:.1f} | {new['wall_s']:.1f} |")
    lines += ["", "| CI run | cores | CI (s) | characterisation wall (s) |", "|---|---|---|---|"]
    for label, cores, found in ci:
        lines.append(f"| {label} | {cores} | {found['ci_s']:,} | {found['total']['wall_s']:,.1f} |")
    lines += [
        "",
        "### Accuracy",
        "",
        "signoff's arcs check, worst share of the specification's arc bound (5 % or 2 ps) over the delay"
        " and slew items:",
        "",
        *signoff_rows(signoff),
        "",
        "Fixed off-grid points of `python -m arbti offgrid`, run with the present window against lookup in each"
        " table set:",
        "",
        "| flavour or kit cell | worst share before | after | change | where, after |",
        "|---|---|---|---|---|",
        *share_rows(offgrid["before"], offgrid["after"]),
        "",
        "Pin capacitance and energy of the tables made with windows from the response, against the tables"
        " made with the present window, at every grid entry that both hold. An energy difference is a share"
        " of the switching energy, the present-window entry's internal energy and the load's C·Vdd², as the"
        " settling test counts it; the largest difference in fJ is given too:",
        "",
        "| cell | entries compared | worst capacitance difference (%) | where | worst energy difference (%) |"
        " where | largest energy difference (fJ) | where |",
        "|---|---|---|---|---|---|---|---|",
        *(f"| {cell} | {found['entries']:,} | {100 * found['capacitance'][0]:.3f} | {found['capacitance'][1]} |"
          f" {100 * found['energy'][0]:.3f} | {found['energy'][1]} | {found['energy_fj'][0]:+.4f} |"
          f" {found['energy_fj'][1]} |" for cell, found in agreed.items()),
        "",
    ]
    worst_capacitance = max(found["capacitance"][0] for found in agreed.values())
    worst_energy = max(found["energy"][0] for found in agreed.values())
    lines.append(f"The worst capacitance difference is {100 * worst_capacitance:.3f} % and the worst energy"
                 f" difference {100 * worst_energy:.3f} %, against the 1 % that the settle windows allow.")

    # The section replaces the one there, below the sections that other runs generated
    out = Path(arguments.out)
    text = out.read_text() if out.is_file() else ""
    kept = text.split(f"\n{WINDOWS_HEADING}\n")[0].rstrip("\n")
    return reporting.write(out, [kept, ""] + lines + [""])


def main() -> int:
    if sys.argv[1:2] == ["windows"]:
        return windows_main(sys.argv[2:])
    parser = argparse.ArgumentParser(description=__doc__)
    for name in ("before-log", "after-log", "before-tables", "after-tables", "calibration", "before-offgrid",
                 "after-offgrid", "before-signoff", "after-signoff"):
        parser.add_argument(f"--{name}", required=True)
    parser.add_argument("--run", action="append", default=[], required=True,
                        help="label=description of each run the report names, in the order of its table")
    parser.add_argument("--ci", action="append", default=[],
                        help="label=cores=log of a whole CI run, or label=cores=seconds of one another report names")
    parser.add_argument("--out", default=str(ROOT / "reports" / "cost.md"))
    arguments = parser.parse_args()

    before, after = read_log(arguments.before_log), read_log(arguments.after_log)
    entries = {"before": table_entries(arguments.before_tables), "after": table_entries(arguments.after_tables)}
    calibrated = calibration(Path(arguments.calibration), (1.0, 1.5, 2.0, 3.0, 4.0, 6.0))
    offgrid = {"before": offgrid_worst(arguments.before_offgrid), "after": offgrid_worst(arguments.after_offgrid)}
    signoff = {"before": signoff_worst(arguments.before_signoff), "after": signoff_worst(arguments.after_signoff)}
    ci = []
    for text in arguments.ci:
        label, cores, source = text.split("=", 2)
        found = None if source.isdigit() else read_log(source)
        seconds = int(source) if found is None else found["ci_s"]
        if seconds is None:
            raise ReportError(f"{source}: no CI time")
        ci.append((label, cores, seconds, found["total"] if found else None))

    lines = [
        "# Characterisation cost: predicted between points",
        "",
        f"Generated by `scripts/report_cost.py` at commit {reporting.commit()} from the runs below. The"
        " logs, tables and signoff reports they name stay outside the repository.",
        "",
        "| run | what was run |",
        "|---|---|",
        *(f"| {text.split('=', 1)[0]} | {text.split('=', 1)[1]} |" for text in arguments.run),
        "",
        "## Method",
        "",
        "Each pass simulates the grid in every side state, with a fixed verification set of cell centres"
        f" (those whose interval numbers add up to a multiple of {between.VERIFY_STRIDE}, and the last cell)."
        " From each side state's own tables it predicts the bilinear error at every between point, h²/8"
        " times the larger second divided difference at the interval's ends, and at a cell centre the sum"
        f" of both axes. A between point runs in a state where {between.SAFETY:g} times that prediction"
        " reaches the refinement bound (3.75 % or 1.5 ps). A verification point that misses while the"
        " prediction had not called for it sends its intervals back to full checking, and a missed centre"
        " asks for its four midpoints before it blames an axis. Grid points always run every side state.",
        "",
        "## Calibration of the safety factor",
        "",
        f"The calibration run simulated all {calibrated['places']:,} between points of the tt cells, per side"
        f" state, and {calibrated['needed']:,} of them missed the refinement bound, in {calibrated['intervals']}"
        " intervals. For each factor the table gives the points the prediction would call for, the missed"
        " points it would not call for, and the intervals with a miss where neither a call nor a"
        " verification point would land.",
        "",
        "| safety factor | points called | misses not called | intervals left uncalled |",
        "|---|---|---|---|",
        *(f"| {safety:g} | {cost['asked']:,} | {cost['missed']} | {cost['intervals']} |"
          for safety, cost in calibrated["costs"].items()),
        "",
        f"We use {between.SAFETY:g}. The intervals it leaves uncalled are found a pass later, by the"
        " verification set or the next prediction, which is why the pass limit went from four to five.",
        "",
        "## Cost",
        "",
        "| figure | before | after | after / before |",
        "|---|---|---|---|",
    ]
    total_entries = {label: sum(found.values()) for label, found in entries.items()}
    figures = (("transients", before["total"]["transients"], after["total"]["transients"]),
               ("model loads", before["total"]["loads"], after["total"]["loads"]),
               ("analysis (s)", before["total"]["analysis_s"], after["total"]["analysis_s"]),
               ("wall (s)", before["total"]["wall_s"], after["total"]["wall_s"]),
               ("written table entries", total_entries["before"], total_entries["after"]),
               ("transients per written entry", before["total"]["transients"] / total_entries["before"],
                after["total"]["transients"] / total_entries["after"]))
    for name, old, new in figures:
        text = (lambda v: f"{v:,.2f}") if isinstance(old, float) else (lambda v: f"{v:,}")
        lines.append(f"| {name} | {text(old)} | {text(new)} | {new / old:.2f} |")
    per_core = {label: log["total"]["analysis_s"] / log["total"]["workers"] for label, log in
                (("before", before), ("after", after))}
    lines += [
        "",
        f"Wall time was {before['total']['wall_s'] / per_core['before']:.2f} times the analysis per core before"
        f" and {after['total']['wall_s'] / per_core['after']:.2f} after, on {after['total']['workers']} workers.",
        "",
        "| cell | transients before | after | loads before | after | analysis before (s) | after (s) |"
        " wall before (s) | after (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in sorted(before["cells"]):
        old, new = before["cells"][cell], after["cells"].get(cell)
        if new is None:
            raise ReportError(f"{arguments.after_log}: no figures of {cell}")
        lines.append(f"| {cell} | {old['transients']:,} | {new['transients']:,} | {old['loads']} | {new['loads']} |"
                     f" {old['analysis_s']:.1f} | {new['analysis_s']:.1f} | {old['wall_s']:.1f} |"
                     f" {new['wall_s']:.1f} |")
    lines += ["", "## CI time", "",
              "| run | cores | CI (s) | characterisation wall (s) | wall over analysis per core |",
              "|---|---|---|---|---|"]
    for label, cores, seconds, total in ci:
        if total is None:
            lines.append(f"| {label} | {cores} | {seconds:,} | not in this report's logs | not in this report's logs |")
        else:
            ratio = total["wall_s"] / (total["analysis_s"] / total["workers"])
            lines.append(f"| {label} | {cores} | {seconds:,} | {total['wall_s']:,.1f} | {ratio:.2f} |")
    lines += [
        "",
        "## Accuracy",
        "",
        "signoff's arcs check, worst share of the specification's arc bound (5 % or 2 ps) over the delay"
        " and slew items, against the slowest side state that ngspice gives:",
        "",
        *signoff_rows(signoff),
        "",
        "Fixed off-grid points, 40 per flavour over its cells, arcs and variants and 40 per kit cell over its"
        " arcs, in the last interval of both axes too, run directly and looked up bilinearly in the written"
        " tables (`python -m arbti offgrid`). The same runs serve both table sets, so only the tables differ:",
        "",
        "| flavour or kit cell | worst share before | after | change | where, after |",
        "|---|---|---|---|---|",
        *share_rows(offgrid["before"], offgrid["after"]),
    ]
    past = [row for entry in offgrid["after"].values() for row in entry["past"]]
    lines += ["", "Off-grid points past the arc bound after: " + (
        "none." if not past else "; ".join(f"{row['cell']} {row['variant']} {row['pin']} {row['table']} at"
                                            f" {row['slew']} ns, {row['load']} pF, {row['error_ps']:+.2f} ps"
                                            for row in past) + ".")]
    return reporting.write(arguments.out, lines + [""])


if __name__ == "__main__":
    sys.exit(main())
