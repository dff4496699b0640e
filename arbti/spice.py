"""ngspice sweeps: deck rendering, the content-keyed point cache and the worker pool."""

from __future__ import annotations

import concurrent.futures
import functools
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "spice" / "decks"
BUILD = ROOT / "build"
MARKER = "arbti_point"


class SpiceError(RuntimeError):
    """A deck, a point or ngspice itself failed; the message carries ngspice's words."""


@dataclass
class Point:
    """One point of a sweep: its control lines and the names it must print."""

    label: str
    block: str
    expects: list[str]


@dataclass
class Sweep:
    """One ngspice process: a header that loads models and netlists once, then its points."""

    name: str
    header: str
    points: list[Point]


@dataclass
class SweepResult:
    name: str
    values: dict[str, dict[str, float]] = field(default_factory=dict)
    errors: dict[str, str] = field(default_factory=dict)
    keys: dict[str, str] = field(default_factory=dict)
    cached: int = 0
    loads: int = 0
    transients: int = 0
    analysis_s: float = 0.0
    wall_s: float = 0.0


# Tools and paths

def ngspice_command() -> str:
    return os.environ.get("ARBTI_NGSPICE", "ngspice")


@functools.lru_cache(maxsize=None)
def ngspice_version(command: str | None = None) -> str:
    command = command or ngspice_command()
    if shutil.which(command) is None:
        raise SpiceError(f"ngspice not found: '{command}' is not on PATH")
    done = subprocess.run([command, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\d+)", done.stdout + done.stderr)
    if match is None:
        raise SpiceError(f"'{command} -v' printed no ngspice version:\n{done.stdout}{done.stderr}")
    return match.group(0)


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set; the sky130 models are found through it")
    return Path(value)


def models_path() -> Path:
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"sky130 combined models not found at {path}")
    return path


def jobs() -> int:
    value = os.environ.get("ARBTI_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise SpiceError(f"ARBTI_JOBS must be a positive count, not '{value}'")
    return int(value)


# Deck templates

def render(template: str, **values) -> str:
    """Fill a template from spice/decks/ (or a path); every $name must be given."""
    path = Path(template)
    if not path.is_absolute() and not path.exists():
        path = DECKS / template
    text = path.read_text()
    try:
        return string.Template(text).substitute({k: str(v) for k, v in values.items()})
    except KeyError as missing:
        raise SpiceError(f"deck template {path.name} needs a value for {missing}") from None
    except ValueError as bad:
        raise SpiceError(f"deck template {path.name} is malformed: {bad}") from None


# Files reached through .lib and .include

_REFERENCE = re.compile(r"^\s*\.(lib|include|inc)\s+(.+?)\s*$", re.IGNORECASE)


def _references(text: str, base: Path) -> list[Path]:
    found = []
    for line in text.splitlines():
        match = _REFERENCE.match(line)
        if match is None:
            continue
        words = shlex.split(match.group(2), comments=False, posix=True)
        if not words:
            continue
        # A one-word .lib opens a section; two words name a file and its section.
        if match.group(1).lower() == "lib" and len(words) < 2:
            continue
        target = Path(os.path.expandvars(words[0]))
        found.append(target if target.is_absolute() else base / target)
    return found


def reached_files(path: Path) -> list[Path]:
    """The file and every file it reaches through .lib and .include, depth first, each once."""
    order: list[Path] = []
    seen: set[Path] = set()

    def visit(file: Path, via: Path | None) -> None:
        file = file.resolve()
        if file in seen:
            return
        if not file.is_file():
            where = f" (reached from {via})" if via else ""
            raise SpiceError(f"included file not found: {file}{where}")
        seen.add(file)
        order.append(file)
        for target in _references(file.read_text(errors="replace"), file.parent):
            visit(target, file)

    visit(Path(path), None)
    return order


def tree_digest(path: Path) -> str:
    """Content digest of a file and everything it reaches through .lib and .include."""
    digest = hashlib.sha256()
    for file in reached_files(path):
        digest.update(hashlib.sha256(file.read_bytes()).digest())
    return digest.hexdigest()


def header_digest(header: str, base: Path = ROOT, memo: dict | None = None) -> str:
    """Digest of the files that a deck header reaches; memo holds trees already read in this run."""
    memo = {} if memo is None else memo
    digest = hashlib.sha256()
    for line in header.splitlines():
        for target in _references(line, Path("/")):
            words = shlex.split(_REFERENCE.match(line).group(2))
            if not Path(os.path.expandvars(words[0])).is_absolute():
                raise SpiceError(f"a deck names '{words[0]}' by a relative path; ngspice runs in"
                                 " its own run folder, so decks name files by absolute path")
    for target in _references(header, base):
        if target not in memo:
            memo[target] = tree_digest(target)
        digest.update(memo[target].encode())
    return digest.hexdigest()


def _location_free(text: str) -> str:
    text = text.replace(str(ROOT), "$ROOT")
    if os.environ.get("PDK_ROOT"):
        text = text.replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
    return text


def point_key(header: str, block: str, files: str) -> str:
    """Key of one point: deck text, the digest of every file it reaches, the simulator."""
    digest = hashlib.sha256()
    for part in (_location_free(header), _location_free(block), files, ngspice_version()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# Point cache

def cache_dir() -> Path:
    return Path(os.environ.get("ARBTI_CACHE", BUILD / "cache"))


def cache_read(key: str) -> dict[str, float] | None:
    path = cache_dir() / key[:2] / f"{key}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())["values"]


def cache_write(key: str, sweep: str, label: str, values: dict[str, float]) -> None:
    folder = cache_dir() / key[:2]
    folder.mkdir(parents=True, exist_ok=True)
    temporary = folder / f"{key}.{os.getpid()}.tmp"
    temporary.write_text(json.dumps({"sweep": sweep, "point": label, "values": values}))
    temporary.replace(folder / f"{key}.json")


# Running one ngspice process

def deck_text(sweep: Sweep) -> str:
    lines = [sweep.header.rstrip(), "", ".control", "set noaskquit"]
    for point in sweep.points:
        lines.append(f"echo {MARKER} {point.label}")
        lines.append(point.block.rstrip())
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)")
_WORDS = re.compile(r"error|warning|failed|too small|singular|abort|not available", re.IGNORECASE)
_ANALYSIS = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)")


def _finite(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_output(text: str, sweep: Sweep, deck: Path) -> SweepResult:
    """Split ngspice's output at the point markers and read each point's printed values."""
    result = SweepResult(sweep.name)
    segments: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARKER:
            current = words[1]
            segments[current] = []
            continue
        # ngspice counts transient time from the circuit's load, so the last line is the sum
        analysis = _ANALYSIS.match(line)
        if analysis:
            try:
                result.analysis_s = float(analysis.group(1))
            except ValueError:
                raise SpiceError(f"{deck}: garbled analysis time line: {line!r}") from None
            result.transients += 1
        if current is not None:
            segments[current].append(line)

    for point in sweep.points:
        if point.label not in segments:
            tail = "\n".join(text.splitlines()[-15:])
            result.errors[point.label] = (f"{deck}, point {point.label}: ngspice never reached it;"
                                          f" its last words:\n{tail}")
            continue
        values: dict[str, float] = {}
        garbled = []
        for line in segments[point.label]:
            match = _VALUE.match(line)
            if match and match.group(1) in point.expects:
                value = _finite(match.group(2))
                if value is None:
                    garbled.append(line.strip())
                else:
                    values[match.group(1)] = value
        # showmod prints a model parameter as a bare 'name value' line
        for line in segments[point.label]:
            words = line.split()
            if len(words) == 2 and words[0] in point.expects and words[0] not in values:
                value = _finite(words[1])
                if value is None:
                    garbled.append(line.strip())
                else:
                    values[words[0]] = value
        missing = [name for name in point.expects if name not in values]
        if garbled or missing:
            words = [line.strip() for line in segments[point.label] if _WORDS.search(line)]
            problem = f"garbled values {garbled}" if garbled else f"no value for {', '.join(missing)}"
            result.errors[point.label] = (f"{deck}, point {point.label}: {problem}; ngspice said:\n"
                                          + "\n".join(words[:12] or ["(nothing)"]))
        else:
            result.values[point.label] = values
    return result


def run_sweep(sweep: Sweep, folder: Path) -> SweepResult:
    """One ngspice process in its own run folder, one thread, no time limit."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(sweep))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ngspice_command()
    if shutil.which(command) is None:
        raise SpiceError(f"ngspice not found: '{command}' is not on PATH")
    start = time.monotonic()
    # One stream, so that each of ngspice's complaints stays beside the point it belongs to
    done = subprocess.run([command, "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=environment, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    output = done.stdout
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}; its last words:\n{tail}")
    result = parse_output(output, sweep, deck)
    result.loads = 1
    result.wall_s = wall
    return result


def _folder_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", name)


def simulate(sweeps: list[Sweep], workers: int | None = None) -> dict[str, SweepResult]:
    """Run every sweep's uncached points, one process per sweep, and merge with the cache."""
    workers = workers or jobs()
    ngspice_version()
    merged: dict[str, SweepResult] = {}
    pending: list[tuple[Sweep, dict[str, str]]] = []

    # The model tree is read once per run
    trees: dict = {}
    for sweep in sweeps:
        result = SweepResult(sweep.name)
        files = header_digest(sweep.header, ROOT, trees)
        keys = {p.label: point_key(sweep.header, p.block, files) for p in sweep.points}
        result.keys = keys
        uncached = []
        for point in sweep.points:
            values = cache_read(keys[point.label])
            if values is None:
                uncached.append(point)
            else:
                result.values[point.label] = values
                result.cached += 1
        merged[sweep.name] = result
        if uncached:
            pending.append((Sweep(sweep.name, sweep.header, uncached), keys))

    runs = BUILD / "runs"
    if not pending:
        return merged
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(pending))) as pool:
        futures = {pool.submit(run_sweep, sweep, runs / _folder_name(sweep.name)): (sweep, keys)
                   for sweep, keys in pending}
        for future in concurrent.futures.as_completed(futures):
            sweep, keys = futures[future]
            ran = future.result()
            result = merged[sweep.name]
            for label, values in ran.values.items():
                cache_write(keys[label], sweep.name, label, values)
                result.values[label] = values
            result.errors.update(ran.errors)
            result.loads += ran.loads
            result.transients += ran.transients
            result.analysis_s += ran.analysis_s
            result.wall_s += ran.wall_s
    return merged
