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
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import files

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "spice" / "decks"
BUILD = ROOT / "build"
MARKER = "arbti_point"
DONE = "arbti_done"

# The kit's own ngspice settings (libs.tech/combined/spinit), which signoff simulates under too.
# They must be set before a deck is read: ng_nomodcheck keeps BSIM4 from clamping the ff pshort
# bins' A2 to 1, which moved a rising delay of the 01v8 NAND2 at ff_n40C_1v95 by 6 %.
KIT_SETTINGS = "set ngbehavior=hsa\nset ng_nomodcheck"


class SpiceError(RuntimeError):
    """A deck, a point or ngspice itself failed; the message carries ngspice's words."""


class Interrupted(Exception):
    """The run was stopped by a signal; no point that the stop cut is a failed point."""


@dataclass(slots=True)
class Point:
    """One point of a sweep: its control lines and the names it must print.

    The title names the point in an error (cell, arc, slew, load) and notes give the meaning of
    each printed name.
    """

    label: str
    block: str
    expects: list[str]
    title: str = ""
    notes: dict[str, str] = field(default_factory=dict)

    def described(self) -> str:
        return f"{self.title} (point {self.label})" if self.title else f"point {self.label}"

    def named(self, name: str) -> str:
        return f"{name} ({self.notes[name]})" if name in self.notes else name


@dataclass(slots=True)
class Sweep:
    """One ngspice process: a header that loads models and netlists once, then its points.

    Sweeps that share a session name run in one ngspice process, one after another.
    """

    name: str
    header: str
    points: list[Point]
    session: str = ""


@dataclass
class SweepResult:
    name: str
    values: dict[str, dict[str, float]] = field(default_factory=dict)
    errors: dict[str, str] = field(default_factory=dict)
    keys: dict[str, str] = field(default_factory=dict)
    rejected: list[str] = field(default_factory=list)
    cached: int = 0
    loads: int = 0
    transients: int = 0
    analysis_s: float = 0.0
    wall_s: float = 0.0


# Tools and paths

def ngspice_command() -> str:
    return os.environ.get("ARBTI_NGSPICE", "ngspice")


@functools.lru_cache(maxsize=None)
def ngspice_banner(command: str | None = None) -> str:
    """Everything that 'ngspice -v' prints; the point key holds all of it."""
    command = command or ngspice_command()
    if shutil.which(command) is None:
        raise SpiceError(f"ngspice not found: '{command}' is not on PATH")
    done = subprocess.run([command, "-n", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    if re.search(r"ngspice-\d", text) is None:
        raise SpiceError(f"'{command} -v' printed no ngspice version:\n{text}")
    return text.strip()


@functools.lru_cache(maxsize=None)
def ngspice_version(command: str | None = None) -> str:
    """The release as ngspice names it, such as ngspice-45 or ngspice-45.2."""
    return re.search(r"ngspice-\d[\w.+-]*", ngspice_banner(command)).group(0)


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


def cores() -> int:
    """Cores this process may run on, which a container can set below the machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def jobs() -> int:
    """ARBTI_JOBS, by default the cores, and never more than the cores."""
    value = os.environ.get("ARBTI_JOBS")
    if value is None:
        return cores()
    # str.isdigit also takes superscripts such as '²', which int() refuses
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise SpiceError(f"ARBTI_JOBS must be a positive count, not '{value}'")
    return min(int(value), cores())


def process_limit(workers: int | None) -> int:
    """How many ngspice processes one run may keep: the workers asked for, capped by the cores."""
    if workers is None:
        return jobs()
    if workers < 1:
        raise SpiceError(f"the worker count must be positive, not {workers}")
    return min(workers, cores())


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


def _references(text: str, base: Path, absolute: bool = False) -> list[Path]:
    """Files named by .lib and .include lines; with absolute, a relative name is an error."""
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
        if absolute and not target.is_absolute():
            raise SpiceError(f"a deck names '{words[0]}' by a relative path; ngspice runs in its own"
                             " run folder, so decks name files by absolute path")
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


def header_digest(header: str, memo: dict | None = None) -> str:
    """Digest of the files that a deck header reaches; memo holds trees already read in this run."""
    memo = {} if memo is None else memo
    digest = hashlib.sha256()
    for target in _references(header, Path("/"), absolute=True):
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
    for part in (KIT_SETTINGS, _location_free(header), _location_free(block), files, ngspice_banner()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# Point cache

def cache_dir() -> Path:
    """The point cache: ARBTI_CACHE, or build/cache when it is not set."""
    setting = os.environ.get("ARBTI_CACHE")
    if setting is None:
        return BUILD / "cache"

    # An empty setting would make the working folder the cache
    if not setting.strip():
        raise SpiceError("ARBTI_CACHE is set but names no folder; name the cache folder or unset it")
    return Path(setting)


def run_folders() -> list[Path]:
    """The folders that a command writes as soon as it simulates: run folders and the point cache."""
    return [BUILD / "runs", cache_dir()]


class CacheEntryError(SpiceError):
    """A cache entry that fails its digest or does not parse; its point runs again."""


def cache_path(key: str) -> Path:
    return cache_dir() / key[:2] / f"{key}.json"


def entry_digest(key: str, sweep: str, label: str, values: dict[str, float]) -> str:
    """Digest of an entry's content and of the key it is filed under."""
    text = json.dumps({"key": key, "sweep": sweep, "point": label, "values": values}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def cache_read(key: str) -> dict[str, float] | None:
    """The values stored under a key, None if there are none; a damaged entry is an error."""
    path = cache_path(key)
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
        values, digest = entry["values"], entry["digest"]
        stored = entry_digest(key, entry["sweep"], entry["point"], values)
        numbers = all(isinstance(v, float) and math.isfinite(v) for v in values.values())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise CacheEntryError(f"cache entry {path} does not parse ({type(error).__name__}: {error})") from None
    if digest != stored or not numbers:
        raise CacheEntryError(f"cache entry {path} fails its digest")
    return values


def cache_write(key: str, sweep: str, label: str, values: dict[str, float]) -> None:
    entry = {"sweep": sweep, "point": label, "values": values,
             "digest": entry_digest(key, sweep, label, values)}
    files.replace_text(cache_path(key), json.dumps(entry))


# Parsing ngspice's output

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
            result.errors[point.label] = (f"{deck}, {point.described()}: ngspice never reached it;"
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
            problem = (f"garbled values {garbled}" if garbled else
                       f"no value for {', '.join(point.named(name) for name in missing)}")
            result.errors[point.label] = (f"{deck}, {point.described()}: {problem}; ngspice said:\n"
                                          + "\n".join(words[:12] or ["(nothing)"]))
        else:
            result.values[point.label] = values
    return result


# Live sessions and the stop of a run

_live: set = set()
_live_lock = threading.RLock()
_stopping = threading.Event()


def interrupt() -> None:
    """Hand out no more points and kill every live ngspice session.

    A signal handler may call it whatever its thread was doing: the one lock it takes is
    re-entrant and killing does not wait. reap_interrupted() reaps the killed processes.
    """
    _stopping.set()
    with _live_lock:
        sessions = list(_live)
    for session in sessions:
        session.kill()


def reap_interrupted() -> None:
    """Kill and reap every session still registered, once the run's threads have returned.

    Sessions may start again afterwards, as in a test that goes on after an interrupted call.
    """
    _stopping.set()
    with _live_lock:
        sessions = list(_live)
    for session in sessions:
        session.kill()
        session.release()
    _stopping.clear()


def check_stop() -> None:
    if _stopping.is_set():
        raise Interrupted("the run was interrupted")


class Session:
    """One ngspice process in pipe mode: the deck header is loaded once, points arrive one by one.

    Each point is sent with an end marker and read back to that marker before the next goes,
    so neither pipe can fill while the other waits.
    """

    def __init__(self, name: str, header: str, folder: Path):
        self.name = name
        self.header = header
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        self.deck = folder / "deck.sp"
        self.deck.write_text(header.rstrip() + "\n.end\n")
        self.analysis = 0.0
        command = ngspice_command()
        if shutil.which(command) is None:
            raise SpiceError(f"ngspice not found: '{command}' is not on PATH")
        self.log = open(folder / "ngspice.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.monotonic()
        # -n keeps a user's or the run folder's .spiceinit from changing a result behind the key.
        # ngspice has a session of its own, because a Ctrl-C that reached it would cut the current
        # point and go on with the next; we kill it ourselves when the run stops.
        self.process = subprocess.Popen([command, "-n", "-p"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        start_new_session=True)
        try:
            with _live_lock:
                check_stop()
                _live.add(self)
            # BSIM4 evaluates devices on two OpenMP threads unless num_threads says otherwise, and
            # ngspice reads it at the first analysis, so it is set before any point runs. The kit's
            # settings take effect only on a deck read after them, so the deck is sourced here.
            self._exchange(f"{KIT_SETTINGS}\nset noaskquit\nset num_threads=1\nsource {self.deck.name}")
        except BaseException:
            self.kill()
            self.release()
            raise
        self.load_s = time.monotonic() - start

    def _exchange(self, block: str) -> list[str]:
        try:
            self.process.stdin.write(block.rstrip() + f"\necho {DONE}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            # ngspice has ended; its last words still wait on its output
            check_stop()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                check_stop()
                self.log.write("".join(lines))
                self.log.flush()
                tail = "".join(lines[-20:])
                raise SpiceError(f"{self.deck}: ngspice ended with {self.process.poll()}; its last"
                                 f" words:\n{tail}")
            lines.append(line)
            if line.strip() == DONE:
                break
        self.log.write("".join(lines))
        return lines

    def run(self, sweep: Sweep) -> SweepResult:
        start = time.monotonic()
        text = []
        for point in sweep.points:
            check_stop()
            text.append(f"{MARKER} {point.label}\n")
            text += self._exchange(point.block)
        self.log.flush()
        result = parse_output("".join(text), sweep, self.deck)

        # ngspice's transient time is cumulative within one process
        total = result.analysis_s if result.transients else self.analysis
        result.analysis_s = total - self.analysis
        self.analysis = total
        result.wall_s = time.monotonic() - start
        return result

    def kill(self) -> None:
        """Kill the process without waiting for it, as a signal handler may."""
        self.process.kill()

    def release(self) -> None:
        """Reap the process, close its pipes and the log, and strike it from the live sessions."""
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        self.log.close()
        with _live_lock:
            _live.discard(self)

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.communicate()
        self.release()


def _folder_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", name)


class Runner:
    """Sessions kept across calls, one per session name, and a pool that runs them.

    The pool's threads only feed pipes; the work is in the ngspice processes. A runner never
    keeps more processes than its limit, busy or idle: before it opens a session beyond the
    limit it closes the idle session used longest ago, whose models then load again if it is
    needed later. A session otherwise lives until closed, so a cell's later passes reuse its
    model load.
    """

    def __init__(self, workers: int | None = None, trees: dict | None = None):
        self.workers = process_limit(workers)
        self.sessions: dict[str, Session] = {}
        # Digests of the trees that deck headers reach; runners of one run may share them
        self.trees: dict = {} if trees is None else trees
        self._busy: set[str] = set()
        self._opening: set[str] = set()
        self._used: dict[str, int] = {}
        self._clock = 0
        self._lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.close()

    def close(self, name: str | None = None) -> None:
        with self._lock:
            names = [name] if name else list(self.sessions)
            gone = [self.sessions.pop(each) for each in names if each in self.sessions]
        for session in gone:
            session.close()

    def _claim(self, name: str, header: str) -> tuple[Session | None, list[Session]]:
        """Mark a session busy; the session to reuse, or None to open one, and those to close."""
        with self._lock:
            self._clock += 1
            self._used[name] = self._clock
            self._busy.add(name)
            session = self.sessions.get(name)
            if session is not None and session.header == header:
                return session, []
            closing = [self.sessions.pop(name)] if session is not None else []
            # A session still starting in another thread holds its place too
            while len(self.sessions) + len(self._opening) >= self.workers:
                idle = [each for each in self.sessions if each not in self._busy]
                if not idle:
                    raise SpiceError(f"{len(self.sessions) + len(self._opening)} ngspice processes are busy"
                                     f" at the limit of {self.workers}; a session cannot open")
                oldest = min(idle, key=lambda each: self._used[each])
                closing.append(self.sessions.pop(oldest))
            self._opening.add(name)
            return None, closing

    def _session_run(self, sweep: Sweep, session_name: str) -> SweepResult:
        check_stop()
        try:
            session, closing = self._claim(session_name, sweep.header)
            for old in closing:
                old.close()
            loads = 0
            if session is None:
                try:
                    session = Session(session_name, sweep.header, BUILD / "runs" / _folder_name(session_name))
                finally:
                    with self._lock:
                        self._opening.discard(session_name)
                        if session is not None:
                            self.sessions[session_name] = session
                loads = 1
            result = session.run(sweep)
        finally:
            # A session that never started, even when closing an old one failed, holds no place
            with self._lock:
                self._busy.discard(session_name)
                self._opening.discard(session_name)
        result.loads = loads
        if loads:
            result.wall_s += session.load_s
        return result

    def simulate(self, sweeps: list[Sweep], on_done=None) -> dict[str, SweepResult]:
        """Every sweep's uncached points, merged with the cache.

        on_done(sweep, result) is called as each sweep finishes, from the calling thread.
        """
        check_stop()
        ngspice_version()
        merged: dict[str, SweepResult] = {}
        pending: list[tuple[Sweep, dict[str, str], str, list[Point]]] = []
        finished: list[Sweep] = []
        for sweep in sweeps:
            result = SweepResult(sweep.name)
            files = header_digest(sweep.header, self.trees)
            keys = {p.label: point_key(sweep.header, p.block, files) for p in sweep.points}
            result.keys = keys
            uncached = []
            for point in sweep.points:
                try:
                    values = cache_read(keys[point.label])
                except CacheEntryError as error:
                    result.rejected.append(f"{error}; simulating {sweep.name} {point.described()} again")
                    print(f"arbti: {result.rejected[-1]}", file=sys.stderr, flush=True)
                    values = None
                if values is None:
                    uncached.append(point)
                else:
                    result.values[point.label] = values
                    result.cached += 1
            merged[sweep.name] = result
            if uncached:
                session = sweep.session or sweep.name
                pending.append((sweep, keys, session, uncached))
            else:
                finished.append(sweep)

        for sweep in finished:
            if on_done:
                on_done(sweep, merged[sweep.name])
        if not pending:
            return merged
        sessions = [session for _, _, session, _ in pending]
        if len(set(sessions)) != len(sessions):
            raise SpiceError("two sweeps of one call share a session; give each its own")
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(self.workers, len(pending))) as pool:
            futures = {pool.submit(self._session_run, Sweep(sweep.name, sweep.header, uncached), session):
                       (sweep, keys) for sweep, keys, session, uncached in pending}
            try:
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
                    if on_done:
                        on_done(sweep, result)
            except KeyboardInterrupt:
                # The pool waits for its threads on the way out, and they return once ngspice is gone
                interrupt()
                raise
        return merged


def simulate(sweeps: list[Sweep], workers: int | None = None) -> dict[str, SweepResult]:
    """Run every sweep's uncached points in sessions of their own, then close them."""
    with Runner(workers) as runner:
        return runner.simulate(sweeps)
