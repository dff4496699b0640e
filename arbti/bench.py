"""The regression bench: a stored baseline of derates, and the moves of each case against it."""

from __future__ import annotations

import csv
import io
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, characterise, config, derate, files, flow, liberty, nbti, spice

ROOT = Path(__file__).resolve().parent.parent
BASELINE = ROOT / "bench" / "baseline.csv"
CASES = ROOT / "bench" / "cases"
RESULTS = ROOT / "build" / "bench"

# A move past two units of the seventh digit is flagged (design review R9)
MOVE_LIMIT = 2e-6
DIGITS = 7

FIELDS = ("corner", "aged_corner", "cell", "arc", "input_edge", "output_edge", "derate", "fresh_ns", "aged_ns",
          "slew_ns", "load_pf", "fresh_side", "aged_side", "fresh_rise_window_ns", "fresh_fall_window_ns",
          "aged_rise_window_ns", "aged_fall_window_ns", "fresh_run", "aged_run", "sets_sdc")
VARIANTS = ("fresh", "aged")
EXPECTS = ("nothing", "moves")
CHANGES = ("options", "order", "temperature")
METHODS = ("trap", "gear")


class BenchError(ValueError):
    """A baseline or case that is missing or garbled, a netlist never built, or a point that failed."""


# Baseline rows

@dataclass(frozen=True)
class Row:
    """One arc and input edge of a cell at a corner: its derate and the grid point that sets it."""

    corner: str
    aged_corner: str
    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    derate: float
    fresh_ns: float
    aged_ns: float
    slew_ns: float
    load_pf: float
    fresh_side: str
    aged_side: str
    windows: dict
    fresh_run: str
    aged_run: str
    sets_sdc: bool
    line: int = 0

    @property
    def arc(self) -> str:
        return f"{self.pin} to {self.output}"

    @property
    def key(self) -> tuple:
        return (self.corner, self.cell, self.arc, self.input_edge)

    def delay(self, variant: str) -> float:
        return self.fresh_ns if variant == "fresh" else self.aged_ns

    def side(self, variant: str) -> str:
        return self.fresh_side if variant == "fresh" else self.aged_side


def figure(value: float) -> str:
    return f"{value:.{DIGITS}g}"


def rounded(value: float) -> float:
    """A figure at the seven significant digits that ngspice prints and the baseline keeps."""
    return float(figure(value))


def rows_of(fresh: dict, aged: dict, corner: str, aged_corner: str, profile: str) -> list[Row]:
    """The baseline rows of one cell from its fresh and aged tables."""
    cell_derates = {each.input_edge: each.chosen for each in derate.derates(fresh, aged, profile, corner)}
    found = []
    for each in derate.arc_derates(fresh, aged, profile, corner):
        entry = each.chosen
        sides = {}
        windows = {}
        for label, content in (("fresh", fresh), ("aged", aged)):
            arc = next(arc for arc in content["arcs"] if arc["related_pin"] == entry.pin)
            i, j = arc["index_1"].index(entry.slew), arc["index_2"].index(entry.load)
            sides[label] = arc["sides"][f"cell_{entry.output_edge}"][i][j]
            name = f"{entry.pin} {sides[label]} {entry.slew} {entry.load}"
            recorded = content.get("windows", {}).get(name)
            if not (isinstance(recorded, list) and len(recorded) == 2):
                raise BenchError(f"{content['cell']} at {content['corner']}: no recorded windows for {name}")
            windows[label] = (float(recorded[0]), float(recorded[1]))
        found.append(Row(corner, aged_corner, entry.cell, entry.pin, entry.output, entry.input_edge, entry.output_edge,
                         rounded(entry.aged) / rounded(entry.fresh), rounded(entry.fresh), rounded(entry.aged),
                         entry.slew, entry.load, sides["fresh"], sides["aged"], windows, entry.fresh_run,
                         entry.aged_run, entry == cell_derates[entry.input_edge]))
    return found


def corner_rows(base: str, profile: nbti.Profile, parameters: nbti.ParameterSet) -> tuple[list[Row], list[str]]:
    """Every own cell's rows at a base corner and its siblings, from the tables that stand, with the
    runs that made them."""
    ngspice = spice.ngspice_version()
    found, runs = [], []
    for cell in flow.OWN_CELLS:
        corner = config.corner_for(base, flow.family(cell)[1])
        aged_corner = config.corner(f"{corner['name']}_{profile.suffix}", corner["supply"], profile.suffix)
        fresh = flow.checked_tables(cell, corner, False, profile.name, parameters.name, ngspice)
        aged = flow.checked_tables(cell, aged_corner, True, profile.name, parameters.name, ngspice)
        found += rows_of(fresh, aged, corner["name"], aged_corner["name"], profile.name)
        runs += [fresh["made"]["run"], aged["made"]["run"]]
    return found, list(dict.fromkeys(runs))


def row_fields(row: Row) -> dict[str, str]:
    return {"corner": row.corner, "aged_corner": row.aged_corner, "cell": row.cell, "arc": row.arc,
            "input_edge": row.input_edge, "output_edge": row.output_edge, "derate": figure(row.derate),
            "fresh_ns": figure(row.fresh_ns), "aged_ns": figure(row.aged_ns), "slew_ns": repr(row.slew_ns),
            "load_pf": repr(row.load_pf), "fresh_side": row.fresh_side, "aged_side": row.aged_side,
            "fresh_rise_window_ns": repr(row.windows["fresh"][0]), "fresh_fall_window_ns": repr(row.windows["fresh"][1]),
            "aged_rise_window_ns": repr(row.windows["aged"][0]), "aged_fall_window_ns": repr(row.windows["aged"][1]),
            "fresh_run": row.fresh_run, "aged_run": row.aged_run, "sets_sdc": "yes" if row.sets_sdc else "no"}


def baseline_text(rows: list[Row], comments: list[str]) -> str:
    out = io.StringIO()
    for line in comments:
        out.write(f"# {line}\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in sorted(rows, key=lambda row: (row.corner, row.cell, row.pin, row.input_edge)):
        writer.writerow(row_fields(row))
    return out.getvalue()


HEAD = ["arbti bench baseline: one row per corner, cell, arc and input edge, with the arc's derate and the",
        "fresh and aged delay at the grid point that sets it, at seven significant digits. Slews, loads and",
        "windows are kept in full, so that each point runs again on the same time steps.",
        "Written by python -m arbti bench --write-baseline; do not edit."]


def write_baseline(path: Path, rows: list[Row], sources: dict[str, str], kept: list[Row]) -> Path:
    """The baseline with these rows, keeping the rows and source lines of other corners."""
    comments = HEAD + [f"{corner}: {text}" for corner, text in sorted(sources.items())]
    return files.replace_text(path, baseline_text(kept + rows, comments))


def _number(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{where}: {name} '{text}' is not a positive finite number")
    return value


ARC = re.compile(r"([A-Za-z]\w*) to ([A-Za-z]\w*)")


def read_baseline(path: Path = BASELINE) -> tuple[list[Row], dict[str, str]]:
    """The rows of a baseline and its source line per corner; any garbled line fails, naming it."""
    if not path.is_file():
        raise BenchError(f"{path}: the bench baseline is missing; write it with python -m arbti bench --write-baseline")
    lines = path.read_text().splitlines()
    sources = {}
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        match = re.match(r"#\s*(\w+): (.+)$", lines[start])
        if match and match.group(1) in config.corners():
            sources[match.group(1)] = match.group(2)
        start += 1
    if start == len(lines):
        raise BenchError(f"{path}: no header line")
    header = next(csv.reader([lines[start]]))
    missing = [name for name in FIELDS if name not in header]
    extra = [name for name in header if name not in FIELDS]
    if missing or extra:
        raise BenchError(f"{path}:{start + 1}: the header " + "; ".join(
            part for part in (f"lacks {', '.join(missing)}" if missing else "",
                              f"has unknown column(s) {', '.join(extra)}" if extra else "") if part))
    corners = config.corners()
    found: list[Row] = []
    seen: dict[tuple, int] = {}
    for number in range(start + 1, len(lines)):
        where = f"{path}:{number + 1}"
        values = next(csv.reader([lines[number]]))
        if len(values) != len(header):
            raise BenchError(f"{where}: {len(values)} fields, the header has {len(header)}")
        record = dict(zip(header, values))
        if record["corner"] not in corners:
            raise BenchError(f"{where}: unknown corner '{record['corner']}'")
        if not record["aged_corner"].startswith(f"{record['corner']}_"):
            raise BenchError(f"{where}: aged corner '{record['aged_corner']}' is not an aged form of {record['corner']}")
        if record["cell"] not in flow.OWN_CELLS:
            raise BenchError(f"{where}: cell '{record['cell']}' is not an own cell of data/cells.toml")
        arc = ARC.fullmatch(record["arc"])
        if arc is None:
            raise BenchError(f"{where}: arc '{record['arc']}' is not '<pin> to <output>'")
        for name in ("input_edge", "output_edge"):
            if record[name] not in derate.EDGES:
                raise BenchError(f"{where}: {name} '{record[name]}' is not rise or fall")
        if record["sets_sdc"] not in ("yes", "no"):
            raise BenchError(f"{where}: sets_sdc '{record['sets_sdc']}' is not yes or no")
        for name in ("fresh_run", "aged_run"):
            if not re.fullmatch(r"[0-9a-f]{64}", record[name]):
                raise BenchError(f"{where}: {name} '{record[name]}' is not a point key")
        numbers = {name: _number(record[name], name, where) for name in
                   ("derate", "fresh_ns", "aged_ns", "slew_ns", "load_pf", "fresh_rise_window_ns",
                    "fresh_fall_window_ns", "aged_rise_window_ns", "aged_fall_window_ns")}
        if abs(numbers["derate"] / (numbers["aged_ns"] / numbers["fresh_ns"]) - 1) > MOVE_LIMIT:
            raise BenchError(f"{where}: derate {record['derate']} is not the aged delay over the fresh one"
                             f" ({record['aged_ns']} / {record['fresh_ns']})")
        row = Row(record["corner"], record["aged_corner"], record["cell"], arc.group(1), arc.group(2),
                  record["input_edge"], record["output_edge"], numbers["derate"], numbers["fresh_ns"],
                  numbers["aged_ns"], numbers["slew_ns"], numbers["load_pf"], record["fresh_side"], record["aged_side"],
                  {"fresh": (numbers["fresh_rise_window_ns"], numbers["fresh_fall_window_ns"]),
                   "aged": (numbers["aged_rise_window_ns"], numbers["aged_fall_window_ns"])},
                  record["fresh_run"], record["aged_run"], record["sets_sdc"] == "yes", number + 1)
        if row.key in seen:
            raise BenchError(f"{where}: a second row for {row.cell} {row.arc} input {row.input_edge} at {row.corner}"
                             f" (first on line {seen[row.key]})")
        seen[row.key] = number + 1
        found.append(row)
    if not found:
        raise BenchError(f"{path}: no rows")
    return found, sources


# Cases

@dataclass
class Case:
    """One change against the baseline, as a file of bench/cases names it."""

    name: str
    summary: str
    corner: str
    expect: str
    change: str
    options: tuple = characterise.DECK_OPTIONS
    temperature: float | None = None
    cells: list[str] | None = None

    @property
    def options_text(self) -> str:
        return characterise.options_text(self.options)


def read_case(path: Path) -> Case:
    """A case file; one that names an unknown option, key or value, or more than one change, fails."""
    where = str(path)
    content = config.load_toml(path)
    known = {"summary", "corner", "expect", "cells", *CHANGES}
    unknown = sorted(set(content) - known)
    if unknown:
        raise BenchError(f"{where}: unknown key(s) {', '.join(unknown)}; a case has {', '.join(sorted(known))}")
    summary = config.require(content, "summary", where, str)
    corner = config.require(content, "corner", where, str)
    config.corner(corner)
    expect = config.require(content, "expect", where, str)
    if expect not in EXPECTS:
        raise BenchError(f"{where}: expect '{expect}' is not one of {', '.join(EXPECTS)}")
    changes = [name for name in CHANGES if name in content]
    if len(changes) != 1:
        raise BenchError(f"{where}: a case changes exactly one thing, one of {', '.join(CHANGES)};"
                         f" this one names {', '.join(changes) or 'none'}")
    case = Case(path.stem, summary, corner, expect, changes[0])
    if "cells" in content:
        names = config.require(content, "cells", where, list)
        strange = [name for name in names if name not in flow.OWN_CELLS]
        if not names or strange:
            raise BenchError(f"{where}: cells must name own cells of data/cells.toml"
                             + (f"; {', '.join(map(str, strange))} is not one" if strange else ""))
        case.cells = list(dict.fromkeys(names))
    deck = dict(characterise.DECK_OPTIONS)
    if case.change == "options":
        table = config.require(content, "options", where, dict)
        if len(table) != 1:
            raise BenchError(f"{where}: [options] changes exactly one option, not {len(table)}")
        (name, value), = table.items()
        if name not in deck:
            raise BenchError(f"{where}: unknown option '{name}'; the cell deck sets {', '.join(deck)}")
        if not isinstance(value, str) or not value:
            raise BenchError(f"{where}: option {name} must be given as text, not {value!r}")
        if name == "method" and value not in METHODS:
            raise BenchError(f"{where}: method '{value}' is not one of {', '.join(METHODS)}")
        if name != "method":
            _number(value, f"option {name}", where)
        if value == deck[name]:
            raise BenchError(f"{where}: option {name}={value} is the baseline's own value, so the case changes nothing")
        deck[name] = value
        case.options = tuple(deck.items())
    elif case.change == "order":
        order = config.require(content, "order", where, list)
        if sorted(order) != sorted(deck):
            raise BenchError(f"{where}: order must list the deck's options {', '.join(deck)} once each, not {order}")
        if tuple(order) == tuple(deck):
            raise BenchError(f"{where}: order is the baseline's own, so the options text would not differ")
        case.options = tuple((name, deck[name]) for name in order)
    else:
        case.temperature = config.temperature(config.require(content, "temperature", where), where)
    return case


def case_names() -> list[str]:
    return sorted(path.stem for path in CASES.glob("*.toml"))


def load_case(name: str) -> Case:
    path = CASES / f"{name}.toml"
    if not path.is_file():
        raise BenchError(f"no bench case '{name}' in bench/cases (cases: {', '.join(case_names()) or 'none'})")
    return read_case(path)


def case_rows(case: Case, rows: list[Row]) -> list[Row]:
    """The baseline rows a case runs: those of its corner and the corner's siblings, of its cells."""
    corners = {config.corner_for(case.corner, supply)["name"] for supply in ("1v8", "5v0")}
    found = [row for row in rows if row.corner in corners]
    if not found:
        raise BenchError(f"case {case.name}: the baseline has no rows at {case.corner}; a case never diffs against"
                         " nothing")
    if case.cells is not None:
        lacking = [cell for cell in case.cells if not any(row.cell == cell for row in found)]
        if lacking:
            raise BenchError(f"case {case.name}: the baseline has no rows of {', '.join(lacking)} at {case.corner}")
        found = [row for row in found if row.cell in case.cells]
    return found


def remarks(case: Case, rows: list[Row]) -> list[str]:
    """Model extrapolation of the case's timing temperature, once."""
    found = []
    for name in dict.fromkeys(row.corner for row in rows):
        corner = conditions(case, name)
        found += [text for text in config.temperature_remarks(corner["temperature"], "timing temperature")
                  if text not in found]
    return found


def conditions(case: Case, corner_name: str) -> dict:
    corner = dict(config.corner(corner_name))
    if case.temperature is not None:
        corner["temperature"] = case.temperature
    return corner


# Decks: one per variant, every cell in it with a supply, inputs and load of its own

def subcircuits(netlist: Path) -> list[str]:
    return re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), flags=re.IGNORECASE | re.MULTILINE)


def deck_cells(rows: list[Row], variant: str) -> list[tuple[str, dict, Path]]:
    """Each cell of the rows once, with its corner and its netlist of this variant."""
    found = {}
    for row in rows:
        if row.cell not in found:
            name = row.corner if variant == "fresh" else row.aged_corner
            netlist = cells.netlist_path(name, row.cell)
            if not netlist.is_file():
                raise BenchError(f"{flow.shown(netlist)} was never built; characterise {row.cell} at {row.corner}"
                                 " first")
            found[row.cell] = (row.cell, config.corner(row.corner), netlist)
    return list(found.values())


def check_names(members: list[tuple[str, dict, Path]]) -> None:
    """Two netlists that define one subcircuit cannot share a deck: ngspice 45 keeps the first
    definition and then fails on the second's parameters (design review E3)."""
    owner = {}
    for cell, _, netlist in members:
        for name in subcircuits(netlist):
            if name.lower() in owner:
                raise BenchError(f"{flow.shown(netlist)} and {flow.shown(owner[name.lower()])} both define"
                                 f" subcircuit {name}; fresh and aged netlists of one cell need decks of their own")
            owner[name.lower()] = netlist


def header(case: Case, variant: str, members: list[tuple[str, dict, Path]]) -> str:
    check_names(members)
    first = conditions(case, members[0][1]["name"])
    for _, corner, _ in members:
        each = conditions(case, corner["name"])
        if (each["process"], each["temperature"]) != (first["process"], first["temperature"]):
            raise BenchError(f"case {case.name}: {corner['name']} and {first['name']} differ in process or"
                             " temperature, so they cannot share a deck")
    blocks = []
    for number, (cell, corner, netlist) in enumerate(members):
        kind = cells.split_name(cell)[0]
        suffix = f"_{number}"
        blocks.append(spice.render("bench_cell.sp", cell=cell, corner=corner["name"], netlist=netlist,
                                   suffix=suffix, vdd=corner["vdd"], sources=characterise.idle_sources(kind, suffix),
                                   connections=characterise.connections_text(kind, suffix)))
    return spice.render("bench.sp", case=case.name, variant=variant,
                        corners=", ".join(dict.fromkeys(corner["name"] for _, corner, _ in members)),
                        models=spice.models_path(), process=first["process"], temperature=first["temperature"],
                        options=case.options_text, cells="\n".join(blocks))


def side_state(kind: str, pin: str, label: str, where: str) -> dict:
    for side in cells.sensitising(kind, pin):
        if characterise.side_label(side) == label:
            return side
    raise BenchError(f"{where}: side state '{label}' does not sensitise arc {pin} of a {kind}")


def points(rows: list[Row], variant: str, members: list[tuple[str, dict, Path]],
           limits: dict) -> tuple[list[spice.Point], dict[tuple, str]]:
    """One transient per distinct point of the rows, labelled, and the label of each row."""
    number_of = {cell: number for number, (cell, _, _) in enumerate(members)}
    swing = limits["upper_rise"] - limits["lower_rise"]
    found: dict[tuple, spice.Point] = {}
    label_of = {}
    for row in rows:
        side = row.side(variant)
        windows = row.windows[variant]
        key = (row.cell, row.pin, side, row.slew_ns, row.load_pf, windows)
        if key not in found:
            kind = cells.split_name(row.cell)[0]
            times = characterise.window(row.slew_ns, row.load_pf, swing, windows)
            # Every idle cell's sources take this point's time points. A corner of an idle source is a
            # breakpoint, and the extra steps moved a NAND2 delay by 1.2e-5 of itself.
            before = []
            for other, number in number_of.items():
                if other != row.cell:
                    other_kind = cells.split_name(other)[0]
                    levels = {pin: (0.0, 0.0) for pin in cells.spec_of(other_kind).inputs}
                    before += characterise.source_lines(other_kind, levels, times, f"_{number}")
            corner = config.corner(row.corner)
            point = characterise.transient_point(kind, row.pin, side_state(kind, row.pin, side, f"line {row.line}"),
                                                 row.slew_ns, row.load_pf, corner["vdd"], limits, windows,
                                                 f"_{number_of[row.cell]}", before)
            point.label = f"p{len(found)}"
            point.title = (f"{row.cell} {variant} at {row.corner}, arc {row.arc} with side inputs {side},"
                           f" slew {row.slew_ns} ns, load {row.load_pf} pF")
            found[key] = point
        label_of[(row.key, variant)] = found[key].label
    return list(found.values()), label_of


# Moves

@dataclass
class Move:
    cell: str
    arc: str
    input_edge: str
    output_edge: str
    corner: str
    quantity: str
    baseline: float
    now: float

    @property
    def relative(self) -> float:
        return self.now / self.baseline - 1.0


def flagged(rows: list[Row], measured: dict[tuple, dict[str, float]], limit: float = MOVE_LIMIT) -> list[Move]:
    """Every delay and derate that moved past the limit, largest first; measured holds each row's
    fresh and aged delay in ns, by row key."""
    found = []
    for row in rows:
        now = measured[row.key]
        pairs = (("fresh delay", row.fresh_ns, now["fresh"]), ("aged delay", row.aged_ns, now["aged"]),
                 ("derate", row.derate, now["aged"] / now["fresh"]))
        for quantity, before, after in pairs:
            move = Move(row.cell, row.arc, row.input_edge, row.output_edge, row.corner, quantity, before, after)
            if abs(move.relative) > limit:
                found.append(move)
    return sorted(found, key=lambda move: (-abs(move.relative), move.cell, move.arc, move.input_edge, move.quantity))


def move_line(move: Move) -> str:
    return (f"{move.cell} {move.arc} input {move.input_edge} (output {move.output_edge}) at {move.corner}:"
            f" {move.quantity} {figure(move.baseline)} to {figure(move.now)}, {move.relative:+.3g}")


# Runs

@dataclass
class Outcome:
    case: Case
    rows: list[Row]
    run: str
    moves: list[Move] = field(default_factory=list)
    remarks: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    keys: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)

    @property
    def failed(self) -> bool:
        return bool(self.errors) or self.verdict is not None

    @property
    def verdict(self) -> str | None:
        """Why a case whose points all ran fails: a move where none is expected, or none where the
        case changes the decks, since a change that reaches no point is what the bench exists to catch."""
        if self.errors:
            return None
        if self.case.expect == "nothing" and self.moves:
            return f"it expects no move and flagged {len(self.moves)}"
        if self.case.expect == "moves" and not self.moves:
            return f"it changes the decks and flagged no move past {MOVE_LIMIT:g}"
        return None


def plan(case: Case, rows: list[Row], limits: dict) -> tuple[list[spice.Sweep], dict, list[Row]]:
    """A case's two decks, the point label of each of its rows, and those rows."""
    chosen = case_rows(case, rows)
    sweeps, labels = [], {}
    for variant in VARIANTS:
        members = deck_cells(chosen, variant)
        found, label_of = points(chosen, variant, members, limits)
        sweeps.append(spice.Sweep(f"bench/{case.name}/{variant}", header(case, variant, members), found))
        labels.update(label_of)
    return sweeps, labels, chosen


def run(cases: list[Case], rows: list[Row], workers: int | None = None) -> list[Outcome]:
    """Every case's two decks in one pool, then each case's moves against the baseline."""
    limits = characterise.thresholds(liberty.kit_header(liberty.kit_path(config.corner(cases[0].corner)["kit_liberty"])))
    planned = {case.name: plan(case, rows, limits) for case in cases}
    sweeps = [sweep for each, _, _ in planned.values() for sweep in each]
    results = spice.simulate(sweeps, workers)
    outcomes = []
    for case in cases:
        _, labels, chosen = planned[case.name]
        outcome = Outcome(case, chosen, flow.new_run(), remarks=remarks(case, chosen))
        measured = {}
        for row in chosen:
            values = {}
            for variant in VARIANTS:
                result = results[f"bench/{case.name}/{variant}"]
                label = labels[(row.key, variant)]
                if label in result.errors:
                    outcome.errors.append(result.errors[label])
                    continue
                tag = "r" if row.input_edge == "rise" else "f"
                values[variant] = rounded(result.values[label][f"d_{tag}"] * 1e9)
                outcome.keys[f"{row.cell} {row.arc} {row.input_edge} {variant}"] = result.keys[label]
            if len(values) == 2:
                measured[row.key] = values
        outcome.errors = list(dict.fromkeys(outcome.errors))
        if not outcome.errors:
            outcome.moves = flagged(chosen, measured)
        outcome.stats = {variant: {name: getattr(results[f"bench/{case.name}/{variant}"], name)
                                   for name in ("loads", "transients", "cached", "analysis_s", "wall_s")}
                         for variant in VARIANTS}
        outcomes.append(outcome)
    return outcomes


def report(outcome: Outcome) -> dict:
    case = outcome.case
    return {"case": case.name, "summary": case.summary, "change": case.change, "corner": case.corner,
            "options": case.options_text, "temperature": case.temperature, "expect": case.expect,
            "run": outcome.run, "ngspice": spice.ngspice_version(), "limit": MOVE_LIMIT,
            "rows": len(outcome.rows), "cells": list(dict.fromkeys(row.cell for row in outcome.rows)),
            "remarks": outcome.remarks, "errors": outcome.errors, "verdict": outcome.verdict,
            "failed": outcome.failed, "stats": outcome.stats, "keys": outcome.keys,
            "moves": [{"cell": move.cell, "arc": move.arc, "input_edge": move.input_edge,
                       "output_edge": move.output_edge, "corner": move.corner, "quantity": move.quantity,
                       "baseline": move.baseline, "now": move.now, "relative": move.relative,
                       "remarks": outcome.remarks}
                      for move in outcome.moves]}


def write_report(outcome: Outcome, folder: Path = RESULTS) -> Path:
    return files.replace_text(folder / f"{outcome.case.name}.json", json.dumps(report(outcome), indent=1))
