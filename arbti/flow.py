"""The runs behind the command line and the bench: characterisation, the fit and the audit."""

from __future__ import annotations

import json
import secrets
import sys
import time
from pathlib import Path

from . import audit, cells, characterise, config, derate, files, fit, kit, kitmedians, liberty, nbti, pending, spice

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build" / "reports"
LIBRARIES = ROOT / "build" / "lib"

# The main job's cells, from data/cells.toml. They are read on first use, not at import, so that
# a garbled file fails the command that meets it in one line; a name a test sets stays as set.
CELL_NAMES = ("CELL_LISTS", "FLAVOURS", "OWN_CELLS", "KIT_CELLS", "KIT_SUPPLY", "DEFAULT_CELLS")


def read_cell_lists(path: Path | None = None) -> dict:
    """The names above, from data/cells.toml or another cell list."""
    lists = config.cell_lists() if path is None else config.cell_lists(path)
    where = config.shown(config.DATA / "cells.toml" if path is None else path)
    unknown = [kind for kind in lists["kinds"] if kind not in cells.KINDS]
    if unknown:
        raise config.ConfigError(f"{where}: [own] kinds names unknown kind(s) {', '.join(unknown)}; own kinds"
                                 f" are {', '.join(cells.KINDS)}")
    strange = [cell for cell in lists["cells"] if not kit.is_kit_cell(cell)]
    if strange:
        raise config.ConfigError(f"{where}: [kit] cells names {', '.join(strange)}, which is no kit cell name"
                                 " (<kit>__<cell>)")
    flavours = tuple(lists["flavours"])
    own = [cells.cell_name(kind, flavour) for flavour in flavours for kind in lists["kinds"]]
    return {"CELL_LISTS": lists, "FLAVOURS": flavours, "OWN_CELLS": own, "KIT_CELLS": list(lists["cells"]),
            "KIT_SUPPLY": lists["kit_supply"], "DEFAULT_CELLS": own + list(lists["cells"])}


def __getattr__(name: str):
    if name not in CELL_NAMES:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    for key, value in read_cell_lists().items():
        globals().setdefault(key, value)
    return globals()[name]


def listed(name: str):
    """One of the cell names above, as set or read on first use."""
    # A bare name inside this module does not reach __getattr__, so the module's own code reads here
    return globals()[name] if name in globals() else __getattr__(name)


def _warn(text: str) -> None:
    print(text, file=sys.stderr)


def family(cell: str) -> tuple[str, str, bool]:
    """The flavour or kit of a cell, its supply class, and whether it is an own cell."""
    if kit.is_kit_cell(cell):
        name, _ = kit.split(cell)
        kit.kit_root(name)
        return name, listed("KIT_SUPPLY"), False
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
    place = {cell: number for number, cell in enumerate(listed("DEFAULT_CELLS"))}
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



def remark_lines(command: str, profile: nbti.Profile, flavours, corners) -> list[str]:
    """Each model-extrapolation remark of a run once: the profile on each flavour, then each corner."""
    found = nbti.remarks(profile, *dict.fromkeys(flavours))
    for corner in corners:
        found += [remark for remark in config.corner_remarks(corner) if remark not in found]
    return [f"{command}: {remark}" for remark in found]


def write_calibration(path: Path, rows: list[dict], say=print) -> None:
    """Predicted and simulated shares of every between point of a full-mode run, as CSV."""
    lines = [",".join(characterise.CALIBRATION_FIELDS)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.6g}" if isinstance(row[name], float) else str(row[name])
                              for name in characterise.CALIBRATION_FIELDS))
    files.replace_text(path, "\n".join(lines) + "\n")
    say(f"characterise: {len(rows)} between-point shares in {shown(path)}")


def characterise_cells(base: str, names: list[str], profile_name: str, set_name: str, workers: int | None = None,
                       check: str = "predicted", say=print, warn=None) -> int:
    """Fresh and aged tables and Liberty of the named cells at a base corner; 1 when a cell is left
    out and not on the pending list."""
    warn = warn or _warn
    # Inputs: every one is checked before an output is removed or a point simulated
    profile = nbti.load_profile(profile_name)
    parameters = nbti.load_parameter_set(set_name)
    limit = spice.process_limit(workers)

    # The corner given names the process and temperature; each cell runs at its supply's corner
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
        say(line)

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
        say(f"characterise {base}: run {run} removed {len(removed)} output(s) of earlier runs")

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
            say(f"characterise {base}: {note}")
        # A point of the present fresh tables runs again with the windows it was made with
        found[0].recorded = characterise.current_windows(fresh_tables[cell], present[cell], expected)
        jobs.append(characterise.CellJob(cell, kind, flavour_name, slews, loads, found))

    # Sweeps, checks and refinement
    calibration = []
    for job in jobs:
        job.mode = check

    def observe(job, corner, limits):
        calibration.extend(characterise.calibration_rows(job, corner, limits))

    stats = characterise.characterise(jobs, corner_of, limits, limit,
                                      observe=observe if check == "full" else None)
    if check == "full":
        write_calibration(REPORTS / f"between-{base}.csv", calibration, say)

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
    say(f"characterise {base}: {stats['loads']} model loads, {stats['transients']} transients,"
        f" {stats['cached']} points from the cache, analysis {stats['analysis_s']:.1f} s,"
        f" wall {stats['wall_s']:.1f} s on {cores} workers"
        f" ({stats['wall_s'] / per_core:.2f} x the analysis time per core)" if per_core else
        f"characterise {base}: everything from the cache, wall {stats['wall_s']:.1f} s")
    for path, members in libraries.items():
        kept = sorted(cell for cell in members if cell not in names)
        also = f", keeping {len(kept)} cell(s) of earlier runs ({', '.join(kept)})" if kept else ""
        say(f"  wrote {shown(path)}{also}")
    say(f"characterise {base}: {stats.get('reruns', 0)} point(s) ran again with the present window")
    for rejected in stats["rejected"]:
        say(f"  simulated again: {rejected}")

    # Misses must stand on the pending list
    unlisted = unlisted_misses(misses, pending.read())
    for name, reason in sorted(misses.items()):
        state = "NOT LISTED" if miss_key(name) in unlisted else "listed"
        say(f"  left out {name} ({state}): {reason}")
    if unlisted:
        warn(f"characterise: {len(unlisted)} cell(s) left out and not on signoff/pending")
        return 1
    return 0


def kit_library(configuration: kitmedians.Configuration, stage: str, say=print, warn=None) -> int:
    """A kit configuration's libraries: whole before signoff measures them, without the cells past the
    bound once it has, and each written cell's median checked after signoff has judged what was written.

    stage is "whole", "leave-out" or "check". Every table, report and pending row is read before a
    library is written.
    """
    warn = warn or _warn
    owners = {family(cell)[0] for cell in configuration.cells}
    if len(owners) != 1 or any(family(cell)[2] for cell in configuration.cells):
        raise kitmedians.MedianError(f"{shown(configuration.path)} lists {', '.join(configuration.cells)}, not"
                                     " the cells of one kit")
    kit_name = owners.pop()
    rows = pending.read()
    left = kitmedians.left_out(configuration, rows)
    corners = {name: config.corner(name) for name in configuration.corners}

    # The check after the whole run: the written cells, none past the bound and none left out
    if stage == "check":
        failures = []
        for name in corners:
            written = [cell for cell in liberty_cells(library_path(kit_name, name)) if cell in configuration.cells]
            for each in kitmedians.medians(configuration, name, written):
                state = "MISSES" if each.misses else "within"
                say(f"kit-library {each.cell} at {name}: median {each.percent:.2f} % of {each.entries} entries"
                    f" ({state} {kitmedians.BOUND_PERCENT:g} %)")
                if each.misses:
                    failures.append(f"{each.cell} stands in {shown(library_path(kit_name, name))} with its own median"
                                    f" {each.percent:.2f} %, past {kitmedians.BOUND_PERCENT:g} %")
            failures += [f"{cell} stands in {shown(library_path(kit_name, name))} while signoff/pending leaves it out"
                         for cell in left[name] if cell in written]
        for line in failures:
            warn(f"kit-library: {line}")
        return 1 if failures else 0

    members = {name: library_members(kit_name, name) for name in corners}
    judged = {name: [cell for cell in found if cell in configuration.cells] for name, found in members.items()}
    for name, found in judged.items():
        if not found:
            raise kitmedians.MedianError(f"{shown(characterise.TABLES / name)} holds no cell of"
                                         f" {shown(configuration.path)}; characterise them at {name} first")

    # Every table first, then the medians of the measuring run
    header = {}
    tables = {}
    for name, corner in corners.items():
        header[name] = liberty.kit_header(liberty.kit_path(corner["kit_liberty"]))
        tables[name] = {cell: checked_tables(cell, corner, False, "", "") for cell in members[name]}
    measured = {}
    if stage == "leave-out":
        measured = {name: kitmedians.medians(configuration, name, judged[name]) for name in corners}
    problems = [line for found in measured.values() for line in kitmedians.listing(found, configuration, rows)]

    # Libraries, each without its misses once they are measured
    kept_of = {}
    for name in corners:
        misses = {each.cell for each in measured.get(name, []) if each.misses}
        kept_of[name] = [tables[name][cell] for cell in members[name] if cell not in misses]
        if not kept_of[name]:
            raise kitmedians.MedianError(f"every cell of {shown(configuration.path)} at {name} misses, so no library"
                                         f" is left to write; drop the corner's lib and list"
                                         f" {configuration.name}:liberty:{name}/present")
    files.check_writable([library_path(kit_name, name).parent for name in corners])
    for name, corner in corners.items():
        kept = kept_of[name]
        path = library_path(kit_name, name)
        liberty.write_library(kept, header[name], path, library_name(kit_name, name), corner)
        for each in measured.get(name, []):
            state = "left out" if each.misses else "written"
            say(f"kit-library {each.cell} at {name}: median {each.percent:.2f} % of {each.entries} entries, {state}")
        say(f"kit-library: wrote {shown(path)} with {len(kept)} of {len(members[name])} cell(s)")
    for line in problems:
        warn(f"kit-library: {line}")
    return 1 if problems else 0


def liberty_cells(path: Path) -> list[str]:
    if not path.is_file():
        raise kitmedians.MedianError(f"{shown(path)} is missing; characterise its cells first")
    return liberty.cell_names(path)


def fit_rows(misses: dict[str, str], corners: dict[str, str], rows: dict[str, str]) -> tuple[list[str], list[str]]:
    """Misses of the fit that the pending list lacks, and its fit rows that now pass.

    `corners` gives the corner of each flavour fitted. A row is stale when it names one of them at
    that corner, or names no corner at all; rows of other corners stay.
    """
    unlisted = sorted(key for key in misses if not pending.covers(rows, key))
    stale = []
    for key in rows:
        if not key.startswith("fit:model:") or key in misses:
            continue
        item = key.split(":", 2)[2].split("/")
        if item[0] in corners and (len(item) != 3 or item[1] == corners[item[0]]):
            stale.append(key)
    return unlisted, sorted(stale)


def fit_flavours(base: str, names: list[str], profile_name: str, set_name: str, workers: int | None = None,
                 say=print, warn=None) -> int:
    """The alpha-power fit of each named flavour with its held-out proof; 2 when a flavour failed,
    1 when a left-out edge and the pending list disagree."""
    warn = warn or _warn
    # Inputs: every one is checked before an output is removed or a point simulated
    profile = nbti.load_profile(profile_name)
    parameters = nbti.load_parameter_set(set_name)
    limit = spice.process_limit(workers)
    corners = {name: config.corner_for(base, config.flavour(name)["supply"]) for name in names}

    # The base corner's own summary, samples and histograms; a fit at another corner keeps its own
    summary_path = fit.summary_path(REPORTS, base)
    folder = fit.FIT / base
    earlier = fit.read_summary(summary_path) if summary_path.exists() else None
    if earlier is not None:
        fit.check_corners(earlier, summary_path, base, [name for name in earlier["flavours"] if name not in names])
    start = time.monotonic()
    for line in remark_lines("fit", profile, names, corners.values()):
        say(line)

    files.check_writable([REPORTS, *(folder / name for name in names), *spice.run_folders()])

    # Setup: the default profile's shift sets each flavour's shift range
    items = {}
    for name, corner in corners.items():
        largest = max(nbti.device_shift(name, corner["process"], profile, parameters, pin).volts
                      for pin in cells.KINDS["inv"].pmos.values())
        items[name] = fit.setup(name, corner["name"], largest)

    # Earlier outputs of these flavours at this corner go; the summary keeps the other flavours' entries
    run_id = new_run()
    removed = files.remove([folder / name / f"{stage}.csv" for name in names for stage in ("pilot", "samples")]
                           + [fit.histogram_path(REPORTS, base, name, edge) for name in names for edge in fit.EDGES])
    if earlier is not None:
        fit.write_summary(summary_path, fit.without(earlier, names))
    if removed:
        say(f"fit: run {run_id} removed {len(removed)} output(s) of earlier runs at {base}")
    for item in items.values():
        fit.prepare(item, folder)
    parts = max(1, limit // len(items))

    summaries, failures, totals = {}, {}, []
    with spice.Runner(limit) as runner:
        # Pilot grid and the domain it sets
        say(f"fit: pilot grid of {', '.join(names)} on {limit} process(es)")
        measured, stats = fit.measure(items, {name: fit.pilot_plan(item) for name, item in items.items()},
                                      runner, parts, "pilot")
        totals.append(stats)
        regions = {}
        for name, (rows, errors) in measured.items():
            path = fit.write_samples(folder / name / "pilot.csv", rows)
            if errors:
                failures[name] = f"{len(errors)} pilot point(s) failed; the first: {errors[0]}"
                continue
            try:
                regions[name] = fit.domain(fit.read_samples(path), items[name].vdd_range, items[name].load_range)
            except fit.FitError as error:
                failures[name] = f"pilot grid: {error}"

        # Samples, fit and proof
        ready = {name: items[name] for name in regions}
        say(f"fit: {fit.TRAIN_COUNT} training and {fit.HELDOUT_COUNT} held-out samples and the domain's"
            f" {fit.CORNER_COUNT} corners of {', '.join(ready) or 'no flavour'}")
        measured, stats = fit.measure(ready, {name: fit.sample_plan(item, regions[name])
                                              for name, item in ready.items()}, runner, parts, "samples")
        totals.append(stats)
    for name, (rows, errors) in measured.items():
        path = fit.write_samples(folder / name / "samples.csv", rows)
        if errors:
            failures[name] = f"{len(errors)} sample point(s) failed; the first: {errors[0]}"
            continue
        try:
            summaries[name] = fit.analyse(items[name], fit.read_samples(path), regions[name])
        except fit.FitError as error:
            failures[name] = str(error)
            continue
        summaries[name]["run"] = run_id
        fit.plot_errors(summaries[name], REPORTS, base)

    # Run figures and the summary, merged with the other flavours' entries
    run = {name: sum(stats[name] for stats in totals) for name in ("loads", "transients", "analysis_s",
                                                                   "cached", "points")}
    run.update(id=run_id, flavours=names, corner=base, profile=profile.name,
               parameter_set=parameters.name, wall_s=time.monotonic() - start, workers=limit,
               ngspice=spice.ngspice_version(),
               reruns={name: sum(stats["reruns"].get(name, 0) for stats in totals) for name in names})
    summary = {"corner": base, "profile": profile.name, "parameter_set": parameters.name,
               "flavours": summaries, "failures": failures, "run": run}
    fit.write_summary(summary_path, fit.merged(earlier, summary, names))
    say(f"fit: wrote {shown(summary_path)}")
    say(f"fit: {run['loads']} model loads, {run['transients']} transients, {run['cached']} points from"
        f" the cache, {sum(run['reruns'].values())} run again with the present window, analysis"
        f" {run['analysis_s']:.1f} s, wall {run['wall_s']:.1f} s on {limit} process(es)")

    # Published edges, misses and the pending list
    rows = pending.read()
    misses = {}
    for name, entry in summaries.items():
        for edge, result in entry["edges"].items():
            model, checked, at_corners = result["model"], result["proof"], result["corners"]
            state = "published" if result["published"] else "LEFT OUT"
            say(f"  {name} {edge}: alpha {model['alpha']:.4f}, V_th0 {model['vth0']:.4f} V, S"
                f" {model['sensitivity']:.4f} /V at {model['vdd_ref']:g} V, worst held-out error"
                f" {checked['worst_error']:+.4f} at"
                f" {checked['worst_point']} ({checked['misses']} of {checked['points']} past"
                f" {checked['bound']}), at the domain's corners {at_corners['worst_error']:+.4f} at"
                f" {at_corners['worst_point']} ({at_corners['misses']} of {at_corners['points']}), {state}")
            if not result["published"]:
                key = fit.miss_key(name, corners[name]["name"], edge)
                misses[key] = (f"worst held-out error {checked['worst_error']:+.4f}, at the domain's corners"
                               f" {at_corners['worst_error']:+.4f}")
    for name, reason in failures.items():
        warn(f"  {name}: FAILED, {reason}")
    unlisted, stale = fit_rows(misses, {name: corners[name]["name"] for name in summaries}, rows)
    for key in unlisted:
        warn(f"fit: {key} is left out of the published fit and not on signoff/pending ({misses[key]})")
    for key in stale:
        flavour = key.split(":", 2)[2].split("/")[0]
        warn(f"fit: {key} stands on signoff/pending but the fit of {flavour} at {corners[flavour]['name']}"
             " now passes")
    return 2 if failures else (1 if unlisted or stale else 0)



def audit_cells(base: str, names: list[str], profile_name: str, set_name: str, workers: int | None = None,
                with_tables: bool = False, say=print, warn=None) -> int:
    """The ageing audit of the named own cells' aged netlists and, with_tables, their written tables."""
    warn = warn or _warn
    profile = nbti.load_profile(profile_name)
    parameters = nbti.load_parameter_set(set_name)
    spice.process_limit(workers)
    for cell in names:
        cells.split_name(cell)
    report_path = REPORTS / f"audit-{base}.json"
    flavours = [cells.split_name(cell)[1] for cell in names]
    corners = {cell: config.corner_for(base, config.flavour(flavour)["supply"])
               for cell, flavour in zip(names, flavours)}

    # The fit of this corner only: its model moves with the corner
    fit_path = fit.summary_path(REPORTS, base)
    if not fit_path.is_file():
        others = [corner for corner in fit.summary_corners(REPORTS) if corner != base]
        also = f", and a fit of {', '.join(others)} does not stand in for it" if others else ""
        raise audit.AuditError(f"{fit_path} is missing; the audit at {base} takes the first-order sensitivity from"
                               f" the fit at {base}{also}")
    summary = fit.read_summary(fit_path)
    fit.check_corners(summary, fit_path, base, dict.fromkeys(flavours))
    fitted = summary["flavours"]
    unfitted = sorted({flavour for flavour in flavours
                       if not fitted.get(flavour, {}).get("edges", {}).get("rise", {}).get("published")})
    if unfitted:
        raise audit.AuditError(f"{fit_path} publishes no rising edge for {', '.join(unfitted)}; the audit needs"
                               " its first-order sensitivity")
    for line in remark_lines("audit", profile, flavours, corners.values()):
        say(line)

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
    if with_tables:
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

    report = audit.audit(jobs, fitted, profiles, limits, workers, tables)
    files.replace_text(report_path, json.dumps(report, indent=1))
    for row in report["arcs"]:
        say(f"audit {row['cell']} {row['pin']} to Y: rise {row['rise_minus_1']:+.4f} in {row['lower']:.4f} to"
            f" {row['upper']:.4f} (halved {row['half_minus_1']:+.4f}, doubled {row['double_minus_1']:+.4f}),"
            f" fall {row['fall']:.4f}")
    for problem in report["problems"]:
        warn(f"audit FAILED: {problem}")
    if report["problems"]:
        return 1
    tight = report["tightest_rise"]
    say(f"audit: {len(report['arcs'])} arcs and {len(report['sources'])} shift sources pass; the tightest rising"
        f" margin is {tight['rise_margin']:.3f} of the prediction on {tight['cell']} {tight['pin']} to Y")
    return 0
