"""Write reports/paths.md from the chain and fanout entries of the path report under build/reports/."""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import reporting

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arbti import paths  # noqa: E402


def ps(value_ns: float) -> str:
    return f"{value_ns * 1e3:.2f}"


def worst_table(found: dict) -> list[str]:
    """The worst fanout error of each family and way, in %."""
    texts = {entry["way"]: entry["text"] for entry in found["ways"]}
    ways = list(dict.fromkeys(row["way"] for row in found["comparisons"]))
    lines = ["", "| family | " + " | ".join(texts[way] for way in ways) + " |", "|---|" + "---|" * len(ways)]
    for family in dict.fromkeys(row["family"] for row in found["comparisons"]):
        cells = [found["worst_percent"].get(f"{family}/{way}") for way in ways]
        lines.append(f"| {family} | " + " | ".join("" if value is None else f"{value:+.2f}" for value in cells) + " |")
    return lines


def fanout_lines(found: dict, bound: float) -> list[str]:
    """The stages and chains with real gate fanout: the worst error of each family and way, and the chains."""
    rows = found["comparisons"]
    texts = {entry["way"]: entry["text"] for entry in found["ways"]}
    gated = {entry["way"]: entry["gated"] for entry in found["ways"]}
    ways = list(dict.fromkeys(row["way"] for row in rows))
    lines = [
        "",
        "## Stages and chains with real gate fanout",
        "",
        f"Each pin of each own cell and kit cell is driven by an ideal ramp of {found['stage_slew'] * 1e3:g} ps, and"
        f" its output drives the inputs of {found['stage_fanout']} inverters of its flavour (of"
        f" `{found['kit_load']}` for kit cells), each carrying {found['load_share']} times that inverter's"
        f" capacitance. The chain of each flavour runs {', '.join(found['chain'])} from a ramp of"
        f" {found['chain_slew'] * 1e3:g} ps, and its nodes " + ", ".join(found["chain_heavy"])
        + f" drive {max(found['chain_heavy'].values())} such inverters each, so that all of them fall on a rising"
        " input. Delay runs from 50 % of the ramp to 50 % of the loaded node. A pin of several side states"
        " compares the slowest state of each tool. The bound is"
        f" {bound:g} % on " + " and ".join(texts[way] for way in ways if gated[way])
        + ", and the others are reported.",
        *worst_table(found),
    ]
    lines += [
        "",
        "The chains:",
        "",
        "| family | way | input edge | OpenSTA (ps) | ngspice (ps) | error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["group"].startswith("chain "):
            marked = "" if row["within"] or not row["gated"] else " (misses)"
            lines.append(f"| {row['family']} | {row['way']} | {row['input_edge']} | {ps(row['sta_ns'])} |"
                         f" {ps(row['spice_ns'])} | {row['error_percent']:+.2f}{marked} |")
    misses = [row for row in rows if row["gated"] and not row["within"]]
    lines += ["", f"{len(misses)} of {sum(row['gated'] for row in rows)} gated comparisons miss the bound."]
    lines += [
        "",
        "The 20 % to 80 % times of the loaded nodes, the stages' outputs and every node of the chains, span"
        " the slews over which the written pin capacitances must hold:",
        "",
        "| family and netlists | fastest (ps) | node | slowest (ps) | node |",
        "|---|---|---|---|---|",
    ]
    for key, entry in found["node_slews"].items():
        lines.append(f"| {key} | {ps(entry['fastest_ns'])} | {entry['fastest']} | {ps(entry['slowest_ns'])} |"
                     f" {entry['slowest']} |")
    return lines


def other_corner_lines(corner: str) -> list[str]:
    """The worst fanout error of each family and way at another corner, from its own path report."""
    source = ROOT / "build" / "reports" / f"paths-{corner}.json"
    report = json.loads(source.read_text())
    if "fanout" not in report:
        raise SystemExit(f"{source} holds no fanout part; run python -m arbti paths --corner {corner} --parts fanout")
    found = report["fanout"]
    misses = [row for row in found["comparisons"] if row["gated"] and not row["within"]]
    lines = [
        "",
        f"At {corner} (`build/reports/paths-{corner}.json`, profile `{report['profile']}`), the worst error of each"
        f" family and way, in %. {len(misses)} of {sum(row['gated'] for row in found['comparisons'])} gated"
        " comparisons miss the bound.",
        *worst_table(found),
    ]
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--run", required=True, help="how the run was made, e.g. the command and workers")
    parser.add_argument("--out", default=str(ROOT / "reports" / "paths.md"))
    parser.add_argument("--fanout-corners", default="", help="comma-separated other corners whose fanout part"
                        " the report gives as the worst error of each family and way")
    arguments = parser.parse_args()

    source = ROOT / "build" / "reports" / f"paths-{arguments.corner}.json"
    report = json.loads(source.read_text())
    if "chain" not in report:
        raise SystemExit(f"{source} holds no chain; run python -m arbti paths with the chain part")
    chain = report["chain"]
    bound = report["bound_percent"]
    metal = paths.Metal(chain["metal"]["layer"], chain["metal"]["width_um"], chain["metal"]["rpersq_ohm"],
                        chain["metal"]["cpersqdist_pf_um2"], chain["metal"]["edgecap_pf_um"])
    cost = chain["cost"]
    slews = sorted({row["slew"] for row in chain["comparisons"]})

    lines = [
        "# Timed paths of the six-cell chain at tt",
        "",
        f"Generated by `scripts/report_paths.py` from `build/reports/paths-{arguments.corner}.json`. Run:"
        f" {arguments.run}, on commit {reporting.commit()}. Profile `{report['profile']}`.",
        "",
        f"The chain `{chain['top']}` of `{chain['verilog']}` runs " + ", ".join(f"`{cell}`" for cell in chain["cells"])
        + f" in series at {arguments.corner}, side inputs at their non-controlling levels and"
        f" {chain['load_pf'] * 1e3:g} fF on the output. OpenSTA times it from the input at "
        + " and ".join(f"{slew:g} ns" for slew in slews) + " input slew, and ngspice simulates the same"
        " chain transistor by transistor from the built netlists. The delay runs from 50 % of the input to"
        f" 50 % of the output. The bound is {bound:g} % on the first two ways, and the third is reported.",
        "",
        "## Wires",
        "",
        f"The wired variant puts a {metal.layer} wire {metal.width:g} µm wide on each net that a cell drives,"
        f" {chain['segments']} equal RC segments each, from `{Path(chain['techlef']).name}`:"
        f" {metal.rpersq:g} Ω per square, {metal.cpersqdist:g} pF/µm² and {metal.edgecap:g} pF/µm of edge.",
        "",
        "| net | length (µm) | R (Ω) | C (fF) |",
        "|---|---|---|---|",
    ]
    for net, length in chain["wires_um"].items():
        lines.append(f"| {net} | {length:g} | {metal.resistance(length):.2f} | {metal.capacitance(length) * 1e3:.3f} |")

    for way, entry in chain["ways"].items():
        rows = [row for row in chain["comparisons"] if row["way"] == way]
        lines += [
            "",
            f"## {entry['text'][0].upper()}{entry['text'][1:]}",
            "",
            f"OpenSTA reads {', '.join(f'`{Path(path).name}`' for path in entry['liberty'])}"
            + (f" with {', '.join(f'`{Path(path).name}`' for path in entry['sdc'])}" if entry["sdc"] else "")
            + f", ngspice the netlists of `{entry['netlists']}`."
            + ("" if entry["gated"] else " Reported, not gated."),
            "",
            "| variant | input edge | slew (ns) | OpenSTA (ps) | ngspice (ps) | error (%) |",
            "|---|---|---|---|---|---|",
        ]
        for row in rows:
            marked = "" if row["within"] else " (misses)"
            lines.append(f"| {row['variant']} | {row['input_edge']} | {row['slew']:g} | {ps(row['sta_ns'])} |"
                         f" {ps(row['spice_ns'])} | {row['error_percent']:+.2f}{marked} |")

    lines += [
        "",
        "## Worst error of each way",
        "",
        "| way | without wires (%) | with wires (%) |",
        "|---|---|---|",
    ]
    for way, entry in chain["ways"].items():
        lines.append(f"| {entry['text']} | {chain['worst_percent'][f'{way}/direct']:+.2f} |"
                     f" {chain['worst_percent'][f'{way}/wired']:+.2f} |")
    misses = [row for row in chain["comparisons"] if row["gated"] and not row["within"]]
    lines += [
        "",
        f"{len(misses)} of {sum(row['gated'] for row in chain['comparisons'])} gated paths miss the bound. The"
        " fresh way holds no ageing, so the part of an error that it shares with the other two lies in the"
        " tables or in OpenSTA's reduction of the wires, and the rest in the aged tables or the derate.",
    ]

    lines += [
        "",
        "## SDF read back",
        "",
        "OpenSTA writes an SDF of each aged chain, and a fresh session that takes every delay from it times"
        " the same path again.",
        "",
        "| variant | slew (ns) | input edge | timed (ns) | from the SDF (ns) | equal |",
        "|---|---|---|---|---|---|",
    ]
    for row in chain["sdf"]:
        lines.append(f"| {row['variant']} | {row['slew']:g} | {row['input_edge']} | {row['timed_ns']:.6f} |"
                     f" {row['sdf_ns']:.6f} | {'yes' if row['agrees'] else 'no'} |")

    lines += ["", "## Slow inputs", ""]
    if chain["slow_inputs"]:
        lines += [
            "The slow-input guard names the arcs of the derated chain whose input slew exceeds their fresh"
            " delay, where the derate does not hold.",
            "",
        ]
        for key, found in chain["slow_inputs"].items():
            lines += [f"- {key} ns: {line}" for line in found]
        findings = [line for found in chain["slow_inputs"].values() for line in found]
        if all(re.search(r"\) \S+ rise to \S+ fall,", line) for line in findings):
            lines += ["", "Each enters its cell on a rising input, so its output falls through the NMOS and its"
                      " derate lies near 1."]
    else:
        lines.append("The slow-input guard names no arc of the derated chain.")

    if "fanout" in report:
        lines += fanout_lines(report["fanout"], bound)
    for corner in filter(None, arguments.fanout_corners.split(",")):
        lines += other_corner_lines(corner)

    lines += [
        "",
        "## Cost",
        "",
        f"{cost['transients']} transients ({cost['cached']} points from the cache), {cost['model_loads']} model"
        f" loads and {cost['sta_sessions']} OpenSTA sessions took {cost['cpu_s']:.1f} s of CPU and"
        f" {cost['wall_s']:.1f} s of wall time.",
        "",
    ]
    return reporting.write(arguments.out, lines)


if __name__ == "__main__":
    raise SystemExit(main())
