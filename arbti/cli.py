"""Command line: python -m arbti <subcommand>."""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import audit, cells, characterise, config, derate, files, fit, kit, liberty, mapping, nbti, paths, pending, spice, sta

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build" / "reports"
LIBRARIES = ROOT / "build" / "lib"
FLAVOURS = ("01v8", "01v8_lvt", "01v8_hvt", "g5v0d10v5")
OWN_CELLS = [cells.cell_name(kind, flavour) for flavour in FLAVOURS for kind in cells.KINDS]

# Kit cells, fresh from the kit's netlist, held to the kit's own tables
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_4",
             "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__clkbuf_8"]
KIT_SUPPLY = "1v8"
DEFAULT_CELLS = OWN_CELLS + KIT_CELLS


def family(cell: str) -> tuple[str, str, bool]:
    """The flavour or kit of a cell, its supply class, and whether it is an own cell."""
    if kit.is_kit_cell(cell):
        name, _ = kit.split(cell)
        kit.kit_root(name)
        return name, KIT_SUPPLY, False
    _, flavour = cells.split_name(cell)
    return flavour, config.flavour(flavour)["supply"], True


def library_name(flavour: str, corner: str) -> str:
    return f"arbti_{flavour}__{corner}"


def library_path(flavour: str, corner: str) -> Path:
    return LIBRARIES / corner / f"{library_name(flavour, corner)}.lib"


def aged_shifts(cell: str, process: str, profile: nbti.Profile, parameters: nbti.ParameterSet) -> dict:
    kind, flavour = cells.split_name(cell)
    found = {}
    for device, pin in cells.KINDS[kind].pmos.items():
        shift = nbti.device_shift(flavour, process, profile, parameters, pin)
        found[device] = {"value": shift.volts, "comment": shift.comment(), "pin": pin,
                         "vth": shift.vth, "tox": shift.tox, "duty": shift.duty, "key": shift.key}
    return found


def miss_key(name: str) -> str:
    """The signoff key under which a cell left out of one corner's library is listed."""
    cell, corner = name.split("/")
    return f"arbti:liberty:{cell}/{corner}/present"


def unlisted_misses(misses: dict[str, str], rows: dict[str, str]) -> list[str]:
    return sorted(miss_key(name) for name in misses if not pending.covers(rows, miss_key(name)))


def outputs(names: list[str], base: str, corner_of: dict[str, dict], suffix: str) -> list[Path]:
    """Every file that a characterisation of these cells at their corners writes."""
    found = [REPORTS / f"characterise-{base}.json"]
    for cell in names:
        name, _, own = family(cell)
        fresh = corner_of[cell]["name"]
        # A kit cell runs fresh from the kit's own netlist, which is never ours to remove
        for corner in (fresh, f"{fresh}_{suffix}") if own else (fresh,):
            found += [characterise.TABLES / corner / f"{cell}.json", library_path(name, corner)]
            if own:
                found.append(cells.netlist_path(corner, cell))
    return sorted(set(found))


def write_netlists(cell: str, corner: dict, profile: nbti.Profile, parameters: nbti.ParameterSet) -> tuple:
    """The fresh and aged netlists of an own cell at its fresh corner, and the shifts of the aged one."""
    fresh_name = corner["name"]
    aged_name = f"{fresh_name}_{profile.suffix}"
    fresh = cells.write_netlist(cell, fresh_name, None, f"{cell} at {fresh_name}, fresh; written by arbti.cells")
    shifts = aged_shifts(cell, corner["process"], profile, parameters)
    aged = cells.write_netlist(cell, aged_name, shifts, f"{cell} at {aged_name}, aged by {profile.name} with"
                               f" {parameters.name}; written by arbti.cells")
    return fresh, aged, shifts


def run_netlists(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    for cell in arguments.cells.split(","):
        _, supply, own = family(cell)
        if not own:
            raise cells.CellError(f"{cell} is a kit cell; its netlist is the kit's own")
        fresh, aged, _ = write_netlists(cell, config.corner_for(arguments.corner, supply), profile, parameters)
        print(f"netlists {cell}: {fresh.relative_to(ROOT)}, {aged.relative_to(ROOT)}")
    return 0


def run_characterise(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    names = arguments.cells.split(",") if arguments.cells else DEFAULT_CELLS

    # The corner given names the process and temperature; each cell runs at its supply's corner
    base = arguments.corner
    families = {cell: family(cell) for cell in names}
    corner_of = {cell: config.corner_for(base, families[cell][1]) for cell in names}
    kits = sorted({corner["kit_liberty"] for corner in corner_of.values()})
    if len(kits) != 1:
        raise config.ConfigError(f"the corners of {base} take units from {len(kits)} kit Liberty files"
                                 f" ({', '.join(kits)}); one characterisation needs one")
    header = liberty.kit_header(liberty.kit_path(kits[0]))

    # Earlier outputs go first, so that a run stopped halfway leaves none of them behind
    removed = files.remove(outputs(names, base, corner_of, profile.suffix))
    if removed:
        print(f"characterise {base}: removed {len(removed)} output(s) of the previous run")

    # Netlists, fresh and aged
    jobs, shifts = [], {}
    for cell in names:
        corner = corner_of[cell]
        fresh_name = corner["name"]
        if not families[cell][2]:
            spec = kit.spec(cell, corner["kit_liberty"])
            variant = characterise.Variant("fresh", fresh_name, kit.netlist_path(families[cell][0]))
            variant.header = characterise.header_text(cell, spec, corner, variant.netlist)
            slews, loads = characterise.base_axes(spec.drive)
            jobs.append(characterise.CellJob(cell, spec, families[cell][0], slews, loads, [variant]))
            continue
        kind, flavour_name = cells.split_name(cell)
        aged_name = f"{fresh_name}_{profile.suffix}"
        fresh, aged, shifts[cell] = write_netlists(cell, corner, profile, parameters)
        variants = [characterise.Variant("fresh", fresh_name, fresh), characterise.Variant("aged", aged_name, aged)]
        for variant in variants:
            variant.header = characterise.header_text(cell, kind, corner, variant.netlist)
        slews, loads = characterise.base_axes()
        jobs.append(characterise.CellJob(cell, kind, flavour_name, slews, loads, variants))
    limits = characterise.thresholds(header)

    # Sweeps, checks and refinement
    stats = characterise.characterise(jobs, corner_of, limits, arguments.jobs)

    # Tables and the cells left out
    misses, summary = {}, {}
    by_library: dict[tuple, list] = {}
    for job in jobs:
        for variant in job.variants:
            worst = characterise.worst_between(job, variant.label)
            miss = characterise.miss(job, variant.label)
            if miss:
                misses[f"{job.cell}/{variant.corner}"] = miss
                continue
            content = characterise.tables_of(job, variant, corner_of[job.cell], limits)
            content["shifts"] = shifts.get(job.cell) if variant.label == "aged" else None
            content["between"] = {"passes": job.passes + 1, "converged": job.converged,
                                  "worst": worst[0] if worst else None,
                                  "worst_ratio": worst[1][0] if worst else None,
                                  "worst_error_ps": worst[1][1] if worst else None}
            characterise.write_tables(characterise.TABLES / variant.corner / f"{job.cell}.json", content)
            by_library.setdefault((job.flavour, variant.corner, variant.label), []).append(content)
            summary[f"{job.cell}/{variant.corner}"] = content["between"]

    # Liberty per flavour and corner
    written = []
    for (flavour, corner_name, label), contents in sorted(by_library.items()):
        supply = next(families[cell][1] for cell in names if families[cell][0] == flavour)
        corner = config.corner(corner_name, supply, profile.suffix)
        path = library_path(flavour, corner_name)
        extra = {"profile": profile.name, "parameter_set": parameters.name} if label == "aged" else {}
        liberty.write_library(contents, header, path, library_name(flavour, corner_name), corner, **extra)
        written.append(str(path.relative_to(ROOT)))

    # Run figures
    cores = stats["workers"]
    report = {"corner": base, "profile": profile.name, "parameter_set": parameters.name,
              "cells": names, "stats": stats, "cores": cores, "libraries": written,
              "misses": misses, "between": summary, "ngspice": spice.ngspice_version()}
    files.replace_text(REPORTS / f"characterise-{base}.json", json.dumps(report, indent=1))
    per_core = stats["analysis_s"] / cores if cores else 0.0
    print(f"characterise {base}: {stats['loads']} model loads, {stats['transients']} transients,"
          f" {stats['cached']} points from the cache, analysis {stats['analysis_s']:.1f} s,"
          f" wall {stats['wall_s']:.1f} s on {cores} workers"
          f" ({stats['wall_s'] / per_core:.2f} x the analysis time per core)" if per_core else
          f"characterise {base}: everything from the cache, wall {stats['wall_s']:.1f} s")
    for path in written:
        print(f"  wrote {path}")
    for rejected in stats["rejected"]:
        print(f"  simulated again: {rejected}")

    # Misses must stand on the pending list
    unlisted = unlisted_misses(misses, pending.read())
    for name, reason in sorted(misses.items()):
        state = "NOT LISTED" if miss_key(name) in unlisted else "listed"
        print(f"  left out {name} ({state}): {reason}")
    if unlisted:
        print(f"characterise: {len(unlisted)} cell(s) left out and not on signoff/pending", file=sys.stderr)
        return 1
    return 0


def fit_rows(misses: dict[str, str], flavours: set[str], rows: dict[str, str]) -> tuple[list[str], list[str]]:
    """Misses of the fit that the pending list lacks, and its fit rows of these flavours that now pass."""
    unlisted = sorted(key for key in misses if not pending.covers(rows, key))
    stale = sorted(key for key in rows if key.startswith("fit:model:") and key not in misses
                   and key.split(":", 2)[2].split("/")[0] in flavours)
    return unlisted, stale


def run_fit(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    names = arguments.flavours.split(",")
    start = time.monotonic()

    # Setup: the default profile's shift sets each flavour's shift range
    items = {}
    for name in names:
        corner = config.corner_for(arguments.corner, config.flavour(name)["supply"])
        largest = max(nbti.device_shift(name, corner["process"], profile, parameters, pin).volts
                      for pin in cells.KINDS["inv"].pmos.values())
        items[name] = fit.setup(name, corner["name"], largest)
        fit.prepare(items[name])
    removed = files.remove([fit.FIT / name / f"{stage}.csv" for name in names for stage in ("pilot", "samples")]
                           + [REPORTS / "fit.json"] + [REPORTS / f"fit-{name}-{edge}.png" for name in names
                                                      for edge in fit.EDGES])
    if removed:
        print(f"fit: removed {len(removed)} output(s) of the previous run")
    limit = spice.process_limit(arguments.jobs)
    parts = max(1, limit // len(items))

    summaries, failures, totals = {}, {}, []
    with spice.Runner(limit) as runner:
        # Pilot grid and the domain it sets
        print(f"fit: pilot grid of {', '.join(names)} on {limit} process(es)", flush=True)
        measured, stats = fit.measure(items, {name: fit.pilot_plan(item) for name, item in items.items()},
                                      runner, parts, "pilot")
        totals.append(stats)
        regions = {}
        for name, (rows, errors) in measured.items():
            path = fit.write_samples(fit.FIT / name / "pilot.csv", rows)
            if errors:
                failures[name] = f"{len(errors)} pilot point(s) failed; the first: {errors[0]}"
                continue
            try:
                regions[name] = fit.domain(fit.read_samples(path), items[name].vdd_range, items[name].load_range)
            except fit.FitError as error:
                failures[name] = f"pilot grid: {error}"

        # Samples, fit and proof
        ready = {name: items[name] for name in regions}
        print(f"fit: {fit.TRAIN_COUNT} training and {fit.HELDOUT_COUNT} held-out samples of"
              f" {', '.join(ready) or 'no flavour'}", flush=True)
        measured, stats = fit.measure(ready, {name: fit.sample_plan(item, regions[name])
                                              for name, item in ready.items()}, runner, parts, "samples")
        totals.append(stats)
    for name, (rows, errors) in measured.items():
        path = fit.write_samples(fit.FIT / name / "samples.csv", rows)
        if errors:
            failures[name] = f"{len(errors)} sample point(s) failed; the first: {errors[0]}"
            continue
        try:
            summaries[name] = fit.analyse(items[name], fit.read_samples(path), regions[name])
        except fit.FitError as error:
            failures[name] = str(error)
            continue
        fit.plot_errors(summaries[name], REPORTS)

    # Run figures and the summary
    run = {name: sum(stats[name] for stats in totals) for name in ("loads", "transients", "analysis_s",
                                                                   "cached", "points")}
    run.update(wall_s=time.monotonic() - start, workers=limit, ngspice=spice.ngspice_version())
    summary = {"corner": arguments.corner, "profile": profile.name, "parameter_set": parameters.name,
               "flavours": summaries, "failures": failures, "run": run}
    files.replace_text(REPORTS / "fit.json", json.dumps(summary, indent=1))
    print(f"fit: {run['loads']} model loads, {run['transients']} transients, {run['cached']} points from"
          f" the cache, analysis {run['analysis_s']:.1f} s, wall {run['wall_s']:.1f} s on {limit} process(es)")

    # Published edges, misses and the pending list
    rows = pending.read()
    misses = {}
    for name, entry in summaries.items():
        for edge, result in entry["edges"].items():
            model, checked = result["model"], result["proof"]
            state = "published" if result["published"] else "LEFT OUT"
            print(f"  {name} {edge}: alpha {model['alpha']:.4f}, V_th0 {model['vth0']:.4f} V, gamma"
                  f" {model['gamma']:.4f}, worst held-out error {checked['worst_error']:+.4f} at"
                  f" {checked['worst_point']} ({checked['misses']} of {checked['points']} past"
                  f" {checked['bound']}), {state}")
            if not result["published"]:
                misses[fit.miss_key(name, edge)] = f"worst held-out error {checked['worst_error']:+.4f}"
    for name, reason in failures.items():
        print(f"  {name}: FAILED, {reason}", file=sys.stderr)
    unlisted, stale = fit_rows(misses, set(summaries), rows)
    for key in unlisted:
        print(f"fit: {key} is left out of the published fit and not on signoff/pending ({misses[key]})",
              file=sys.stderr)
    for key in stale:
        print(f"fit: {key} stands on signoff/pending but its fit now passes", file=sys.stderr)
    return 2 if failures else (1 if unlisted or stale else 0)


def run_map(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    libraries = []
    for flavour in arguments.flavours.split(","):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        for name in (corner["name"], f"{corner['name']}_{profile.suffix}"):
            libraries.append(library_path(flavour, name))
    kits = sorted({kit.split(cell)[0] for cell in KIT_CELLS})
    for name in kits:
        libraries.append(library_path(name, config.corner_for(arguments.corner, KIT_SUPPLY)["name"]))
    files.remove([REPORTS / f"map-{arguments.corner}.json"])
    counts, failures = mapping.map_all(libraries)
    report = {"design": str(mapping.DESIGN.relative_to(ROOT)), "counts": counts, "failures": failures}
    files.replace_text(REPORTS / f"map-{arguments.corner}.json", json.dumps(report, indent=1))
    for name, found in counts.items():
        cells_text = ", ".join(f"{count} {cell}" for cell, count in found.items())
        print(f"map {name}: {sum(found.values())} cells ({cells_text})")
    for name, reason in failures.items():
        print(f"map {name}: FAILED, {reason}", file=sys.stderr)
    return 1 if failures else 0


def run_audit(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    names = arguments.cells.split(",") if arguments.cells else OWN_CELLS
    fit_path = REPORTS / "fit.json"
    if not fit_path.is_file():
        raise audit.AuditError(f"{fit_path} is missing; the audit takes alpha, gamma and V_th0 from the fit")
    fitted = json.loads(fit_path.read_text())["flavours"]
    report_path = REPORTS / f"audit-{arguments.corner}.json"
    files.remove([report_path])

    # The run's profile, the two duty profiles and the static one, read by the audit itself
    names_of = {audit.NOMINAL: profile.name, **audit.DUTY_PROFILES, audit.STATIC: audit.STATIC_PROFILE}
    profiles = {label: audit.read_toml(audit.PROFILES / f"{name}.toml") for label, name in names_of.items()}

    # Aged netlists: the run's as written, the others through the product's own path
    jobs, headers = [], {}
    for cell in names:
        kind, flavour = cells.split_name(cell)
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        netlists = {audit.NOMINAL: cells.netlist_path(f"{corner['name']}_{profile.suffix}", cell)}
        for label, name in names_of.items():
            if label != audit.NOMINAL:
                netlists[label] = write_netlists(cell, corner, nbti.load_profile(name), parameters)[1]
        jobs.append(audit.Job(cell, kind, flavour, corner, netlists, cells.netlist_path(corner["name"], cell)))
        if corner["kit_liberty"] not in headers:
            headers[corner["kit_liberty"]] = liberty.kit_header(liberty.kit_path(corner["kit_liberty"]))
    limits = characterise.thresholds(next(iter(headers.values())))

    # The written tables, when asked
    tables = None
    if arguments.tables:
        tables = {}
        for job in jobs:
            tables[(job.cell, "fresh")] = derate.read_tables(characterise.TABLES / job.corner["name"] / f"{job.cell}.json")
            tables[(job.cell, "aged")] = derate.read_tables(
                characterise.TABLES / f"{job.corner['name']}_{profile.suffix}" / f"{job.cell}.json")

    report = audit.audit(jobs, fitted, profiles, limits, arguments.jobs, tables)
    files.replace_text(report_path, json.dumps(report, indent=1))
    for row in report["arcs"]:
        print(f"audit {row['cell']} {row['pin']} to Y: rise {row['rise_minus_1']:+.4f} in {row['lower']:.4f} to"
              f" {row['upper']:.4f} (halved {row['half_minus_1']:+.4f}, doubled {row['double_minus_1']:+.4f}),"
              f" fall {row['fall']:.4f}")
    for problem in report["problems"]:
        print(f"audit FAILED: {problem}", file=sys.stderr)
    if report["problems"]:
        return 1
    tight = report["tightest_rise"]
    print(f"audit: {len(report['arcs'])} arcs and {len(report['sources'])} shift sources pass; the tightest rising"
          f" margin is {tight['rise_margin']:.3f} of the prediction on {tight['cell']} {tight['pin']} to Y")
    return 0


def run_derate(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    figures_path = REPORTS / f"characterise-{arguments.corner}.json"
    if not figures_path.is_file():
        raise derate.DerateError(f"{figures_path} is missing; characterise {arguments.corner} first")
    figures = json.loads(figures_path.read_text())
    report_path = REPORTS / f"derate-{arguments.corner}.json"
    report = {"corner": arguments.corner, "profile": profile.name, "parameter_set": figures["parameter_set"],
              "libraries": {}}

    for flavour in arguments.flavours.split(","):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        fresh_name, aged_name = corner["name"], f"{corner['name']}_{profile.suffix}"
        library = library_name(flavour, fresh_name)
        path = derate.sdc_path(fresh_name, flavour, aged_name)
        files.remove([path, report_path])

        # Every cell of the flavour that was characterised needs both tables
        names = [cell for cell in figures["cells"] if not kit.is_kit_cell(cell) and cells.split_name(cell)[1] == flavour]
        if not names:
            raise derate.DerateError(f"{figures_path} names no cell of flavour {flavour}")
        found = []
        for cell in names:
            for corner_name in (fresh_name, aged_name):
                reason = figures["misses"].get(f"{cell}/{corner_name}")
                if reason:
                    raise derate.DerateError(f"no derate for {cell}: it was left out of {corner_name} ({reason})")
            found += derate.derates(derate.read_tables(characterise.TABLES / fresh_name / f"{cell}.json"),
                                    derate.read_tables(characterise.TABLES / aged_name / f"{cell}.json"))
        derate.write_sdc(path, library, aged_name, found)
        report["libraries"][library] = {"sdc": str(path.relative_to(ROOT)), "aged_corner": aged_name,
                                        "liberty": str(library_path(flavour, fresh_name).relative_to(ROOT)),
                                        "derates": [derate.summary(each) for each in found]}
        print(f"derate {library}: {len(found)} derates in {path.relative_to(ROOT)}")
        for each in found:
            marked = " (below 1)" if each.value < 1 else ""
            print(f"  {each.cell} -{each.input_edge} {derate.value_text(each.value)}{marked}")
    files.replace_text(report_path, json.dumps(report, indent=1))
    return 0


def run_sdc(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    for flavour in arguments.flavours.split(","):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        aged_name = f"{corner['name']}_{profile.suffix}"
        liberty_file = library_path(flavour, corner["name"])
        sdc = derate.sdc_path(corner["name"], flavour, aged_name)
        count = sta.read_sdc(liberty_file, sdc, ROOT / "build" / "sta" / "read_sdc" / sdc.stem)
        print(f"sdc {sdc.relative_to(ROOT)}: OpenSTA read {count} derates with {liberty_file.name}, no warning")
    return 0


def run_paths(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    report_path = REPORTS / f"paths-{arguments.corner}.json"
    files.remove([report_path])
    requests, kits = [], {}
    for flavour in arguments.flavours.split(","):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        aged_name = f"{corner['name']}_{profile.suffix}"
        if corner["kit_liberty"] not in kits:
            kits[corner["kit_liberty"]] = characterise.thresholds(liberty.kit_header(liberty.kit_path(corner["kit_liberty"])))
        requests.append((flavour, corner, aged_name, library_path(flavour, corner["name"]),
                         derate.sdc_path(corner["name"], flavour, aged_name), kits[corner["kit_liberty"]]))
    found = paths.check_inverters(requests)

    # Each inverter, edge and point against the bound
    rows = []
    for each in found:
        state = "within" if each.within else "MISSES"
        print(f"paths {each.cell} {each.output_edge} output at {each.slew} ns, {each.load} pF: OpenSTA"
              f" {each.sta * 1e3:.2f} ps, ngspice {each.spice * 1e3:.2f} ps, {each.error_percent:+.2f} %"
              f" ({state} {paths.PATH_PERCENT:g} %)")
        rows.append({"cell": each.cell, "output_edge": each.output_edge, "slew": each.slew, "load": each.load,
                     "sta_ns": each.sta, "spice_ns": each.spice, "error_percent": each.error_percent,
                     "within": each.within})
    files.replace_text(report_path, json.dumps({"corner": arguments.corner, "bound_percent": paths.PATH_PERCENT,
                                                "inverters": rows}, indent=1))
    misses = [each for each in found if not each.within]
    if misses:
        print(f"paths: {len(misses)} of {len(found)} single-inverter paths miss {paths.PATH_PERCENT:g} %",
              file=sys.stderr)
        return 1
    return 0


def run_shift(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    for flavour in arguments.flavours.split(","):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        shift = nbti.device_shift(flavour, corner["process"], profile, parameters, None)
        print(f"{flavour}: {shift.comment()}")
    return 0


def run_pending(arguments) -> int:
    rows = pending.read()
    print(f"signoff/pending: {len(rows)} open row(s)")
    for key, reason in rows.items():
        print(f"  {key:34s} {reason}")
    gates = pending.accuracy_rows(rows)
    if gates:
        print(f"pending: accuracy gates may not stand on the list: {', '.join(gates)}", file=sys.stderr)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="arbti", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def step(name: str, summary: str, run, *options: str):
        """A subcommand with the usual options it names."""
        found = commands.add_parser(name, help=summary)
        found.add_argument("--corner", default="tt_025C_1v80")
        found.add_argument("--profile", default="ten-year-105C")
        if "set" in options:
            found.add_argument("--set", default="rd-predictive", help="NBTI parameter set")
        if "flavours" in options:
            found.add_argument("--flavours", default=",".join(FLAVOURS))
        if "jobs" in options:
            found.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default"
                               " ARBTI_JOBS or the cores, never more than the cores)")
        found.set_defaults(run=run)
        return found

    step("characterise", "fresh and aged NLDM tables and Liberty", run_characterise, "set", "jobs") \
        .add_argument("--cells", default="", help="comma-separated cell names")
    step("fit", "alpha-power fit per flavour with its held-out proof", run_fit, "set", "flavours", "jobs")
    step("netlists", "write the fresh and aged netlists of own cells", run_netlists, "set") \
        .add_argument("--cells", required=True, help="comma-separated own cell names")
    audit_step = step("audit", "the ageing audit of the aged netlists and tables", run_audit, "set", "jobs")
    audit_step.add_argument("--cells", default="", help="comma-separated own cell names (default all twelve)")
    audit_step.add_argument("--tables", action="store_true", help="also check the written tables at the audit's point")
    step("derate", "late cell derates per library cell and input edge, as SDC", run_derate, "flavours")
    step("sdc", "OpenSTA reads each fresh Liberty with its SDC of derates", run_sdc, "flavours")
    step("paths", "one inverter per flavour: fresh Liberty plus SDC against ngspice", run_paths, "flavours")
    step("map", "map the small design with every written Liberty (Yosys, abc)", run_map, "flavours")
    step("shift", "print the PMOS shift of each flavour", run_shift, "set", "flavours")

    step = commands.add_parser("pending", help="print signoff/pending; fail on an accuracy gate")
    step.set_defaults(run=run_pending)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (spice.SpiceError, config.ConfigError, nbti.NbtiError, liberty.LibertyError,
            characterise.CharacteriseError, cells.CellError, pending.PendingError, fit.FitError,
            mapping.MappingError, derate.DerateError, paths.PathError, sta.StaError, kit.KitError,
            audit.AuditError) as error:
        print(f"arbti {arguments.command}: {error}", file=sys.stderr)
        return 2
