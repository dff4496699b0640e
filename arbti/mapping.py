"""Yosys maps the small design with each written Liberty; no generic cell and no warning may remain."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, files, kit

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.tcl"
DESIGN = ROOT / "tests" / "cases" / "small_design.v"
RUNS = ROOT / "build" / "map"
TOP = "small_design"

# A mapping takes well under a second; a count of steps cannot bound an outside tool, so this
# only keeps a hung Yosys from holding CI for ever.
HANG_SECONDS = 300

# Yosys and ABC keep their scratch files and ABC's SCL cache under TMPDIR, by default the
# machine-wide /tmp. Each mapping gives them a folder of its own there, removed afterwards. ABC
# hung at its first step with TERM unset once TMPDIR reached 36 characters, so the folder is short.
SCRATCH = Path("/tmp")
TMPDIR_LIMIT = 35

# ABC says the first of these of every design without flip-flops, and the second of every library
# without a buffer, as the own libraries are. They are ABC's remarks on its own script, which Yosys
# passes through as log lines and does not count as warnings, so they alone are let through. The
# same remark on a missing inverter is not: ABC then maps the design into logic that differs from it.
ABC_REMARKS = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
               "ABC: Warnings: genlib library reader cannot detect the buffer gate.")

# ABC refuses a library of fewer cell functions than this
FUNCTION_LEAST = 3


class MappingError(RuntimeError):
    """A library that is missing or does not map, a warning, or a generic cell left."""


def yosys_command() -> str:
    return os.environ.get("ARBTI_YOSYS", "yosys")


# A cell group, once comments and quoted strings are blanked out
_QUOTED = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/', re.DOTALL)
_CELL = re.compile(r"\bcell\s*\(")


def cell_count(text: str) -> int:
    """How many cell groups a Liberty text holds."""
    return len(_CELL.findall(_QUOTED.sub(" ", text)))


def library_functions(liberty: Path) -> dict[str, tuple[str, tuple[str, ...]]]:
    """The function and inputs of each cell with one output function, the cells ABC maps with."""
    text = re.sub(r"/\*.*?\*/", " ", liberty.read_text(errors="replace"), flags=re.DOTALL)
    found = {}
    for start in kit.CELL_START.finditer(text):
        name = start.group(1)
        depth, end = 1, None
        for brace in kit.BRACES.finditer(text, start.end()):
            depth += {"{": 1, "}": -1, ";": 0}[brace.group()]
            if depth == 0:
                end = brace.end()
                break
        if end is None:
            raise MappingError(f"{liberty}: the group of cell {name} does not close")
        try:
            group = parse_liberty("library (map) {\n" + kit.outline(text[start.start():end]) + "\n}")
            group = group.get_groups("cell")[0]
        except Exception as error:  # liberty-parser raises several types on a bad group
            raise MappingError(f"{liberty}: the group of cell {name} does not parse"
                               f" ({type(error).__name__})") from None
        if any(group.get_groups(kind) for kind in kit.SEQUENTIAL_GROUPS):
            continue
        inputs, functions = [], []
        for pin in group.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            if direction == "input":
                inputs.append(str(pin.args[0]).strip('"'))
            elif direction == "output" and pin["function"] is not None:
                functions.append(str(pin["function"]).strip('"'))
        if len(functions) == 1:
            found[name] = (functions[0], tuple(inputs))
    return found


def truth_table(function: str, inputs: tuple[str, ...]) -> tuple[int, ...]:
    return tuple(cells.evaluate(function, state) for state in cells.states(inputs))


def complete(tables: list[tuple[int, ...]]) -> bool:
    """Whether the functions together make every logic function (Post's criterion): for each of the
    five closed classes, some function lies outside it."""
    def inputs(table):
        return len(table).bit_length() - 1

    def preserves_zero(table):
        return table[0] == 0

    def preserves_one(table):
        return table[-1] == 1

    def monotone(table):
        return all(table[low] <= table[high] for low in range(len(table)) for high in range(len(table))
                   if low & high == low)

    def self_dual(table):
        return all(table[state] != table[len(table) - 1 - state] for state in range(len(table)))

    def linear(table):
        # Algebraic normal form through the Möbius transform; linear when no term has two inputs
        terms = list(table)
        for bit in range(inputs(table)):
            for state in range(len(terms)):
                if state >> bit & 1:
                    terms[state] ^= terms[state ^ 1 << bit]
        return all(not value or bin(state).count("1") < 2 for state, value in enumerate(terms))

    return all(any(not test(table) for table in tables)
               for test in (preserves_zero, preserves_one, monotone, self_dual, linear))


def check_library(liberty: Path) -> dict[str, str]:
    """Refuse, before Yosys runs, a library that ABC cannot map the design with; its cells' functions."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty}: the Liberty to map with is missing")

    # ABC reports a library without cells only as a failed rename in its cache
    if cell_count(liberty.read_text(errors="replace")) == 0:
        raise MappingError(f"{liberty}: the library holds no cell")

    # Truth table of each cell
    functions = library_functions(liberty)
    tables = {}
    for name, (function, inputs) in functions.items():
        try:
            tables[name] = truth_table(function, inputs)
        except cells.CellError as error:
            raise MappingError(f"{liberty}: cell {name}: {error}") from None

    # What ABC and the design need
    lacking = []
    classes = set(tables.values())
    if len(classes) < FUNCTION_LEAST:
        lacking.append(f"{FUNCTION_LEAST} cell functions (the least ABC takes, against {len(classes)} here)")
    if (1, 0) not in classes:
        lacking.append("an inverter (without one ABC maps the design into other logic)")
    if not complete(list(classes)):
        lacking.append("cells that make every logic function together (as an inverter and a NAND2 do)")
    if lacking:
        listed = lacking[0] if len(lacking) == 1 else ", ".join(lacking[:-1]) + " and " + lacking[-1]
        given = (", ".join(f"{name} ({function})" for name, (function, _) in functions.items())
                 or "no cell with one output function")
        raise MappingError(f"{liberty}: ABC cannot map the design with this library, which lacks {listed}."
                           f" It gives {given}")
    return {name: function for name, (function, _) in functions.items()}


def map_library(liberty: Path, folder: Path, design: Path = DESIGN) -> dict:
    """Map the design with one Liberty; the count of each library cell in the mapped design."""
    liberty, design = Path(liberty), Path(design)
    check_library(liberty)
    if not design.is_file():
        raise MappingError(f"{design}: the design to map is missing")
    if shutil.which(yosys_command()) is None:
        raise MappingError(f"yosys not found: '{yosys_command()}' is not on PATH")

    # Yosys with every warning turned into an error, its scratch files in a folder of the run
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "stat.json"
    files.remove([report])
    scratch = Path(tempfile.mkdtemp(prefix="arbti-map-", dir=SCRATCH))
    try:
        if len(str(scratch)) > TMPDIR_LIMIT:
            raise MappingError(f"{liberty.name}: the scratch folder {scratch} is {len(str(scratch))} characters,"
                               f" past the {TMPDIR_LIMIT} at which ABC still runs")
        environment = dict(os.environ, ARBTI_LIBERTY=str(liberty.resolve()), ARBTI_DESIGN=str(design.resolve()),
                           ARBTI_REPORT=str(report), TMPDIR=str(scratch))
        done = subprocess.run([yosys_command(), "-e", ".*", "-c", str(SCRIPT)], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{liberty.name}: yosys did not finish within {HANG_SECONDS} s") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    log = done.stdout + done.stderr
    (folder / "yosys.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.search(r"\b(warnings?|errors?)\b", line, re.I) and line.strip() not in ABC_REMARKS]
    if done.returncode != 0 or problems:
        said = "\n".join(problems[:8] or log.splitlines()[-8:])
        raise MappingError(f"{liberty.name}: yosys failed (exit {done.returncode}); it said:\n{said}")

    # Cell counts
    try:
        statistics = json.loads(report.read_text())
        counts = statistics["modules"][f"\\{TOP}"]["num_cells_by_type"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"{liberty.name}: no cell statistics from yosys ({type(error).__name__}: {error})") from None
    generic = sorted(name for name in counts if name.startswith("$"))
    if generic or not counts:
        raise MappingError(f"{liberty.name}: generic cells left after mapping: {', '.join(generic) or 'no cell at all'}")
    return {name: int(count) for name, count in sorted(counts.items())}


def map_all(libraries: list[Path], runs: Path = RUNS) -> tuple[dict[str, dict], dict[str, str]]:
    """Counts per library that maps, and the reason per library that does not."""
    counts, failures = {}, {}
    for liberty in libraries:
        name = Path(liberty).stem
        try:
            counts[name] = map_library(Path(liberty), runs / name)
        except MappingError as error:
            failures[name] = str(error)
    return counts, failures
