import math
import shutil
from pathlib import Path

import pytest

from arbti import spice

CASES = Path(__file__).parent / "cases" / "spice"

# The RC stage: 10 squares of 1 kohm into 1 pF, so the 50 % delay of a step is ln 2 * RC.
RC_DELAY = math.log(2) * 10e3 * 1e-12


@pytest.fixture
def version_cache():
    spice.ngspice_version.cache_clear()
    yield
    spice.ngspice_version.cache_clear()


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
