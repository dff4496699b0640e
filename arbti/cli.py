"""Command line: python -m arbti <subcommand>."""

from __future__ import annotations

import argparse
import json
import signal
import sys
import time
from pathlib import Path

from . import (audit, bench, cells, characterise, config, configs, derate, fanout, files, fit, flow, kit, kitmedians,
               liberty, mapping, nbti, offgrid, paths, pending, spice, sta)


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


def run_netlists(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    names = names_of(arguments.cells, "--cells", "cell", [])

    # Every cell and its corner, then the folders, then the shifts, before any netlist is written
    corners = {}
    for cell in names:
        _, supply, own = flow.family(cell)
        if not own:
            raise cells.CellError(f"{cell} is a kit cell; its netlist is the kit's own")
        corners[cell] = config.corner_for(arguments.corner, supply)
    files.check_writable([cells.NETLISTS / name for corner in corners.values()
                          for name in (corner["name"], f"{corner['name']}_{profile.suffix}")]
                         + spice.run_folders())
    planned = [(cell, corner, flow.aged_shifts(cell, corner["process"], profile, parameters))
               for cell, corner in corners.items()]
    for cell, corner, shifts in planned:
        fresh, aged, _ = flow.write_netlists(cell, corner, profile, parameters, shifts)
        remarks = nbti.remarks(profile, cells.split_name(cell)[1]) + config.corner_remarks(corner)
        print(f"netlists {cell}: {flow.shown(fresh)}, {flow.shown(aged)}" + "".join(f"; {remark}" for remark in remarks))
    return 0


def run_characterise(arguments) -> int:
    names = names_of(arguments.cells, "--cells", "cell", flow.DEFAULT_CELLS)
    return flow.characterise_cells(arguments.corner, names, arguments.profile, arguments.set, arguments.jobs,
                                   arguments.check)


def run_fit(arguments) -> int:
    names = names_of(arguments.flavours, "--flavours", "flavour", flow.FLAVOURS)
    return flow.fit_flavours(arguments.corner, names, arguments.profile, arguments.set, arguments.jobs,
                             say=lambda text: print(text, flush=True))


def run_audit(arguments) -> int:
    names = names_of(arguments.cells, "--cells", "cell", flow.OWN_CELLS)
    return flow.audit_cells(arguments.corner, names, arguments.profile, arguments.set, arguments.jobs,
                            arguments.tables)


def run_offgrid(arguments) -> int:
    """Fixed off-grid points of each flavour and kit cell, run directly, against lookup in the tables."""
    name = offgrid.check_name(arguments.name)
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    limit = spice.process_limit(arguments.jobs)
    names = names_of(arguments.cells, "--cells", "cell", flow.DEFAULT_CELLS)
    tables_root = Path(arguments.tables) if arguments.tables else characterise.TABLES
    if not tables_root.is_dir():
        raise offgrid.OffgridError(f"{tables_root}: no such table folder")
    families = {cell: flow.family(cell) for cell in names}
    corner_of = {cell: config.corner_for(arguments.corner, families[cell][1]) for cell in names}
    header = liberty.kit_header(liberty.kit_path(corner_of[names[0]]["kit_liberty"]))
    limits = characterise.thresholds(header)
    report_path = flow.REPORTS / f"offgrid-{arguments.corner}-{name}.json"

    # Points: 40 per flavour over its cells, arcs and variants, 40 per kit cell over its arcs, and the fixed ones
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
            variants[cell] = flow.variants_of(cell, corner_of[cell], profile)
            targets += [offgrid.Target(cell, label, pin) for label, _ in variants[cell]
                        for pin in cells.spec_of(kinds[cell]).inputs]
        drive = 1 if families[members[0]][2] else cells.spec_of(kinds[members[0]]).drive
        for target, point in offgrid.assign(offgrid.sample(*characterise.base_axes(drive)), targets):
            assigned.setdefault((target.cell, target.variant), []).append((target.pin, point))
        for cell in members:
            for label, _ in variants[cell]:
                for pin, point in offgrid.fixed(cell, list(cells.spec_of(kinds[cell]).inputs)):
                    assigned.setdefault((cell, label), []).append((pin, point))

    # Tables first, each from the netlist that runs now, so that a missing or stale one fails
    # before any run; a folder kept from an earlier run is held to the same check, because its
    # lookup against another netlist's runs would measure the change of netlist, not the grid
    tables = {}
    for cell, label in assigned:
        corner = dict(variants[cell])[label]
        tables[(cell, label)] = offgrid.checked_tables(tables_root / corner["name"] / f"{cell}.json", cell, corner,
                                                       label == "aged", flow.netlist_of(cell, corner["name"]),
                                                       profile.name, parameters.name)
    files.check_writable([report_path.parent])

    # Runs
    sweeps, meanings = [], {}
    for (cell, label), points in assigned.items():
        corner = dict(variants[cell])[label]
        netlist = flow.netlist_of(cell, corner["name"])
        sweep, meaning = offgrid.plan(cell, kinds[cell], label, corner, netlist, points, limits)
        sweep.name = f"{sweep.name}/{label}"
        sweeps.append(sweep)
        meanings[(cell, label)] = (sweep.name, meaning)
    results = spice.simulate(sweeps, workers=limit)

    # Lookup against the runs
    report = {"corner": arguments.corner, "profile": profile.name, "parameter_set": parameters.name,
              "tables": flow.shown(tables_root), "bound": {"percent": characterise.ARC_PERCENT,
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
    print(f"offgrid: report in {flow.shown(report_path)}")

    # Each lookup past the bound and each failed run, one line each
    for row in past:
        print(f"offgrid: past the bound: {offgrid.past_line(row)}", file=sys.stderr)
    if past:
        print(f"offgrid: {len(past)} lookup(s) past the arc bound ({characterise.ARC_PERCENT:g} % or"
              f" {characterise.ARC_PS:g} ps)", file=sys.stderr)
    for reason in failed:
        print(f"offgrid: FAILED, {reason}", file=sys.stderr)
    return 2 if failed else 1 if past else 0


def kit_libraries() -> tuple[str, ...]:
    """The kits of the main job's kit cells, each of which writes one library."""
    return tuple(dict.fromkeys(kit.split(cell)[0] for cell in flow.KIT_CELLS))


def run_map(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    kits = kit_libraries()
    libraries = []
    for name in names_of(arguments.flavours, "--flavours", "flavour or kit", flow.FLAVOURS + kits):
        if name in kits:
            libraries.append(flow.library_path(name, config.corner_for(arguments.corner, flow.KIT_SUPPLY)["name"]))
            continue
        corner = config.corner_for(arguments.corner, config.flavour(name)["supply"])
        for corner_name in (corner["name"], f"{corner['name']}_{profile.suffix}"):
            libraries.append(flow.library_path(name, corner_name))
    missing = [flow.shown(path) for path in libraries if not path.is_file()]
    if missing:
        raise mapping.MappingError(f"{', '.join(missing)} missing; characterise first or name other flavours")
    for path in libraries:
        mapping.check_library(path)

    # The other libraries' entries of an earlier report stay
    report_path = flow.REPORTS / f"map-{arguments.corner}.json"
    ours = {path.stem for path in libraries}
    kept, note = kept_entries(report_path, ("counts", "failures"), (), profile.name, mapping.MappingError, "map report")
    kept = {key: {name: value for name, value in files.field(kept, key, dict, report_path, mapping.MappingError).items()
                  if name not in ours} for key in kept}
    files.check_writable([flow.REPORTS, mapping.RUNS])
    files.remove([report_path])
    counts, failures = mapping.map_all(libraries)
    report = {"design": str(mapping.DESIGN.relative_to(flow.ROOT)), "profile": profile.name,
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


def derates_of(flavour: str, base: str, profile: nbti.Profile, figures: dict, figures_path: Path) -> tuple:
    """The derates of a flavour's cells from their tables, each table checked before it is used."""
    corner = config.corner_for(base, config.flavour(flavour)["supply"])
    aged_corner = config.corner(f"{corner['name']}_{profile.suffix}", corner["supply"], profile.suffix)
    names = [cell for cell in figures["cells"] if not kit.is_kit_cell(cell) and cells.split_name(cell)[1] == flavour]
    if not names:
        raise derate.DerateError(f"{figures_path} names no cell of flavour {flavour}")

    # A table of the flavour that the report does not account for would leave its cell underated
    for corner_name in (corner["name"], aged_corner["name"]):
        for cell in flow.library_members(flavour, corner_name):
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
            content = flow.checked_tables(cell, each, label == "aged", profile.name, figures["parameter_set"])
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
        return {}, f"{flow.shown(path)} was made under profile {made_under}, so its other entries go"
    return found, ""


def run_derate(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    flavours = names_of(arguments.flavours, "--flavours", "flavour", flow.FLAVOURS)
    corners = {flavour: config.corner_for(arguments.corner, config.flavour(flavour)["supply"]) for flavour in flavours}
    figures_path = flow.REPORTS / f"characterise-{arguments.corner}.json"
    if not figures_path.is_file():
        raise derate.DerateError(f"{figures_path} is missing; characterise {arguments.corner} first")
    figures = flow.read_report(figures_path, derate.DerateError)
    report_path = flow.REPORTS / f"derate-{arguments.corner}.json"
    ours = {flow.library_name(flavour, corner["name"]) for flavour, corner in corners.items()}
    kept, note = kept_entries(report_path, "libraries", ours, profile.name, derate.DerateError, "derate report")
    earlier = files.read_json(report_path, derate.DerateError, "derate report") if report_path.exists() else None
    for line in flow.remark_lines("derate", profile, flavours, corners.values()):
        print(line)
    wanted = [derate.sdc_path(corner["name"], flavour, f"{corner['name']}_{profile.suffix}")
              for flavour, corner in corners.items()]
    files.check_writable([flow.REPORTS, *(path.parent for path in wanted)])

    # Every table, netlist and derate of every flavour, and the text of each SDC and the report,
    # before any file is written or removed
    computed = [(flavour, *derates_of(flavour, arguments.corner, profile, figures, figures_path))
                for flavour in flavours]
    report = {"corner": arguments.corner, "profile": profile.name, "parameter_set": figures["parameter_set"],
              "libraries": dict(kept)}
    texts = []
    for (flavour, corner, aged_corner, found), path in zip(computed, wanted):
        library = flow.library_name(flavour, corner["name"])
        texts.append(derate.sdc_text(library, aged_corner["name"], found))
        report["libraries"][library] = {"sdc": flow.shown(path), "aged_corner": aged_corner["name"],
                                        "liberty": flow.shown(flow.library_path(flavour, corner["name"])),
                                        "derates": [derate.summary(each) for each in found]}
    report["libraries"] = dict(sorted(report["libraries"].items()))

    # Every SDC asked for, then the report. A write that fails leaves none of this run's SDCs
    try:
        for path, text in zip(wanted, texts):
            files.replace_text(path, text)
        files.replace_text(report_path, json.dumps(report, indent=1))
    except BaseException:
        removed = files.remove(wanted)
        removed += undo_derate_report(report_path, earlier, ours, profile.name)
        if removed:
            print(f"derate: removed {', '.join(flow.shown(path) for path in removed)}; either every SDC asked for"
                  " stands or none", file=sys.stderr)
        raise

    if note:
        print(f"derate: {note}")
    for (flavour, corner, _, found), path in zip(computed, wanted):
        print(f"derate {flow.library_name(flavour, corner['name'])}: {len(found)} derates in {flow.shown(path)}")
        for each in found:
            marked = " (below 1)" if each.value < 1 else ""
            print(f"  {each.cell} -{each.input_edge} {derate.value_text(each.value)}{marked}")
    return 0


def undo_derate_report(path: Path, earlier: dict | None, ours: set[str], profile: str) -> list[Path]:
    """After this run's SDCs are removed, the earlier derate report without its entries of them.

    A report of another profile names other SDCs, and one that names none of ours names none that
    went, so both stay as they were. The report is removed when no entry is left, and its path is
    then returned.
    """
    if earlier is None or earlier["profile"] != profile or not ours & set(earlier["libraries"]):
        return []
    left = {name: entry for name, entry in earlier["libraries"].items() if name not in ours}
    if not left:
        return files.remove([path])
    files.replace_text(path, json.dumps(dict(earlier, libraries=left), indent=1))
    return []


def run_sdc(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    planned = []
    for flavour in names_of(arguments.flavours, "--flavours", "flavour", flow.FLAVOURS):
        corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
        sdc = derate.sdc_path(corner["name"], flavour, f"{corner['name']}_{profile.suffix}")
        planned.append((flow.library_path(flavour, corner["name"]), sdc,
                        flow.ROOT / "build" / "sta" / "read_sdc" / sdc.stem))
    missing = [flow.shown(path) for liberty_file, sdc, _ in planned for path in (liberty_file, sdc) if not path.is_file()]
    if missing:
        raise sta.StaError(f"{', '.join(missing)} missing; characterise and derate first")
    files.check_writable([folder for _, _, folder in planned])
    for liberty_file, sdc, folder in planned:
        count = sta.read_sdc(liberty_file, sdc, folder)
        print(f"sdc {flow.shown(sdc)}: OpenSTA read {count} derates with {liberty_file.name}, no warning")
    return 0


PATH_PARTS = ("inverters", "chain", "fanout")


def fanout_inputs(corner_name: str, flavours: list[str], kits: list[str], profile, limits_of) -> tuple:
    """The fanout set-ups of each flavour and kit, their ways, corners and thresholds.

    The loads' capacitors come from the fresh tables, so that fresh and aged runs load alike.
    """
    ways, setups, corners, limits = [], {}, {}, {}
    for flavour in flavours:
        corner = config.corner_for(corner_name, config.flavour(flavour)["supply"])
        aged = f"{corner['name']}_{profile.suffix}"
        tables = {cell: derate.read_tables(characterise.TABLES / corner["name"] / f"{cell}.json")
                  for cell in (cells.cell_name(kind, flavour) for kind in cells.KINDS)}
        setups[flavour] = fanout.own_stages(flavour, tables) + [fanout.chain(flavour, tables)]
        ways += fanout.own_ways(flavour, corner["name"], aged, flow.library_path, derate.sdc_path)
        corners[corner["name"]], corners[aged] = corner, dict(corner, name=aged, aged=True)
        limits[corner["name"]] = limits[aged] = limits_of(corner)
    for name in kits:
        corner = config.corner_for(corner_name, flow.KIT_SUPPLY)
        members = [cell for cell in flow.KIT_CELLS if kit.split(cell)[0] == name]
        library = flow.library_path(name, corner["name"])
        if not library.is_file():
            raise fanout.FanoutError(f"{library} is missing")

        # A cell that kit-library leave-out kept out stands on the pending list, not here
        written = set(liberty.cell_names(library))
        members = [cell for cell in members if cell in written]
        if fanout.KIT_LOAD not in written:
            raise fanout.FanoutError(f"{library} lacks {fanout.KIT_LOAD}, which loads the kit's stages")
        tables = {cell: derate.read_tables(characterise.TABLES / corner["name"] / f"{cell}.json") for cell in members}
        setups[name] = fanout.kit_stages(members, tables, corner["kit_liberty"])
        ways.append(fanout.Way("fresh", name, (library,), (), corner["name"], True))
        corners[corner["name"]] = corner
        limits[corner["name"]] = limits_of(corner)
    return ways, setups, corners, limits


def gated_misses(part: str, misses: list[str], comparisons) -> list[str]:
    """Print each miss of a part of the paths run; its failure line, or none when nothing missed."""
    for line in misses:
        print(f"paths {part} MISS: {line}", file=sys.stderr)
    if not misses:
        return []
    return [f"{len(misses)} of {sum(each.gated for each in comparisons)} gated {part} paths miss"
            f" {paths.PATH_PERCENT:g} %"]


def run_paths(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parts = names_of(arguments.parts, "--parts", "part", PATH_PARTS)
    unknown = [part for part in parts if part not in PATH_PARTS]
    if unknown:
        raise UsageError(f"--parts names {', '.join(unknown)}; the parts are {', '.join(PATH_PARTS)}")
    kit_names = kit_libraries()
    asked = names_of(arguments.flavours, "--flavours", "flavour or kit", flow.FLAVOURS + kit_names)
    flavours = [name for name in asked if name not in kit_names]
    for flavour in flavours:
        config.flavour(flavour)
    spice.process_limit(arguments.jobs)
    report_path = flow.REPORTS / f"paths-{arguments.corner}.json"
    kits, failures = {}, []

    def limits_of(corner: dict) -> dict:
        if corner["kit_liberty"] not in kits:
            kits[corner["kit_liberty"]] = characterise.thresholds(liberty.kit_header(liberty.kit_path(corner["kit_liberty"])))
        return kits[corner["kit_liberty"]]

    # Inputs of every part asked for, before the report or a run folder is touched
    requests, ways = [], []
    if "inverters" in parts:
        for flavour in flavours:
            corner = config.corner_for(arguments.corner, config.flavour(flavour)["supply"])
            aged_name = f"{corner['name']}_{profile.suffix}"
            requests.append((flavour, corner, aged_name, flow.library_path(flavour, corner["name"]),
                             derate.sdc_path(corner["name"], flavour, aged_name), limits_of(corner)))
        paths.check_inverter_inputs(requests)
    if "chain" in parts:
        chain = paths.read_chain(paths.CHAIN)
        chain_corner = paths.corner_of(chain, arguments.corner)
        ways = paths.chain_ways(chain, chain_corner["name"], f"{chain_corner['name']}_{profile.suffix}",
                                flow.library_path, derate.sdc_path)
        metal = paths.read_metal(paths.techlef_path())
        paths.check_chain_inputs(chain, ways, chain_corner["name"])
    if "fanout" in parts:
        fanout_ways, setups, fanout_corners, fanout_limits = fanout_inputs(
            arguments.corner, flavours, [name for name in asked if name in kit_names], profile, limits_of)
        fanout.check_inputs(fanout_ways, setups)
    kept, note = kept_entries(report_path, PATH_PARTS, parts, profile.name, paths.PathError, "paths report")
    files.check_writable([flow.REPORTS, paths.RUNS, *spice.run_folders()])

    # Each Liberty and SDC through OpenSTA before the report goes, since only OpenSTA can refuse their content
    pairs = paths.sta_inputs(requests, ways)
    if "fanout" in parts:
        pairs = list(dict.fromkeys(pairs + paths.sta_inputs([], fanout_ways)))
    paths.read_inputs(pairs, paths.RUNS / "inputs")
    print(f"paths: OpenSTA read {len(pairs)} Liberty file(s), {sum(sdc is not None for _, sdc in pairs)} with"
          " their SDC, and printed nothing else")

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
        print(f"paths chain: {flow.shown(spef)} puts {metal.layer} wires of {lengths} um on"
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
            print(f"paths chain SDF {flow.shown(Path(each['sdf']))}, input {each['input_edge']}: read back"
                  f" {each['sdf_ns']:.6f} ns, timed {each['timed_ns']:.6f} ns"
                  f" ({'equal' if each['agrees'] else 'DIFFERENT'} to {paths.STA_DIGITS} digits)")
        for key, lines in run.slow.items():
            for line in lines:
                print(f"paths chain slow input, {key} ns: {line}")
        print(f"paths chain: {run.transients} transients ({run.cached} points cached), {run.loads} model loads,"
              f" {run.sessions} OpenSTA sessions, {run.cpu_s:.1f} s of CPU, {run.wall_s:.1f} s")
        report["chain"] = run.entry(metal, flow.shown)

        failures += gated_misses("chain", paths.chain_misses(run.comparisons), run.comparisons)
        for line in run.readback_misses:
            print(f"paths chain SDF: {line}", file=sys.stderr)
        if run.readback_misses:
            failures.append(f"{len(run.readback_misses)} chain paths read back from their SDF differ from the"
                            " timed ones")

    if "fanout" in parts:
        run = fanout.check(fanout_ways, setups, fanout_corners, fanout_limits, workers=arguments.jobs)
        for each in run.comparisons:
            print(f"paths fanout {each.line()}")
        for key, each in fanout.worst_of(run.comparisons).items():
            print(f"paths fanout worst, {key}: {each.error_percent:+.2f} % ({each.group}, input {each.input_edge})")
        print(f"paths fanout: {run.transients} transients ({run.cached} points cached), {run.loads} model loads,"
              f" {run.sessions} OpenSTA sessions")
        report["fanout"] = fanout.entry(run, fanout_ways, setups, flow.shown)
        failures += gated_misses("fanout", fanout.misses(run.comparisons), run.comparisons)

    order = ("corner", "profile", "bound_percent", *PATH_PARTS)
    files.replace_text(report_path, json.dumps({key: report[key] for key in order if key in report}, indent=1))
    for failure in failures:
        print(f"paths: {failure}", file=sys.stderr)
    return 1 if failures else 0


def run_shift(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    parameters = nbti.load_parameter_set(arguments.set)
    flavours = names_of(arguments.flavours, "--flavours", "flavour", flow.FLAVOURS)
    corners = {flavour: config.corner_for(arguments.corner, config.flavour(flavour)["supply"]) for flavour in flavours}
    files.check_writable(spice.run_folders())
    for flavour, corner in corners.items():
        shift = nbti.device_shift(flavour, corner["process"], profile, parameters, None)
        print(f"{flavour}: {shift.comment()}" + "".join(f"; {remark}" for remark in config.corner_remarks(corner)))
    return 0


def run_configs(arguments) -> int:
    profile = nbti.load_profile(arguments.profile)
    corners = arguments.corners.split()
    if not corners:
        raise UsageError("--corners names no corner; give the corners of the run, separated by spaces")
    names = names_of(arguments.cells, "--cells", "cell", flow.DEFAULT_CELLS)
    for name in corners:
        config.corner(name)
    for cell in names:
        flow.family(cell)
    missing = [path for path in arguments.configurations if not Path(path).is_file()]
    if missing:
        raise configs.ConfigurationError(f"{', '.join(missing)} missing")
    rows = pending.read()
    problems = [line for path in arguments.configurations
                for line in configs.check(Path(path), corners, names, profile.suffix, rows)]
    for line in problems:
        print(line, file=sys.stderr)
    if problems:
        print(f"configs: {len(problems)} name(s) that this run does not build; signoff would fail on them",
              file=sys.stderr)
        return 1
    for path in arguments.configurations:
        for cell, corner in configs.left_out(Path(path), rows):
            print(f"configs: {path} leaves {cell} out of {corner}, as signoff/pending lists it")
    print(f"configs: {len(arguments.configurations)} configuration(s) name only what a run of"
          f" {', '.join(corners)} builds")
    return 0


BENCH_CORNER, BENCH_PROFILE, BENCH_SET = "tt_025C_1v80", "ten-year-105C", "rd-predictive"


def run_bench(arguments) -> int:
    if arguments.write_baseline:
        if arguments.cases or arguments.all:
            raise UsageError("--write-baseline writes the baseline and runs no case; run the cases on their own")
        return write_baseline(arguments)

    # A case names its own corner and changes, so the baseline's options would go unused
    unused = [option for option, value in (("--corner", arguments.corner), ("--profile", arguments.profile),
                                           ("--set", arguments.set)) if value is not None]
    if unused:
        raise UsageError(f"{', '.join(unused)} belong to --write-baseline; a case runs at the corner its file"
                         " names, against the baseline's rows")
    if arguments.all and arguments.cases:
        raise UsageError("name the cases to run, or --all for every case of bench/cases, not both")
    if not arguments.all and not arguments.cases:
        raise UsageError("name the cases to run, or --all for every case of bench/cases")
    names = bench.case_names() if arguments.all else names_of(",".join(arguments.cases), "the case list", "case", [])
    cases = [bench.load_case(name) for name in names]
    rows, _ = bench.read_baseline()
    for case in cases:
        bench.case_rows(case, rows)
    files.check_writable([bench.RESULTS, *spice.run_folders()])
    files.remove([bench.RESULTS / f"{case.name}.json" for case in cases])

    start = time.monotonic()
    outcomes = bench.run(cases, rows, arguments.jobs)
    wall = time.monotonic() - start
    failed = 0
    for outcome in outcomes:
        path = bench.write_report(outcome)
        case = outcome.case
        tail = "".join(f"; {remark}" for remark in outcome.remarks)
        corners = ", ".join(dict.fromkeys(row.corner for row in outcome.rows))
        cells_count = len({row.cell for row in outcome.rows})
        if outcome.errors:
            state = f"{len(outcome.errors)} point(s) FAILED"
        elif outcome.moves:
            state = f"{len(outcome.moves)} move(s) past {bench.MOVE_LIMIT:g}, largest first"
        else:
            state = f"no move past {bench.MOVE_LIMIT:g}"
        print(f"bench {case.name} ({case.summary}; expects {case.expect}): {len(outcome.rows)} rows of {cells_count}"
              f" cells at {corners}, run {outcome.run}: {state}{tail}")
        for move in outcome.moves:
            print(f"  {bench.move_line(move)}{tail}")
        for error in outcome.errors:
            print(f"  {error}", file=sys.stderr)
        if outcome.failed:
            failed += 1
            if outcome.verdict:
                print(f"bench {case.name}: FAILED, {outcome.verdict}", file=sys.stderr)
        print(f"  report in {flow.shown(path)}")
    stats = [each for outcome in outcomes for each in outcome.stats.values()]
    print(f"bench: {len(cases)} case(s), {sum(each['loads'] for each in stats)} model loads,"
          f" {sum(each['transients'] for each in stats)} transients, {sum(each['cached'] for each in stats)} points"
          f" from the cache, analysis {sum(each['analysis_s'] for each in stats):.1f} s, wall {wall:.1f} s on"
          f" {spice.process_limit(arguments.jobs)} process(es)")
    return 1 if failed else 0


def write_baseline(arguments) -> int:
    arguments.corner = arguments.corner or BENCH_CORNER
    profile = nbti.load_profile(arguments.profile or BENCH_PROFILE)
    parameters = nbti.load_parameter_set(arguments.set or BENCH_SET)
    config.corner(arguments.corner)
    kept, sources = bench.read_baseline() if bench.BASELINE.exists() else ([], {})
    rows, runs = bench.corner_rows(arguments.corner, profile, parameters)
    corners = set(row.corner for row in rows)
    kept = [row for row in kept if row.corner not in corners]
    sources = {name: text for name, text in sources.items() if name not in corners}
    for name in corners:
        sources[name] = (f"python -m arbti bench --write-baseline --corner {arguments.corner} --profile {profile.name}"
                         f" --set {parameters.name}, from characterise run(s) {', '.join(runs)}"
                         f" ({spice.ngspice_version()})")
    files.check_writable([bench.BASELINE.parent])
    bench.write_baseline(bench.BASELINE, rows, sources, kept)
    print(f"bench: {len(rows)} rows at {', '.join(sorted(corners))} in {flow.shown(bench.BASELINE)}"
          f" from characterise run(s) {', '.join(runs)}; {len(kept)} rows of other corners kept")
    return 0


def run_kit_library(arguments) -> int:
    configuration = kitmedians.read_configuration(Path(arguments.configuration))
    return flow.kit_library(configuration, arguments.stage)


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
    # Project data first, so that a garbled file fails every command, --help too, in one line
    try:
        config.flavours()
        config.corners()
        flavours, own_cells = flow.FLAVOURS, flow.OWN_CELLS
    except config.ConfigError as error:
        print(f"arbti: {error}", file=sys.stderr)
        return 2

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
            # map and paths also take the kits, whose libraries they map or time beside the flavours'
            listed = flavours + (kit_libraries() if name in ("map", "paths") else ())
            found.add_argument("--flavours", default=None,
                               help=f"comma-separated flavours (default {', '.join(listed)})")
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
    audit_step.add_argument("--cells", default=None, help="comma-separated own cell names (default the"
                            f" {len(own_cells)} own cells)")
    audit_step.add_argument("--tables", action="store_true", help="also check the written tables at the audit's point")
    step("derate", "late cell derates per library cell and input edge, as SDC", run_derate, "flavours")
    step("sdc", "OpenSTA reads each fresh Liberty with its SDC of derates", run_sdc, "flavours")
    step("paths", "timed paths against ngspice: one inverter per flavour, the six-cell chain and the fanout"
         " set-ups", run_paths, "flavours", "jobs").add_argument(
        "--parts", default=None, help="comma-separated parts of the check: inverters, chain, fanout (default all)")
    step("map", "map the small design with every written Liberty (Yosys, abc)", run_map, "flavours")
    step("shift", "print the PMOS shift of each flavour", run_shift, "set", "flavours")
    offgrid_step = step("offgrid", "fixed off-grid points run directly against lookup in the written tables",
                        run_offgrid, "set", "jobs")
    offgrid_step.add_argument("--cells", default=None, help="comma-separated cell names (default the own and kit cells)")
    offgrid_step.add_argument("--tables", default=None, help="the table folder to look up (default build/tables)")
    offgrid_step.add_argument("--name", default="now", help="a word naming the tables in the report's file name")

    bench_step = commands.add_parser("bench", help="the regression bench: cases against the stored baseline")
    bench_step.add_argument("cases", nargs="*", help="cases of bench/cases to run")
    bench_step.add_argument("--all", action="store_true", help="run every case of bench/cases")
    bench_step.add_argument("--write-baseline", action="store_true", help="write the baseline's rows of --corner"
                            " from the tables that stand, keeping other corners' rows")
    bench_step.add_argument("--corner", default=None, help=f"with --write-baseline, the corner (default {BENCH_CORNER})")
    bench_step.add_argument("--profile", default=None, help=f"with --write-baseline, the profile (default"
                            f" {BENCH_PROFILE})")
    bench_step.add_argument("--set", default=None, help=f"with --write-baseline, the NBTI parameter set (default"
                            f" {BENCH_SET})")
    bench_step.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default ARBTI_JOBS or"
                            " the cores, never more than the cores)")
    bench_step.set_defaults(run=run_bench)

    configs_step = commands.add_parser("configs", help="hold signoff configurations to what a run builds")
    configs_step.add_argument("--profile", default="ten-year-105C")
    configs_step.add_argument("--corners", required=True, help="the corners the run was given, separated by spaces")
    configs_step.add_argument("--cells", default=None, help="comma-separated cells of the run (default the own"
                              " and kit cells)")
    configs_step.add_argument("configurations", nargs="+", help="signoff configurations")
    configs_step.set_defaults(run=run_configs)

    kit_step = commands.add_parser("kit-library", help="a kit configuration's libraries: whole to measure,"
                                   " without the cells past the bound, and the written cells' medians")
    kit_step.add_argument("stage", choices=("whole", "leave-out", "check"),
                          help="whole: every characterised cell, for signoff to measure; leave-out: without the"
                          " cells whose own median passes the bound in the measuring run; check: every written"
                          " cell's median from the run that judged the library as written")
    kit_step.add_argument("configuration", help="a kit configuration of signoff/")
    kit_step.set_defaults(run=run_kit_library)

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
            mapping.MappingError, derate.DerateError, paths.PathError, fanout.FanoutError, sta.StaError, kit.KitError,
            audit.AuditError, offgrid.OffgridError, files.FolderError, configs.ConfigurationError,
            bench.BenchError, kitmedians.MedianError, UsageError) as error:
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
