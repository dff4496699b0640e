"""Command line: python -m arbti <subcommand>."""

from __future__ import annotations

import argparse
import json
import secrets
import signal
import sys
import time
from pathlib import Path

from . import audit, cells, characterise, config, configs, derate, files, fit, kit, liberty, mapping, nbti, offgrid, paths, pending, spice, sta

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


def shown(path: Path) -> str:
    """A path as messages and reports give it: from the project root when it lies below it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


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


def outputs(names: list[str], corner_of: dict[str, dict], suffix: str) -> list[Path]:
    """The files that a characterisation of these cells removes first: their tables and netlists,
    and the Liberty of every library that holds them."""
    found = []
    for cell in names:
        name, _, own = family(cell)
        fresh = corner_of[cell]["name"]
        # A kit cell runs fresh from the kit's own netlist, which is never ours to remove
        for corner in (fresh, f"{fresh}_{suffix}") if own else (fresh,):
            found += [characterise.TABLES / corner / f"{cell}.json", library_path(name, corner)]
            if own:
                found.append(cells.netlist_path(corner, cell))
    return sorted(set(found))


def write_netlists(cell: str, corner: dict, profile: nbti.Profile, parameters: nbti.ParameterSet,
                   shifts: dict | None = None) -> tuple:
    """The fresh and aged netlists of an own cell at its fresh corner, and the shifts of the aged one."""
    fresh_name = corner["name"]
    aged_name = f"{fresh_name}_{profile.suffix}"
    remarks = "".join(f"; {remark}" for remark in config.corner_remarks(corner))
    fresh = cells.write_netlist(cell, fresh_name, None,
                                f"{cell} at {fresh_name}, fresh; written by arbti.cells{remarks}")
    if shifts is None:
        shifts = aged_shifts(cell, corner["process"], profile, parameters)
    aged = cells.write_netlist(cell, aged_name, shifts, f"{cell} at {aged_name}, aged by {profile.name} with"
                               f" {parameters.name}; written by arbti.cells{remarks}")
    return fresh, aged, shifts


class UsageError(ValueError):
    """A command-line option that names nothing, an empty name or one name twice."""


def names_of(text: str | None, option: str, what: str, default) -> list[str]:
    """A comma-separated list of an option; none given is the default list."""
    if text is None:
        return list(default)
    names = [name.strip() for name in text.split(",")]
    if names == [""]:
        raise UsageError(f"{option} names no {what}")
    if "" in names:
        raise UsageError(f"{option} has an empty name ('{text}')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise UsageError(f"{', '.join(repeated)} is given twice in {option}")
    return names


def new_run() -> str:
    """The name of a run: the UTC time it started and a random part, so that no two runs share one."""
    return time.strftime("%Y%m%dT%H%M%SZ", time.gmtime()) + "-" + secrets.token_hex(3)


def variants_of(cell: str, corner: dict, profile: nbti.Profile) -> list[tuple[str, dict]]:
    """The corners a cell is characterised at: fresh, and aged under the profile for an own cell."""
    found = [("fresh", corner)]
    if family(cell)[2]:
        found.append(("aged", config.corner(f"{corner['name']}_{profile.suffix}", corner["supply"], profile.suffix)))
    return found


def library_members(name: str, corner: str) -> list[str]:
    """The cells of a flavour or kit whose tables stand in one corner's folder."""
    found = []
    for path in sorted((characterise.TABLES / corner).glob("*.json")):
        try:
            owner = family(path.stem)[0]
        except (cells.CellError, kit.KitError, config.ConfigError) as error:
            raise characterise.CharacteriseError(f"{path}: not the tables of a cell we know ({error})") from None
        if owner == name:
            found.append(path.stem)
    return found


def netlist_of(cell: str, corner: str) -> Path:
    name, _, own = family(cell)
    return cells.netlist_path(corner, cell) if own else kit.netlist_path(name)


def checked_tables(cell: str, corner: dict, aged: bool, profile: str, parameter_set: str,
                   ngspice: str | None = None) -> dict:
    """A cell's tables at one corner read back: its cell, corner and shifts, and files no newer than them.

    profile and parameter_set name those that aged tables must have been made under, and ngspice,
    when given, the release that must have simulated them.
    """
    path = characterise.TABLES / corner["name"] / f"{cell}.json"
    netlist = netlist_of(cell, corner["name"])
    shifts = derate.netlist_shifts(netlist) if aged else None
    content = characterise.read_tables(path, cell, corner["name"], aged, shifts)
    expected = characterise.made_record(None, corner, netlist, profile if aged else None,
                                        parameter_set if aged else None, ngspice)
    characterise.check_made(path, content, expected)
    return content


# The characterise report of a corner: every cell characterised there, the run of each table,
# and the cells left out

REPORT_FIELDS = (("corner", str), ("profile", str), ("parameter_set", str), ("cells", list), ("misses", dict),
                 ("between", dict), ("tables", dict), ("libraries", list), ("runs", dict))


def read_report(path: Path, error: type[Exception]) -> dict:
    content = files.read_json(path, error, "characterise report")
    if not isinstance(content, dict):
        raise error(f"{path}: the characterise report holds {type(content).__name__}, not an object")
    if "tables" not in content:
        raise error(f"{path}: 'tables' is missing; the report comes from before tables named the run that"
                    " made them, so remove it and characterise every cell of the corner again")
    for key, kind in REPORT_FIELDS:
        files.field(content, key, kind, path, error)
    for key in ("cells", "libraries"):
        for i, value in enumerate(content[key]):
            if not isinstance(value, str):
                raise files.kind_error(value, str, path, error, f"{key}[{i}]")
    for key in ("misses", "tables"):
        for name, value in content[key].items():
            if not isinstance(value, str):
                raise files.kind_error(value, str, path, error, f"{key}.{name}")
    return content


def in_order(names) -> list[str]:
    """Cells in the order of the default list, others after them by name."""
    place = {cell: number for number, cell in enumerate(DEFAULT_CELLS)}
    return sorted(set(names), key=lambda cell: (place.get(cell, len(place)), cell))


def pruned_runs(report: dict) -> dict:
    named = set(report["tables"].values()) | ({report["run"]} if report.get("run") else set())
    return {run: figures for run, figures in report["runs"].items() if run in named}


def started_report(earlier: dict | None, run: str, keys: list[str], names: list[str], removed: set[str],
                   base: str, profile: nbti.Profile, parameters: nbti.ParameterSet) -> dict:
    """The report while a run goes on: its cells stand as left out, so that no derate is taken
    from a library that it has not finished."""
    report = json.loads(json.dumps(earlier)) if earlier else {
        "corner": base, "cells": [], "misses": {}, "between": {}, "tables": {}, "libraries": [], "runs": {}}
    report.update(profile=profile.name, parameter_set=parameters.name)
    report["cells"] = in_order([*report["cells"], *names])
    for key in keys:
        report["misses"][key] = f"run {run} did not finish"
        report["tables"].pop(key, None)
        report["between"].pop(key, None)
    report["libraries"] = [path for path in report["libraries"] if path not in removed]
    report["runs"] = pruned_runs(report)
    return report


def finished_report(started: dict, run: str, keys: list[str], misses: dict, summary: dict,
                    libraries: dict[Path, dict], figures: dict) -> dict:
    """The report once a run is through: its misses, and the run of every table in each library written."""
    report = json.loads(json.dumps(started))
    for key in keys:
        report["misses"].pop(key, None)
    report["misses"].update(misses)
    report["between"].update(summary)
    for path, members in libraries.items():
        for cell, content in members.items():
            report["tables"][f"{cell}/{content['corner']}"] = content["made"]["run"]
            report["cells"].append(cell)
    report["cells"] = in_order(report["cells"])
    report["libraries"] = sorted(set(report["libraries"]) | {shown(path) for path in libraries})
    report["run"] = run
    report["runs"][run] = figures
    report["runs"] = pruned_runs(report)

    # The last run's figures stand at the top as well, where the cells report reads them
    report.update({key: figures[key] for key in ("stats", "cores", "ngspice")})
    return report


def run_netlists(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    names = names_of(arguments.cells, "--cells", "cell", [])

    # Every cell and its corner, then the folders, then the shifts, before any netlist is written
    corners = {}
    for cell in names:
        _, supply, own = family(cell)
        if not own:
            raise cells.CellError(f"{cell} is a kit cell; its netlist is the kit's own")
        corners[cell] = config.corner_for(arguments.corner, supply)
    files.check_writable([cells.NETLISTS / name for corner in corners.values()
                          for name in (corner["name"], f"{corner['name']}_{profile.suffix}")]
                         + spice.run_folders())
    planned = [(cell, corner, aged_shifts(cell, corner["process"], profile, parameters))
               for cell, corner in corners.items()]
    for cell, corner, shifts in planned:
        fresh, aged, _ = write_netlists(cell, corner, profile, parameters, shifts)
        remarks = nbti.remarks(profile, cells.split_name(cell)[1]) + config.corner_remarks(corner)
        print(f"netlists {cell}: {shown(fresh)}, {shown(aged)}" + "".join(f"; {remark}" for remark in remarks))
    return 0


def remark_lines(command: str, profile: nbti.Profile, flavours, corners) -> list[str]:
    """Each model-extrapolation remark of a run once: the profile on each flavour, then each corner."""
    found = nbti.remarks(profile, *dict.fromkeys(flavours))
    for corner in corners:
        found += [remark for remark in config.corner_remarks(corner) if remark not in found]
    return [f"{command}: {remark}" for remark in found]


def write_calibration(path: Path, rows: list[dict]) -> None:
    """Predicted and simulated shares of every between point of a full-mode run, as CSV."""
    lines = [",".join(characterise.CALIBRATION_FIELDS)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.6g}" if isinstance(row[name], float) else str(row[name])
                              for name in characterise.CALIBRATION_FIELDS))
    files.replace_text(path, "\n".join(lines) + "\n")
    print(f"characterise: {len(rows)} between-point shares in {shown(path)}")


def run_characterise(arguments) -> int:
    # Inputs: every one is checked before an output is removed or a point simulated
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    limit = spice.process_limit(arguments.jobs)
    names = names_of(arguments.cells, "--cells", "cell", DEFAULT_CELLS)

    # The corner given names the process and temperature; each cell runs at its supply's corner
    base = arguments.corner
    families = {cell: family(cell) for cell in names}
    corner_of = {cell: config.corner_for(base, families[cell][1]) for cell in names}
    kits = sorted({corner["kit_liberty"] for corner in corner_of.values()})
    if len(kits) != 1:
        raise config.ConfigError(f"the corners of {base} take units from {len(kits)} kit Liberty files"
                                 f" ({', '.join(kits)}); one characterisation needs one")
    header = liberty.kit_header(liberty.kit_path(kits[0]))
    limits = characterise.thresholds(header)
    variants = {cell: variants_of(cell, corner_of[cell], profile) for cell in names}
    specs = {cell: kit.spec(cell, corner_of[cell]["kit_liberty"]) for cell in names if not families[cell][2]}
    axes = {cell: characterise.base_axes(specs[cell].drive if cell in specs else 1.0, cell) for cell in names}

    for line in remark_lines("characterise", profile, [families[cell][0] for cell in names if families[cell][2]],
                             corner_of.values()):
        print(line)

    # Libraries this run writes, and the tables of their other cells, which must still hold
    touched = {(families[cell][0], corner["name"]): (label, corner) for cell in names
               for label, corner in variants[cell]}
    ngspice = spice.ngspice_version()
    for (name, corner_name), (label, corner) in sorted(touched.items()):
        for other in library_members(name, corner_name):
            if other not in names:
                checked_tables(other, corner, label == "aged", profile.name, parameters.name, ngspice)
    report_path = REPORTS / f"characterise-{base}.json"
    if report_path.exists():
        read_report(report_path, characterise.CharacteriseError)
    removing = outputs(names, corner_of, profile.suffix)
    files.check_writable([REPORTS, *{path.parent for path in removing}, *spice.run_folders()])

    # Fresh tables that the run replaces, read first for the grid each own cell starts from
    fresh_tables = {cell: characterise.TABLES / corner_of[cell]["name"] / f"{cell}.json"
                    for cell in names if families[cell][2]}
    present = {cell: characterise.present_tables(path, cell, corner_of[cell]["name"])
               for cell, path in fresh_tables.items()}

    # Shifts last, as each one runs ngspice once for the PMOS threshold
    shifts = {cell: aged_shifts(cell, corner_of[cell]["process"], profile, parameters)
              for cell in names if families[cell][2]}

    # Earlier outputs go first, so that a run stopped halfway leaves none of them behind; the
    # report names this run's cells as left out until it is through. Runs side by side each
    # change the report as it stands, under its lock.
    run = new_run()
    keys = [f"{cell}/{corner['name']}" for cell in names for _, corner in variants[cell]]
    with files.locked(report_path):
        earlier = read_report(report_path, characterise.CharacteriseError) if report_path.exists() else None
        started = started_report(earlier, run, keys, names, {shown(path) for path in removing}, base, profile,
                                 parameters)
        files.replace_text(report_path, json.dumps(started, indent=1))
        removed = files.remove(removing)
    if removed:
        print(f"characterise {base}: run {run} removed {len(removed)} output(s) of earlier runs")

    # Netlists, fresh and aged
    jobs = []
    for cell in names:
        corner = corner_of[cell]
        fresh_name = corner["name"]
        if not families[cell][2]:
            variant = characterise.Variant("fresh", fresh_name, kit.netlist_path(families[cell][0]))
            variant.header = characterise.header_text(cell, specs[cell], corner, variant.netlist)
            slews, loads = axes[cell]
            jobs.append(characterise.CellJob(cell, specs[cell], families[cell][0], slews, loads, [variant]))
            continue
        kind, flavour_name = cells.split_name(cell)
        fresh, aged, _ = write_netlists(cell, corner, profile, parameters, shifts[cell])
        netlists = {"fresh": fresh, "aged": aged}
        found = [characterise.Variant(label, each["name"], netlists[label]) for label, each in variants[cell]]
        for variant in found:
            variant.header = characterise.header_text(cell, kind, corner, variant.netlist)
        expected = characterise.made_record(None, corner, fresh, ngspice=ngspice)
        slews, loads, note = characterise.starting_axes(fresh_tables[cell], cell, present[cell], expected)
        if note:
            print(f"characterise {base}: {note}")
        # A point of the present fresh tables runs again with the windows it was made with
        found[0].recorded = characterise.current_windows(fresh_tables[cell], present[cell], expected)
        jobs.append(characterise.CellJob(cell, kind, flavour_name, slews, loads, found))

    # Sweeps, checks and refinement
    calibration = []
    for job in jobs:
        job.mode = arguments.check

    def observe(job, corner, limits):
        calibration.extend(characterise.calibration_rows(job, corner, limits))

    stats = characterise.characterise(jobs, corner_of, limits, limit,
                                      observe=observe if arguments.check == "full" else None)
    if arguments.check == "full":
        write_calibration(REPORTS / f"between-{base}.csv", calibration)

    # Tables, Liberty and the report under the report's lock, each library from the tables that stand
    with files.locked(report_path):
        misses, summary = {}, {}
        written: dict[tuple, dict] = {}
        for job in jobs:
            corners = dict(variants[job.cell])
            for variant in job.variants:
                worst = characterise.worst_between(job, variant.label)
                miss = characterise.miss(job, variant.label)
                if miss:
                    misses[f"{job.cell}/{variant.corner}"] = miss
                    continue
                aged = variant.label == "aged"
                content = characterise.tables_of(job, variant, corner_of[job.cell], limits)
                content["shifts"] = shifts.get(job.cell) if aged else None
                content["between"] = {"passes": job.passes + 1, "converged": job.converged, "check": job.mode,
                                      "points": dict(job.counts), "reruns": job.reruns,
                                      "worst": worst[0] if worst else None,
                                      "worst_ratio": worst[1][0] if worst else None,
                                      "worst_error_ps": worst[1][1] if worst else None}
                content["made"] = characterise.made_record(run, corners[variant.label], variant.netlist,
                                                           profile.name if aged else None,
                                                           parameters.name if aged else None, ngspice)
                characterise.write_tables(characterise.TABLES / variant.corner / f"{job.cell}.json", content)
                written.setdefault((families[job.cell][0], variant.corner), {})[job.cell] = content
                summary[f"{job.cell}/{variant.corner}"] = content["between"]

        # Liberty per flavour and corner, from the tables of every cell it holds
        libraries = {}
        for (name, corner_name), (label, corner) in sorted(touched.items()):
            members = dict(written.get((name, corner_name), {}))
            for other in library_members(name, corner_name):
                if other not in members:
                    members[other] = checked_tables(other, corner, label == "aged", profile.name, parameters.name,
                                                    ngspice)
            if not members:
                continue
            path = library_path(name, corner_name)
            extra = ({"profile": profile.name, "parameter_set": parameters.name,
                      "remarks": nbti.remarks(profile, name)} if label == "aged" else {})
            liberty.write_library([members[cell] for cell in sorted(members)], header, path,
                                  library_name(name, corner_name), corner, **extra)
            libraries[path] = members

        # Run figures
        cores = stats["workers"]
        figures = {"cells": names, "stats": stats, "cores": cores, "ngspice": ngspice}
        latest = read_report(report_path, characterise.CharacteriseError) if report_path.exists() else None
        report = finished_report(started_report(latest, run, [], names, set(), base, profile, parameters), run, keys,
                                 misses, summary, libraries, figures)
        files.replace_text(report_path, json.dumps(report, indent=1))
    per_core = stats["analysis_s"] / cores if cores else 0.0
    print(f"characterise {base}: {stats['loads']} model loads, {stats['transients']} transients,"
          f" {stats['cached']} points from the cache, analysis {stats['analysis_s']:.1f} s,"
          f" wall {stats['wall_s']:.1f} s on {cores} workers"
          f" ({stats['wall_s'] / per_core:.2f} x the analysis time per core)" if per_core else
          f"characterise {base}: everything from the cache, wall {stats['wall_s']:.1f} s")
    for path, members in libraries.items():
        kept = sorted(cell for cell in members if cell not in names)
        also = f", keeping {len(kept)} cell(s) of earlier runs ({', '.join(kept)})" if kept else ""
        print(f"  wrote {shown(path)}{also}")
    print(f"characterise {base}: {stats.get('reruns', 0)} point(s) ran again with the present window")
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


def run_offgrid(arguments) -> int:
    """Fixed off-grid points of each flavour and kit cell, run directly, against lookup in the tables."""
    name = offgrid.check_name(arguments.name)
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    limit = spice.process_limit(arguments.jobs)
    names = names_of(arguments.cells, "--cells", "cell", DEFAULT_CELLS)
    tables_root = Path(arguments.tables) if arguments.tables else characterise.TABLES
    if not tables_root.is_dir():
        raise offgrid.OffgridError(f"{tables_root}: no such table folder")
    families = {cell: family(cell) for cell in names}
    corner_of = {cell: config.corner_for(arguments.corner, families[cell][1]) for cell in names}
    header = liberty.kit_header(liberty.kit_path(corner_of[names[0]]["kit_liberty"]))
    limits = characterise.thresholds(header)
    report_path = REPORTS / f"offgrid-{arguments.corner}-{name}.json"

    # Points: 40 per flavour over its cells, arcs and variants, 40 per kit cell over its arcs
    groups: dict[str, list[str]] = {}
    for cell in names:
        groups.setdefault(families[cell][0] if families[cell][2] else cell, []).append(cell)
    assigned: dict[tuple[str, str], list] = {}
    kinds, variants = {}, {}
    for group, members in groups.items():
        targets = []
        for cell in members:
            own = families[cell][2]
            kinds[cell] = cells.split_name(cell)[0] if own else kit.spec(cell, corner_of[cell]["kit_liberty"])
            variants[cell] = variants_of(cell, corner_of[cell], profile)
            targets += [offgrid.Target(cell, label, pin) for label, _ in variants[cell]
                        for pin in cells.spec_of(kinds[cell]).inputs]
        drive = 1 if families[members[0]][2] else cells.spec_of(kinds[members[0]]).drive
        for target, point in offgrid.assign(offgrid.sample(*characterise.base_axes(drive)), targets):
            assigned.setdefault((target.cell, target.variant), []).append((target.pin, point))

    # Tables first, each from the netlist that runs now, so that a missing or stale one fails
    # before any run; a folder kept from an earlier run is held to the same check, because its
    # lookup against another netlist's runs would measure the change of netlist, not the grid
    tables = {}
    for cell, label in assigned:
        corner = dict(variants[cell])[label]
        tables[(cell, label)] = offgrid.checked_tables(tables_root / corner["name"] / f"{cell}.json", cell, corner,
                                                       label == "aged", netlist_of(cell, corner["name"]),
                                                       profile.name, parameters.name)
    files.check_writable([report_path.parent])

    # Runs
    sweeps, meanings = [], {}
    for (cell, label), points in assigned.items():
        corner = dict(variants[cell])[label]
        netlist = netlist_of(cell, corner["name"])
        sweep, meaning = offgrid.plan(cell, kinds[cell], label, corner, netlist, points, limits)
        sweep.name = f"{sweep.name}/{label}"
        sweeps.append(sweep)
        meanings[(cell, label)] = (sweep.name, meaning)
    results = spice.simulate(sweeps, workers=limit)

    # Lookup against the runs
    report = {"corner": arguments.corner, "profile": profile.name, "parameter_set": parameters.name,
              "tables": shown(tables_root), "bound": {"percent": characterise.ARC_PERCENT,
                                                      "floor_ps": characterise.ARC_PS}, "groups": {}}
    failed, past = [], []
    for group, members in groups.items():
        rows = []
        for cell in members:
            for label, corner in variants[cell]:
                if (cell, label) not in assigned:
                    continue
                sweep_name, meaning = meanings[(cell, label)]
                result = results[sweep_name]
                if result.errors:
                    failed.append(next(iter(result.errors.values())))
                    continue
                values = {meaning[point]: found for point, found in result.values.items()}
                rows += [dict(row, variant=label) for row in
                         offgrid.judge(cell, kinds[cell], tables[(cell, label)], assigned[(cell, label)], values,
                                       corner, limits)]
        worst = offgrid.worst(rows)
        beyond = offgrid.past(rows)
        past += beyond
        report["groups"][group] = {"points": len({(row["cell"], row["variant"], row["slew"], row["load"])
                                                  for row in rows}), "worst": worst, "past": beyond}
        if worst:
            print(f"offgrid {group}: worst share {worst['share']:.3f} on {worst['cell']} {worst['variant']}"
                  f" {worst['pin']} {worst['table']} at {worst['slew']} ns, {worst['load']} pF"
                  f" ({worst['error_ps']:+.2f} ps on {worst['run_ns'] * 1e3:.2f} ps)")
    report["failed"] = failed
    files.replace_text(report_path, json.dumps(report, indent=1))
    print(f"offgrid: report in {shown(report_path)}")

    # Each lookup past the bound and each failed run, one line each
    for row in past:
        print(f"offgrid: past the bound: {offgrid.past_line(row)}", file=sys.stderr)
    if past:
        print(f"offgrid: {len(past)} lookup(s) past the arc bound ({characterise.ARC_PERCENT:g} % or"
              f" {characterise.ARC_PS:g} ps)", file=sys.stderr)
    for reason in failed:
        print(f"offgrid: FAILED, {reason}", file=sys.stderr)
    return 2 if failed else 1 if past else 0


def fit_rows(misses: dict[str, str], flavours: set[str], rows: dict[str, str]) -> tuple[list[str], list[str]]:
    """Misses of the fit that the pending list lacks, and its fit rows of these flavours that now pass."""
    unlisted = sorted(key for key in misses if not pending.covers(rows, key))
    stale = sorted(key for key in rows if key.startswith("fit:model:") and key not in misses
                   and key.split(":", 2)[2].split("/")[0] in flavours)
    return unlisted, stale


def run_fit(arguments) -> int:
    # Inputs: every one is checked before an output is removed or a point simulated
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    limit = spice.process_limit(arguments.jobs)
    names = names_of(arguments.flavours, "--flavours", "flavour", FLAVOURS)
    corners = {name: config.corner_for(arguments.corner, config.flavour(name)["supply"]) for name in names}
    summary_path = REPORTS / "fit.json"
    earlier = fit.read_summary(summary_path) if summary_path.exists() else None
    start = time.monotonic()
    for line in remark_lines("fit", profile, names, corners.values()):
        print(line)

    files.check_writable([REPORTS, *(fit.FIT / name for name in names), *spice.run_folders()])

    # Setup: the default profile's shift sets each flavour's shift range
    items = {}
    for name, corner in corners.items():
        largest = max(nbti.device_shift(name, corner["process"], profile, parameters, pin).volts
                      for pin in cells.KINDS["inv"].pmos.values())
        items[name] = fit.setup(name, corner["name"], largest)

    # Earlier outputs of these flavours go; fit.json keeps the other flavours' entries
    run_id = new_run()
    removed = files.remove([fit.FIT / name / f"{stage}.csv" for name in names for stage in ("pilot", "samples")]
                           + [REPORTS / f"fit-{name}-{edge}.png" for name in names for edge in fit.EDGES])
    if earlier is not None:
        fit.write_summary(summary_path, fit.without(earlier, names))
    if removed:
        print(f"fit: run {run_id} removed {len(removed)} output(s) of earlier runs")
    for item in items.values():
        fit.prepare(item, fit.FIT)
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
        summaries[name]["run"] = run_id
        fit.plot_errors(summaries[name], REPORTS)

    # Run figures and the summary, merged with the other flavours' entries
    run = {name: sum(stats[name] for stats in totals) for name in ("loads", "transients", "analysis_s",
                                                                   "cached", "points")}
    run.update(id=run_id, flavours=names, corner=arguments.corner, profile=profile.name,
               parameter_set=parameters.name, wall_s=time.monotonic() - start, workers=limit,
               ngspice=spice.ngspice_version(),
               reruns={name: sum(stats["reruns"].get(name, 0) for stats in totals) for name in names})
    summary = {"corner": arguments.corner, "profile": profile.name, "parameter_set": parameters.name,
               "flavours": summaries, "failures": failures, "run": run}
    fit.write_summary(summary_path, fit.merged(earlier, summary, names))
    print(f"fit: {run['loads']} model loads, {run['transients']} transients, {run['cached']} points from"
          f" the cache, {sum(run['reruns'].values())} run again with the present window, analysis"
          f" {run['analysis_s']:.1f} s, wall {run['wall_s']:.1f} s on {limit} process(es)")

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


KIT_LIBRARIES = tuple(dict.fromkeys(kit.split(cell)[0] for cell in KIT_CELLS))


def run_map(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    libraries = []
    for name in names_of(arguments.flavours, "--flavours", "flavour or kit", FLAVOURS + KIT_LIBRARIES):
        if name in KIT_LIBRARIES:
            libraries.append(library_path(name, config.corner_for(arguments.corner, KIT_SUPPLY)["name"]))
            continue
        corner = config.corner_for(arguments.corner, config.flavour(name)["supply"])
        for corner_name in (corner["name"], f"{corner['name']}_{profile.suffix}"):
            libraries.append(library_path(name, corner_name))
    missing = [shown(path) for path in libraries if not path.is_file()]
    if missing:
        raise mapping.MappingError(f"{', '.join(missing)} missing; characterise first or name other flavours")

    # The other libraries' entries of an earlier report stay
    report_path = REPORTS / f"map-{arguments.corner}.json"
    ours = {path.stem for path in libraries}
    kept, note = kept_entries(report_path, ("counts", "failures"), (), profile.name, mapping.MappingError, "map report")
    kept = {key: {name: value for name, value in files.field(kept, key, dict, report_path, mapping.MappingError).items()
                  if name not in ours} for key in kept}
    files.check_writable([REPORTS, mapping.RUNS])
    files.remove([report_path])
    counts, failures = mapping.map_all(libraries)
    report = {"design": str(mapping.DESIGN.relative_to(ROOT)), "profile": profile.name,
              "counts": dict(sorted({**kept.get("counts", {}), **counts}.items())),
              "failures": dict(sorted({**kept.get("failures", {}), **failures}.items()))}
    files.replace_text(report_path, json.dumps(report, indent=1))
    if note:
        print(f"map: {note}")
    for name, found in counts.items():
        cells_text = ", ".join(f"{count} {cell}" for cell, count in found.items())
        print(f"map {name}: {sum(found.values())} cells ({cells_text})")
    for name, reason in failures.items():
        print(f"map {name}: FAILED, {reason}", file=sys.stderr)
    return 1 if failures else 0


def run_audit(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    spice.process_limit(arguments.jobs)
    names = names_of(arguments.cells, "--cells", "cell", OWN_CELLS)
    for cell in names:
        cells.split_name(cell)
    fit_path = REPORTS / "fit.json"
    if not fit_path.is_file():
        raise audit.AuditError(f"{fit_path} is missing; the audit takes alpha, gamma and V_th0 from the fit")
    fitted = fit.read_summary(fit_path)["flavours"]
    report_path = REPORTS / f"audit-{arguments.corner}.json"
    flavours = [cells.split_name(cell)[1] for cell in names]
    corners = {cell: config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
               for cell, flavour in zip(names, flavours)}
    for line in remark_lines("audit", profile, flavours, corners.values()):
        print(line)

    # The run's profile, the two duty profiles and the static one, read by the audit itself
    names_of_profiles = {audit.NOMINAL: profile.name, **audit.DUTY_PROFILES, audit.STATIC: audit.STATIC_PROFILE}
    profiles = {label: audit.read_toml(audit.PROFILES / f"{name}.toml") for label, name in names_of_profiles.items()}
    duty_profiles = {label: nbti.load_profile(name) for label, name in names_of_profiles.items() if label != audit.NOMINAL}

    # The run's netlists and, when asked, the written tables, checked before anything is written
    headers = {}
    for cell, corner in corners.items():
        for netlist in (cells.netlist_path(corner["name"], cell),
                        cells.netlist_path(f"{corner['name']}_{profile.suffix}", cell)):
            if not netlist.is_file():
                raise audit.AuditError(f"{shown(netlist)} is missing; characterise {cell} or write its netlists first")
        if corner["kit_liberty"] not in headers:
            headers[corner["kit_liberty"]] = liberty.kit_header(liberty.kit_path(corner["kit_liberty"]))
    limits = characterise.thresholds(next(iter(headers.values())))
    tables = None
    if arguments.tables:
        tables = {}
        for cell, corner in corners.items():
            for label, each in variants_of(cell, corner, profile):
                tables[(cell, label)] = checked_tables(cell, each, label == "aged", profile.name, parameters.name)
    files.check_writable([REPORTS, *spice.run_folders(),
                          *(cells.NETLISTS / f"{corner['name']}_{each.suffix}" for corner in corners.values()
                            for each in duty_profiles.values())])
    files.remove([report_path])

    # Aged netlists: the run's as written, the others through the product's own path
    jobs = []
    for cell, corner in corners.items():
        kind, flavour = cells.split_name(cell)
        netlists = {audit.NOMINAL: cells.netlist_path(f"{corner['name']}_{profile.suffix}", cell)}
        for label, each in duty_profiles.items():
            netlists[label] = write_netlists(cell, corner, each, parameters)[1]
        job = audit.Job(cell, kind, flavour, corner, netlists, cells.netlist_path(corner["name"], cell))
        if tables is not None:
            job.windows = {"fresh": audit.table_windows(tables[(cell, "fresh")], kind, limits),
                           audit.NOMINAL: audit.table_windows(tables[(cell, "aged")], kind, limits)}
        jobs.append(job)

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


def derates_of(flavour: str, base: str, profile: nbti.Profile, figures: dict, figures_path: Path) -> tuple:
    """The derates of a flavour's cells from their tables, each table checked before it is used."""
    corner = config.corner_for(base, config.flavour(flavour)["supply"])
    aged_corner = config.corner(f"{corner['name']}_{profile.suffix}", corner["supply"], profile.suffix)
    names = [cell for cell in figures["cells"] if not kit.is_kit_cell(cell) and cells.split_name(cell)[1] == flavour]
    if not names:
        raise derate.DerateError(f"{figures_path} names no cell of flavour {flavour}")

    # A table of the flavour that the report does not account for would leave its cell underated
    for corner_name in (corner["name"], aged_corner["name"]):
        for cell in library_members(flavour, corner_name):
            if cell not in names:
                raise derate.DerateError(f"{characterise.TABLES / corner_name / f'{cell}.json'}: {figures_path}"
                                         f" does not name {cell}; characterise it again")

    # Every cell of the flavour that was characterised needs both tables, from the runs the report names
    found = []
    for cell in names:
        both = {}
        for label, each in (("fresh", corner), ("aged", aged_corner)):
            key = f"{cell}/{each['name']}"
            reason = figures["misses"].get(key)
            if reason:
                raise derate.DerateError(f"no derate for {cell}: it was left out of {each['name']} ({reason})")
            content = checked_tables(cell, each, label == "aged", profile.name, figures["parameter_set"])
            named = figures["tables"].get(key)
            if content["made"]["run"] != named:
                raise derate.DerateError(f"{characterise.TABLES / each['name'] / f'{cell}.json'}: made by run"
                                         f" {content['made']['run']}, while {figures_path} names"
                                         f" {f'run {named}' if named else 'no run'} for it;"
                                         f" characterise {cell} again")
            both[label] = content
        found += derate.derates(both["fresh"], both["aged"], profile.name, base)
    return corner, aged_corner, found


def kept_entries(path: Path, keys, ours, profile: str, error: type[Exception], what: str) -> tuple[dict, str]:
    """The entries of an earlier report that this run does not make, and a note when the report was
    made under another profile and so keeps none of them.

    `keys` is either a tuple of the report's own keys that hold entries, or the one key whose
    object holds them.
    """
    if not path.exists():
        return {}, ""
    content = files.read_json(path, error, what)
    if not isinstance(content, dict):
        raise error(f"{path}: the {what} holds {type(content).__name__}, not an object")
    made_under = files.field(content, "profile", str, path, error)
    holder = files.field(content, keys, dict, path, error) if isinstance(keys, str) else content
    names = list(holder) if isinstance(keys, str) else keys
    found = {name: holder[name] for name in names if name in holder and name not in ours}
    if found and made_under != profile:
        return {}, f"{shown(path)} was made under profile {made_under}, so its other entries go"
    return found, ""


def run_derate(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    flavours = names_of(arguments.flavours, "--flavours", "flavour", FLAVOURS)
    corners = {flavour: config.corner_for(arguments.corner, config.flavour(flavour)["supply"]) for flavour in flavours}
    figures_path = REPORTS / f"characterise-{arguments.corner}.json"
    if not figures_path.is_file():
        raise derate.DerateError(f"{figures_path} is missing; characterise {arguments.corner} first")
    figures = read_report(figures_path, derate.DerateError)
    report_path = REPORTS / f"derate-{arguments.corner}.json"
    ours = {library_name(flavour, corner["name"]) for flavour, corner in corners.items()}
    kept, note = kept_entries(report_path, "libraries", ours, profile.name, derate.DerateError, "derate report")
    for line in remark_lines("derate", profile, flavours, corners.values()):
        print(line)

    # Every flavour's derates first, then every SDC; a run that fails leaves none of them
    wanted = [derate.sdc_path(corner["name"], flavour, f"{corner['name']}_{profile.suffix}")
              for flavour, corner in corners.items()]
    files.check_writable([REPORTS, *(path.parent for path in wanted)])
    report = {"corner": arguments.corner, "profile": profile.name, "parameter_set": figures["parameter_set"],
              "libraries": dict(kept)}
    try:
        computed = [(flavour, *derates_of(flavour, arguments.corner, profile, figures, figures_path))
                    for flavour in flavours]
        for (flavour, corner, aged_corner, found), path in zip(computed, wanted):
            library = library_name(flavour, corner["name"])
            derate.write_sdc(path, library, aged_corner["name"], found)
            report["libraries"][library] = {"sdc": shown(path), "aged_corner": aged_corner["name"],
                                            "liberty": shown(library_path(flavour, corner["name"])),
                                            "derates": [derate.summary(each) for each in found]}
        report["libraries"] = dict(sorted(report["libraries"].items()))
        files.replace_text(report_path, json.dumps(report, indent=1))
    except BaseException:
        # The other libraries' entries stay in the report, without this run's
        removed = files.remove(wanted)
        if kept:
            files.replace_text(report_path, json.dumps(dict(report, libraries=kept), indent=1))
        else:
            removed += files.remove([report_path])
        if removed:
            print(f"derate: removed {', '.join(shown(path) for path in removed)}; either every SDC asked for"
                  " stands or none", file=sys.stderr)
        raise

    if note:
        print(f"derate: {note}")
    for (flavour, corner, _, found), path in zip(computed, wanted):
        print(f"derate {library_name(flavour, corner['name'])}: {len(found)} derates in {shown(path)}")
        for each in found:
            marked = " (below 1)" if each.value < 1 else ""
            print(f"  {each.cell} -{each.input_edge} {derate.value_text(each.value)}{marked}")
    return 0


def run_sdc(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    planned = []
    for flavour in names_of(arguments.flavours, "--flavours", "flavour", FLAVOURS):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        sdc = derate.sdc_path(corner["name"], flavour, f"{corner['name']}_{profile.suffix}")
        planned.append((library_path(flavour, corner["name"]), sdc, ROOT / "build" / "sta" / "read_sdc" / sdc.stem))
    missing = [shown(path) for liberty_file, sdc, _ in planned for path in (liberty_file, sdc) if not path.is_file()]
    if missing:
        raise sta.StaError(f"{', '.join(missing)} missing; characterise and derate first")
    files.check_writable([folder for _, _, folder in planned])
    for liberty_file, sdc, folder in planned:
        count = sta.read_sdc(liberty_file, sdc, folder)
        print(f"sdc {shown(sdc)}: OpenSTA read {count} derates with {liberty_file.name}, no warning")
    return 0


PATH_PARTS = ("inverters", "chain")


def run_paths(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parts = names_of(arguments.parts, "--parts", "part", PATH_PARTS)
    unknown = [part for part in parts if part not in PATH_PARTS]
    if unknown:
        raise UsageError(f"--parts names {', '.join(unknown)}; the parts are {', '.join(PATH_PARTS)}")
    flavours = names_of(arguments.flavours, "--flavours", "flavour", FLAVOURS)
    for flavour in flavours:
        config.flavour(flavour)
    spice.process_limit(arguments.jobs)
    report_path = REPORTS / f"paths-{arguments.corner}.json"
    kits, failures = {}, []

    def limits_of(corner: dict) -> dict:
        if corner["kit_liberty"] not in kits:
            kits[corner["kit_liberty"]] = characterise.thresholds(liberty.kit_header(liberty.kit_path(corner["kit_liberty"])))
        return kits[corner["kit_liberty"]]

    # Inputs of every part asked for, before the report or a run folder is touched
    if "inverters" in parts:
        requests = []
        for flavour in flavours:
            corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
            aged_name = f"{corner['name']}_{profile.suffix}"
            requests.append((flavour, corner, aged_name, library_path(flavour, corner["name"]),
                             derate.sdc_path(corner["name"], flavour, aged_name), limits_of(corner)))
        paths.check_inverter_inputs(requests)
    if "chain" in parts:
        chain = paths.read_chain(paths.CHAIN)
        chain_corner = paths.corner_of(chain, arguments.corner)
        ways = paths.chain_ways(chain, chain_corner["name"], f"{chain_corner['name']}_{profile.suffix}",
                                library_path, derate.sdc_path)
        metal = paths.read_metal(paths.techlef_path())
        paths.check_chain_inputs(chain, ways, chain_corner["name"])
    kept, note = kept_entries(report_path, PATH_PARTS, parts, profile.name, paths.PathError, "paths report")
    files.check_writable([REPORTS, paths.RUNS, *spice.run_folders()])

    # The parts of this run leave the report first, so that a run stopped halfway leaves none of them
    report = {"corner": arguments.corner, "profile": profile.name, "bound_percent": paths.PATH_PERCENT, **kept}
    if kept:
        files.replace_text(report_path, json.dumps(report, indent=1))
    else:
        files.remove([report_path])
    if note:
        print(f"paths: {note}")

    if "inverters" in parts:
        found = paths.check_inverters(requests, workers=arguments.jobs)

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
        report["inverters"] = rows
        misses = [each for each in found if not each.within]
        if misses:
            failures.append(f"{len(misses)} of {len(found)} single-inverter paths miss {paths.PATH_PERCENT:g} %")

    if "chain" in parts:
        spef = paths.write_spef(chain, metal, paths.WIRE_LENGTHS, paths.RUNS / "chain" / "wires.spef")
        lengths = ", ".join(f"{length:g}" for length in paths.WIRE_LENGTHS.values())
        print(f"paths chain: {shown(spef)} puts {metal.layer} wires of {lengths} um on"
              f" {', '.join(paths.WIRE_LENGTHS)}, {paths.WIRE_SEGMENTS} segments each")
        run = paths.check_chain(ways, chain_corner["name"], limits_of(chain_corner), spef, verilog=paths.CHAIN,
                                workers=arguments.jobs)

        # Each way, variant, slew and edge, the worst of each way and variant, the SDF and the guard
        for each in run.comparisons:
            print(f"paths chain {each.line()}{'' if each.gated else ' (reported)'}")
        for each in run.worst().values():
            print(f"paths chain worst, {paths.WAYS[each.way]}, {each.variant}: {each.error_percent:+.2f} %"
                  f" at input {each.input_edge}, {each.slew:g} ns")
        for each in run.readbacks:
            print(f"paths chain SDF {shown(Path(each['sdf']))}, input {each['input_edge']}: read back"
                  f" {each['sdf_ns']:.6f} ns, timed {each['timed_ns']:.6f} ns"
                  f" ({'equal' if each['agrees'] else 'DIFFERENT'} to {paths.STA_DIGITS} digits)")
        for key, lines in run.slow.items():
            for line in lines:
                print(f"paths chain slow input, {key} ns: {line}")
        print(f"paths chain: {run.transients} transients ({run.cached} points cached), {run.loads} model loads,"
              f" {run.sessions} OpenSTA sessions, {run.cpu_s:.1f} s of CPU, {run.wall_s:.1f} s")
        report["chain"] = run.entry(metal, shown)

        misses = paths.chain_misses(run.comparisons)
        for line in misses:
            print(f"paths chain MISS: {line}", file=sys.stderr)
        if misses:
            failures.append(f"{len(misses)} of {sum(each.gated for each in run.comparisons)} gated chain paths"
                            f" miss {paths.PATH_PERCENT:g} %")
        for line in run.readback_misses:
            print(f"paths chain SDF: {line}", file=sys.stderr)
        if run.readback_misses:
            failures.append(f"{len(run.readback_misses)} chain paths read back from their SDF differ from the"
                            " timed ones")

    order = ("corner", "profile", "bound_percent", *PATH_PARTS)
    files.replace_text(report_path, json.dumps({key: report[key] for key in order if key in report}, indent=1))
    for failure in failures:
        print(f"paths: {failure}", file=sys.stderr)
    return 1 if failures else 0


def run_shift(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    flavours = names_of(arguments.flavours, "--flavours", "flavour", FLAVOURS)
    corners = {flavour: config.corner_for(arguments.corner, config.flavour(flavour)["supply"]) for flavour in flavours}
    files.check_writable(spice.run_folders())
    for flavour, corner in corners.items():
        shift = nbti.device_shift(flavour, corner["process"], profile, parameters, None)
        print(f"{flavour}: {shift.comment()}" + "".join(f"; {remark}" for remark in config.corner_remarks(corner)))
    return 0


def run_configs(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    corners = arguments.corners.split()
    names = names_of(arguments.cells, "--cells", "cell", DEFAULT_CELLS)
    for name in corners:
        config.corner(name)
    for cell in names:
        family(cell)
    missing = [path for path in arguments.configurations if not Path(path).is_file()]
    if missing:
        raise configs.ConfigurationError(f"{', '.join(missing)} missing")
    problems = [line for path in arguments.configurations
                for line in configs.check(Path(path), corners, names, profile.suffix)]
    for line in problems:
        print(line, file=sys.stderr)
    if problems:
        print(f"configs: {len(problems)} name(s) that this run does not build; signoff would fail on them",
              file=sys.stderr)
        return 1
    print(f"configs: {len(arguments.configurations)} configuration(s) name only what a run of"
          f" {', '.join(corners)} builds")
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
            found.add_argument("--flavours", default=None, help="comma-separated flavours (default all four)")
        if "jobs" in options:
            found.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default"
                               " ARBTI_JOBS or the cores, never more than the cores)")
        found.set_defaults(run=run)
        return found

    step("characterise", "fresh and aged NLDM tables and Liberty", run_characterise, "set", "jobs") \
        .add_argument("--cells", default=None, help="comma-separated cell names (default the own and kit cells);"
                      " the other cells of each library keep their tables")
    commands.choices["characterise"].add_argument(
        "--check", choices=("predicted", "full"), default="predicted",
        help="between points: those the grid's second differences call for with a fixed verification set"
             " (default), or every one, which also writes each point's predicted and simulated share")
    step("fit", "alpha-power fit per flavour with its held-out proof", run_fit, "set", "flavours", "jobs")
    step("netlists", "write the fresh and aged netlists of own cells", run_netlists, "set") \
        .add_argument("--cells", required=True, help="comma-separated own cell names")
    audit_step = step("audit", "the ageing audit of the aged netlists and tables", run_audit, "set", "jobs")
    audit_step.add_argument("--cells", default=None, help="comma-separated own cell names (default all twelve)")
    audit_step.add_argument("--tables", action="store_true", help="also check the written tables at the audit's point")
    step("derate", "late cell derates per library cell and input edge, as SDC", run_derate, "flavours")
    step("sdc", "OpenSTA reads each fresh Liberty with its SDC of derates", run_sdc, "flavours")
    step("paths", "timed paths against ngspice: one inverter per flavour and the six-cell chain", run_paths,
         "flavours", "jobs").add_argument("--parts", default=None, help="comma-separated parts of the check:"
                                          " inverters, chain (default both)")
    step("map", "map the small design with every written Liberty (Yosys, abc)", run_map, "flavours")
    step("shift", "print the PMOS shift of each flavour", run_shift, "set", "flavours")
    offgrid_step = step("offgrid", "fixed off-grid points run directly against lookup in the written tables",
                        run_offgrid, "set", "jobs")
    offgrid_step.add_argument("--cells", default=None, help="comma-separated cell names (default the own and kit cells)")
    offgrid_step.add_argument("--tables", default=None, help="the table folder to look up (default build/tables)")
    offgrid_step.add_argument("--name", default="now", help="a word naming the tables in the report's file name")

    configs_step = commands.add_parser("configs", help="hold signoff configurations to what a run builds")
    configs_step.add_argument("--profile", default="ten-year-105C")
    configs_step.add_argument("--corners", required=True, help="the corners the run was given, separated by spaces")
    configs_step.add_argument("--cells", default=None, help="comma-separated cells of the run (default the own"
                              " and kit cells)")
    configs_step.add_argument("configurations", nargs="+", help="signoff configurations")
    configs_step.set_defaults(run=run_configs)

    step = commands.add_parser("pending", help="print signoff/pending; fail on an accuracy gate")
    step.set_defaults(run=run_pending)

    arguments = parser.parse_args(argv)

    # Ctrl-C and SIGTERM kill the run's ngspice sessions at once; a second signal while the run
    # winds down is ignored, so that no traceback comes from the wind-down
    received = []

    def stop(number, frame):
        if received:
            return
        received.append(number)
        spice.interrupt()
        raise KeyboardInterrupt

    handlers = {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return arguments.run(arguments)
    except (KeyboardInterrupt, spice.Interrupted):
        spice.reap_interrupted()
        print(f"arbti {arguments.command}: interrupted", file=sys.stderr)
        return 128 + (received[0] if received else signal.SIGINT)
    except (spice.SpiceError, config.ConfigError, nbti.NbtiError, liberty.LibertyError,
            characterise.CharacteriseError, cells.CellError, pending.PendingError, fit.FitError,
            mapping.MappingError, derate.DerateError, paths.PathError, sta.StaError, kit.KitError,
            audit.AuditError, offgrid.OffgridError, files.FolderError, configs.ConfigurationError,
            UsageError) as error:
        print(f"arbti {arguments.command}: {error}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        raise
    except OSError as error:
        # Each command checks its folders first, so this is a file that changed under the run
        print(f"arbti {arguments.command}: {error}", file=sys.stderr)
        return 2
    finally:
        for number, handler in handlers.items():
            signal.signal(number, signal.SIG_IGN if received else handler)
