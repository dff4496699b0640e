import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

from arbti import nbti, spice

CASES = Path(__file__).parent / "cases" / "spice"

# The RC stage: 10 squares of 1 kohm into 1 pF, so the 50 % delay of a step is ln 2 * RC.
RC_DELAY = math.log(2) * 10e3 * 1e-12


@pytest.fixture
def version_cache():
    spice.ngspice_version.cache_clear()
    spice.ngspice_banner.cache_clear()
    yield
    spice.ngspice_version.cache_clear()
    spice.ngspice_banner.cache_clear()


@pytest.fixture
def rc(tmp_path, monkeypatch):
    """A copy of the RC case to edit, and a point cache of its own."""
    folder = tmp_path / "rc"
    shutil.copytree(CASES / "rc", folder)
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    return folder


def rc_sweep(folder: Path, name: str, targets=(0.5,)) -> spice.Sweep:
    header = spice.render(str(folder / "deck.sp"), netlist=folder / "netlist.sp")
    points = []
    for number, target in enumerate(targets):
        block = "\n".join([
            "tran 10p 60n",
            f"meas tran tdelay trig v(in) val=0.5 rise=1 targ v(out) val={target} rise=1",
            "print tdelay",
            "rusage trantime",
            "destroy all",
        ])
        points.append(spice.Point(f"p{number}", block, ["tdelay"]))
    return spice.Sweep(f"tests/spice/{name}", header, points)


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def cache_files() -> list[Path]:
    return sorted(spice.cache_dir().rglob("*.json"))


# Point cache

def test_unchanged_rerun_comes_from_the_cache(rc):
    sweep = rc_sweep(rc, "cache-unchanged")
    first = spice.simulate([sweep], workers=1)[sweep.name]
    assert first.errors == {}
    assert (first.cached, first.loads) == (0, 1)
    assert first.values["p0"]["tdelay"] == pytest.approx(RC_DELAY, rel=1e-3)

    again = spice.simulate([rc_sweep(rc, "cache-unchanged")], workers=1)[sweep.name]
    assert (again.cached, again.loads) == (1, 0)
    assert again.values == first.values
    assert again.keys == first.keys


@pytest.mark.parametrize("file, old, new, ratio", [
    ("netlist.sp", "w=1u", "w=2u", 0.5),
    ("models/rc_models.sp", "rsh=1000", "rsh=3000", 3.0),
    ("models/rc_models.sp", "stage_cap = 1p", "stage_cap = 2p", 2.0),
], ids=["netlist-width", "nested-model-parameter", "nested-param"])
def test_an_edited_included_file_runs_again(rc, file, old, new, ratio):
    name = f"cache-{Path(file).stem}-{old.split('=')[0].strip()}"
    before = spice.simulate([rc_sweep(rc, name)], workers=1)[f"tests/spice/{name}"]
    assert (before.cached, before.loads) == (0, 1)

    edit(rc / file, old, new)
    after = spice.simulate([rc_sweep(rc, name)], workers=1)[f"tests/spice/{name}"]
    assert after.errors == {}
    assert (after.cached, after.loads) == (0, 1)
    assert after.keys["p0"] != before.keys["p0"]
    assert after.values["p0"]["tdelay"] == pytest.approx(ratio * before.values["p0"]["tdelay"], rel=1e-3)
    assert len(cache_files()) == 2


def test_a_failed_measurement_is_an_error_and_is_not_cached(rc):
    # The second point's target of 2 V is never crossed on a 1 V step; it reuses the first
    # point's measure name, so a value left over from that point would show here.
    sweep = rc_sweep(rc, "failed-measure", targets=(0.5, 2.0))
    result = spice.simulate([sweep], workers=1)[sweep.name]
    assert result.values["p0"]["tdelay"] == pytest.approx(RC_DELAY, rel=1e-3)
    assert "p1" not in result.values
    message = result.errors["p1"]
    assert "deck.sp" in message
    assert "point p1" in message
    assert "failed" in message
    assert "p0" not in result.errors

    assert spice.cache_read(result.keys["p0"]) == result.values["p0"]
    assert spice.cache_read(result.keys["p1"]) is None
    assert len(cache_files()) == 1

    again = spice.simulate([rc_sweep(rc, "failed-measure", targets=(0.5, 2.0))], workers=1)[sweep.name]
    assert (again.cached, again.loads) == (1, 1)
    assert "p1" in again.errors and "p1" not in again.values


# Files reached through .lib and .include

def test_reached_files_follow_lib_and_include_from_the_including_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    root = CASES / "reached"
    expected = [root / "top.sp", root / "lib" / "library.sp", root / "lib" / "tt" / "corner.sp",
                root / "lib" / "ss" / "corner.sp", root / "stage.sp"]
    assert spice.reached_files(root / "top.sp") == [path.resolve() for path in expected]


def test_a_file_reached_twice_is_listed_once():
    files = spice.reached_files(CASES / "reached" / "top.sp")
    assert len(files) == len(set(files))
    assert files.count((CASES / "reached" / "lib" / "library.sp").resolve()) == 1


def test_a_section_header_is_not_a_file():
    # lib/tt is a folder beside library.sp, so reading '.lib tt' as a file would fail here.
    files = spice.reached_files(CASES / "reached" / "lib" / "library.sp")
    assert [path.name for path in files] == ["library.sp", "corner.sp", "corner.sp"]


def test_a_missing_included_file_fails_with_its_name():
    with pytest.raises(spice.SpiceError, match="nowhere.sp"):
        spice.reached_files(CASES / "reached" / "missing.sp")


def test_a_missing_top_file_fails_with_its_name(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.sp"):
        spice.reached_files(tmp_path / "absent.sp")


# The simulator

def test_a_missing_ngspice_command_fails(version_cache, monkeypatch, tmp_path):
    monkeypatch.setenv("ARBTI_NGSPICE", "nokit-ngspice")
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    with pytest.raises(spice.SpiceError, match="nokit-ngspice"):
        spice.ngspice_version()
    sweep = spice.Sweep("tests/spice/no-ngspice", "* empty deck", [spice.Point("p0", "op", ["x"])])
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.simulate([sweep], workers=1)


def test_ngspice_missing_from_path_fails(version_cache, monkeypatch, tmp_path):
    monkeypatch.delenv("ARBTI_NGSPICE", raising=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="'ngspice' is not on PATH"):
        spice.ngspice_version()


def test_ngspice_version_names_release_45(version_cache):
    assert spice.ngspice_version() == "ngspice-45"


# Worker count

@pytest.mark.parametrize("value", ["0", "-1", "two", ""])
def test_a_bad_job_count_fails(monkeypatch, value):
    monkeypatch.setenv("ARBTI_JOBS", value)
    with pytest.raises(spice.SpiceError, match="ARBTI_JOBS"):
        spice.jobs()


def test_one_job_works(monkeypatch):
    monkeypatch.setenv("ARBTI_JOBS", "1")
    assert spice.jobs() == 1


# Reading ngspice's output

def garbled_sweep() -> spice.Sweep:
    return spice.Sweep("tests/spice/garbled", "* garbled",
                       [spice.Point(f"p{n}", "", ["d_r", "t_r"]) for n in range(4)])


DECK = Path("build/runs/tests_spice_garbled/deck.sp")


def test_good_points_of_garbled_output_still_parse():
    result = spice.parse_output((CASES / "garbled_output.txt").read_text(), garbled_sweep(), DECK)
    assert result.values == {"p0": {"d_r": 3.1e-11, "t_r": 2.2e-11}}
    assert sorted(result.errors) == ["p1", "p2", "p3"]


def test_a_value_that_is_not_a_number_is_an_error_for_its_point():
    message = spice.parse_output((CASES / "garbled_output.txt").read_text(), garbled_sweep(), DECK).errors["p1"]
    assert str(DECK) in message
    assert "point p1" in message
    assert "d_r = failed" in message


def test_a_missing_value_is_an_error_with_ngspice_words():
    message = spice.parse_output((CASES / "garbled_output.txt").read_text(), garbled_sweep(), DECK).errors["p2"]
    assert str(DECK) in message
    assert "point p2" in message
    assert "no value for d_r" in message
    assert "failed!" in message
    assert "Timestep too small" in message


def test_a_point_never_reached_is_an_error_with_the_last_words():
    message = spice.parse_output((CASES / "garbled_output.txt").read_text(), garbled_sweep(), DECK).errors["p3"]
    assert str(DECK) in message
    assert "point p3" in message
    assert "never reached" in message
    assert "Timestep too small" in message


def test_a_nan_value_is_an_error_for_its_point():
    text = "arbti_point p0\nd_r = nan\nt_r = 2.2e-11\narbti_point p1\nd_r = 3e-11\nt_r = 2e-11\n"
    sweep = spice.Sweep("tests/spice/nan", "* nan", [spice.Point(f"p{n}", "", ["d_r", "t_r"]) for n in range(2)])
    result = spice.parse_output(text, sweep, DECK)
    assert result.values == {"p1": {"d_r": 3e-11, "t_r": 2e-11}}
    assert "point p0" in result.errors["p0"]


def test_the_analysis_time_is_the_last_cumulative_line():
    result = spice.parse_output((CASES / "garbled_output.txt").read_text(), garbled_sweep(), DECK)
    assert result.analysis_s == 0.0987
    assert result.transients == 3


def test_a_garbled_analysis_time_fails():
    text = "arbti_point p0\nd_r = 1e-11\nt_r = 1e-11\nTransient analysis time = soon\n"
    with pytest.raises(spice.SpiceError, match="analysis time"):
        spice.parse_output(text, garbled_sweep(), DECK)


def test_a_relative_include_in_a_deck_header_fails():
    with pytest.raises(spice.SpiceError, match="relative path"):
        spice.header_digest('* deck\n.include "cells/inv.sp"\n')


# Trust in a cache entry

def cache_entry(result: spice.SweepResult, label: str = "p0") -> Path:
    return spice.cache_path(result.keys[label])


def test_an_entry_edited_to_another_number_is_reported_and_simulated_again(rc, capsys):
    first = spice.simulate([rc_sweep(rc, "cache-edited")], workers=1)["tests/spice/cache-edited"]
    entry = cache_entry(first)
    edit(entry, json.dumps(first.values["p0"]["tdelay"]), json.dumps(2 * first.values["p0"]["tdelay"]))

    again = spice.simulate([rc_sweep(rc, "cache-edited")], workers=1)["tests/spice/cache-edited"]
    assert (again.cached, again.loads) == (0, 1)
    assert again.values == first.values
    assert len(again.rejected) == 1 and str(entry) in again.rejected[0]
    assert "digest" in again.rejected[0]
    assert str(entry) in capsys.readouterr().err

    # The entry written by the rerun is trusted again
    third = spice.simulate([rc_sweep(rc, "cache-edited")], workers=1)["tests/spice/cache-edited"]
    assert (third.cached, third.rejected) == (1, [])


@pytest.mark.parametrize("damage", ["cut", "empty", "not-utf8", "no-digest"])
def test_a_damaged_entry_is_reported_by_path_and_simulated_again(rc, damage):
    name = f"cache-{damage}"
    first = spice.simulate([rc_sweep(rc, name)], workers=1)[f"tests/spice/{name}"]
    entry = cache_entry(first)
    text = entry.read_text()
    if damage == "cut":
        entry.write_text(text[: len(text) // 2])
    elif damage == "empty":
        entry.write_text("")
    elif damage == "not-utf8":
        entry.write_bytes(b"\xff\xfe" + text.encode())
    else:
        content = json.loads(text)
        del content["digest"]
        entry.write_text(json.dumps(content))

    again = spice.simulate([rc_sweep(rc, name)], workers=1)[f"tests/spice/{name}"]
    assert (again.cached, again.loads) == (0, 1)
    assert again.values == first.values
    assert len(again.rejected) == 1 and str(entry) in again.rejected[0]


def test_an_entry_moved_to_another_key_is_refused(rc):
    sweep = rc_sweep(rc, "cache-moved", targets=(0.5, 0.25))
    first = spice.simulate([sweep], workers=1)[sweep.name]
    cache_entry(first, "p1").write_text(cache_entry(first, "p0").read_text())

    again = spice.simulate([rc_sweep(rc, "cache-moved", targets=(0.5, 0.25))], workers=1)[sweep.name]
    assert (again.cached, again.loads) == (1, 1)
    assert again.values == first.values
    assert str(cache_entry(first, "p1")) in again.rejected[0]


# ngspice's own settings and version

def test_a_user_spiceinit_does_not_move_a_number(tmp_path, monkeypatch):
    # gmin = 1e-4 moved the 01v8 PMOS |Vth| from 0.5516848 V to 0.551735 V when ngspice read it
    values = {}
    for label, init in (("clean", None), ("gmin", "option gmin=1e-4\n")):
        home = tmp_path / f"home-{label}"
        home.mkdir()
        if init:
            (home / ".spiceinit").write_text(init)
        monkeypatch.setenv("HOME", str(home))
        monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / f"cache-{label}"))
        values[label] = nbti.pmos_threshold("01v8", "tt", 105.0, 1.8)
    assert values["gmin"].vth == values["clean"].vth
    assert values["gmin"].key == values["clean"].key


def kit_delay_by_batch(folder: Path, deck: str, spiceinit: str | None) -> float:
    """The NAND2 case's delay from ngspice in batch mode, reading `spiceinit` as .spiceinit when given."""
    folder.mkdir()
    lines = "".join(f".{line}\n" for line in MEASURE.splitlines())
    (folder / "tb.sp").write_text(deck + lines + ".end\n")
    command = [spice.ngspice_command(), "-b", "tb.sp"]
    if spiceinit is None:
        command.insert(1, "-n")
    else:
        (folder / ".spiceinit").write_text(spiceinit)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    found = re.search(r"^tdelay\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found.group(1))


MEASURE = ("tran 1p 3n\n"
           "meas tran tdelay trig v(b) val=0.975 fall=1 targ v(y) val=0.975 rise=1\n")


def test_a_point_runs_under_the_kit_settings(tmp_path, monkeypatch):
    # The kit's spinit as a run folder's .spiceinit is the second simulation. Without its settings
    # ngspice clamps the ff pshort bin's A2 and this delay came out 6 % slower.
    folder = CASES / "nand2_ff"
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    header = spice.render(str(folder / "deck.sp"), models=spice.models_path(), netlist=folder / "netlist.sp")
    block = MEASURE + "print tdelay\nrusage trantime\ndestroy all\n"
    sweep = spice.Sweep("tests/spice/kit-settings", header, [spice.Point("p0", block, ["tdelay"])])
    spinit = (spice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit").read_text()

    # The three runs are apart, so they go side by side up to the cores we may use
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        ours = pool.submit(lambda: spice.simulate([sweep], workers=1)[sweep.name].values["p0"]["tdelay"])
        kit = pool.submit(kit_delay_by_batch, tmp_path / "kit", header, spinit)
        bare = pool.submit(kit_delay_by_batch, tmp_path / "bare", header, None)
    ours, kit, bare = ours.result(), kit.result(), bare.result()
    assert ours == pytest.approx(kit, rel=1e-4)
    assert abs(bare / kit - 1) > 0.02


def fake_ngspice(folder: Path, banner: str) -> Path:
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'BANNER'\n{banner}\nBANNER\n")
    path.chmod(0o755)
    return path


BANNER = """******
** ngspice-{release} : Circuit level simulation program
** Compiled with KLU Direct Linear Solver
** Creation Date: {date}
******"""


def test_the_version_is_read_in_full(version_cache, tmp_path, monkeypatch):
    command = fake_ngspice(tmp_path, BANNER.format(release="45.2", date="Thu Jan  1 00:00:01 UTC 1970"))
    monkeypatch.setenv("ARBTI_NGSPICE", str(command))
    assert spice.ngspice_version() == "ngspice-45.2"


def test_the_key_holds_the_whole_version_banner(version_cache, tmp_path, monkeypatch):
    keys = {}
    for release, date in (("45", "Thu Jan  1 00:00:01 UTC 1970"), ("45.2", "Thu Jan  1 00:00:01 UTC 1970"),
                          ("45.2", "Fri Jan  2 00:00:01 UTC 1970")):
        folder = tmp_path / f"{release}-{len(keys)}"
        folder.mkdir()
        monkeypatch.setenv("ARBTI_NGSPICE", str(fake_ngspice(folder, BANNER.format(release=release, date=date))))
        spice.ngspice_version.cache_clear()
        spice.ngspice_banner.cache_clear()
        keys[(release, date)] = spice.point_key("* deck", "op", "files")
    assert len(set(keys.values())) == 3


# Naming a failed point

def test_a_failed_point_is_named_by_its_title_and_the_meaning_of_the_missing_value():
    point = spice.Point("p0", "", ["d_r", "y_f"], title="arbti_nor2_01v8 at tt_025C_1v80, A to Y",
                        notes={"y_f": "settled output after the input fall"})
    sweep = spice.Sweep("tests/spice/titled", "* titled", [point])
    message = spice.parse_output("arbti_point p0\nd_r = 3e-11\n", sweep, DECK).errors["p0"]
    assert "arbti_nor2_01v8 at tt_025C_1v80, A to Y (point p0)" in message
    assert "no value for y_f (settled output after the input fall)" in message


# Declared fields

def test_a_sweep_takes_no_undeclared_field():
    sweep = spice.Sweep("tests/spice/fields", "* fields", [])
    sweep.session = "tests/spice/one-session"
    with pytest.raises(AttributeError):
        sweep.meaning = {}


# Progress and the process limit

def test_each_finished_sweep_is_reported_before_the_call_returns(rc):
    sweeps = [rc_sweep(rc, "progress-a"), rc_sweep(rc, "progress-b", targets=(0.5, 0.25))]
    seen = []
    with spice.Runner(2) as runner:
        runner.simulate(sweeps, on_done=lambda sweep, result: seen.append((sweep.name, len(result.values))))
    assert sorted(seen) == [("tests/spice/progress-a", 1), ("tests/spice/progress-b", 2)]


def test_a_runner_never_keeps_more_ngspice_processes_than_its_limit(rc, monkeypatch):
    live, most = set(), [0]
    opened, closed = spice.Session.__init__, spice.Session.close

    def open_counted(self, *arguments, **named):
        opened(self, *arguments, **named)
        live.add(id(self))
        most[0] = max(most[0], len(live))

    def close_counted(self):
        live.discard(id(self))
        closed(self)

    monkeypatch.setattr(spice.Session, "__init__", open_counted)
    monkeypatch.setattr(spice.Session, "close", close_counted)
    with spice.Runner(2) as runner:
        # Each sweep measures another level, so none comes from the cache
        for name, target in (("limit-a", 0.3), ("limit-b", 0.4), ("limit-c", 0.6)):
            result = runner.simulate([rc_sweep(rc, name, targets=(target,))])[f"tests/spice/{name}"]
            assert result.errors == {}
        assert len(runner.sessions) <= 2
    assert most[0] == 2
    assert live == set()


def test_sessions_opening_side_by_side_stay_within_the_limit(rc, monkeypatch):
    live, most = set(), [0]
    lock = threading.Lock()
    opened, closed = spice.Session.__init__, spice.Session.close

    def open_slowly(self, *arguments, **named):
        # Both pool threads claim their place before either process exists
        time.sleep(0.5)
        opened(self, *arguments, **named)
        with lock:
            live.add(id(self))
            most[0] = max(most[0], len(live))

    def close_counted(self):
        with lock:
            live.discard(id(self))
        closed(self)

    monkeypatch.setattr(spice.Session, "__init__", open_slowly)
    monkeypatch.setattr(spice.Session, "close", close_counted)
    with spice.Runner(2) as runner:
        first = [rc_sweep(rc, "side-a", targets=(0.3,)), rc_sweep(rc, "side-b", targets=(0.4,))]
        second = [rc_sweep(rc, "side-c", targets=(0.6,)), rc_sweep(rc, "side-d", targets=(0.7,))]
        for sweeps in (first, second):
            results = runner.simulate(sweeps)
            assert all(result.errors == {} for result in results.values())
        assert sorted(runner.sessions) == ["tests/spice/side-c", "tests/spice/side-d"]
    assert most[0] == 2
    assert live == set()


def test_a_session_whose_start_failed_holds_no_place(rc, monkeypatch):
    closed = spice.Session.close

    def refuse(self):
        closed(self)
        raise OSError("the old process could not be closed")

    with spice.Runner(1) as runner:
        runner.simulate([rc_sweep(rc, "place-a", targets=(0.3,))])
        monkeypatch.setattr(spice.Session, "close", refuse)
        with pytest.raises(OSError):
            runner.simulate([rc_sweep(rc, "place-b", targets=(0.4,))])
        monkeypatch.setattr(spice.Session, "close", closed)
        result = runner.simulate([rc_sweep(rc, "place-c", targets=(0.6,))])["tests/spice/place-c"]
        assert result.errors == {} and list(runner.sessions) == ["tests/spice/place-c"]


@pytest.mark.parametrize("asked", ["3", "64", "1000"])
def test_the_job_count_never_exceeds_the_cores(monkeypatch, asked):
    monkeypatch.setattr(spice, "cores", lambda: 2)
    monkeypatch.setenv("ARBTI_JOBS", asked)
    assert spice.jobs() == 2
    assert spice.process_limit(None) == 2
    assert spice.process_limit(int(asked)) == 2


def test_a_job_count_below_the_cores_is_kept(monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 8)
    monkeypatch.setenv("ARBTI_JOBS", "3")
    assert spice.jobs() == 3
    assert spice.process_limit(5) == 5


def test_an_ngspice_session_runs_one_thread(tmp_path, monkeypatch):
    # ngspice's BSIM4 runs two OpenMP threads unless num_threads says otherwise
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    header = spice.render("pmos_op.sp", models=spice.models_path(), process="tt", temperature=25,
                          vdd=1.8, pmos="sky130_fd_pr__pfet_01v8", width=1.0, length=0.15)
    session = spice.Session("tests/spice/threads", header, tmp_path / "run")
    try:
        block = "\n".join(["tran 1p 200p", "print v(d)[0]", "destroy all"])
        result = session.run(spice.Sweep("tests/spice/threads", header, [spice.Point("p0", block, [])]))
        assert result.errors == {}
        threads = list(Path(f"/proc/{session.process.pid}/task").iterdir())
        assert len(threads) == 1
    finally:
        session.close()


def test_runners_of_one_run_read_each_tree_once(rc, monkeypatch):
    read = []
    digest = spice.tree_digest
    monkeypatch.setattr(spice, "tree_digest", lambda path: read.append(path) or digest(path))
    trees = {}
    for name in ("shared-a", "shared-b"):
        with spice.Runner(1, trees) as runner:
            runner.simulate([rc_sweep(rc, name)])
    assert read == [rc / "netlist.sp"]


# The point cache folder

@pytest.mark.parametrize("setting", ["", "  "])
def test_a_cache_setting_that_names_no_folder_fails(monkeypatch, setting):
    monkeypatch.setenv("ARBTI_CACHE", setting)
    with pytest.raises(spice.SpiceError, match="ARBTI_CACHE is set but names no folder"):
        spice.run_folders()


def test_the_cache_is_the_folder_named_or_build_cache(monkeypatch, tmp_path):
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "points"))
    assert spice.cache_dir() == tmp_path / "points"
    monkeypatch.delenv("ARBTI_CACHE")
    assert spice.cache_dir() == spice.BUILD / "cache"
