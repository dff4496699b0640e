"""Ctrl-C and SIGTERM stop a run: no cell is failed for it, no ngspice is left, nothing is written."""

import itertools
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from arbti import characterise, cli, flow, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "spice"

# Polls of 0.1 s: the wait for the first points covers two model loads on a busy machine, the
# wait for the exit covers reaping every session
POLL_SECONDS = 0.1
START_POLLS = 1200
EXIT_POLLS = 600

# python -m arbti with every output folder and the run folders moved under the test's own
DRIVER = """
import runpy, sys
from pathlib import Path
from arbti import cells, characterise, flow, spice
out = Path(sys.argv.pop(1))
flow.LIBRARIES, flow.REPORTS = out / "lib", out / "reports"
characterise.TABLES, cells.NETLISTS, spice.BUILD = out / "tables", out / "netlists", out / "build"
runpy.run_module("arbti", run_name="__main__")
"""


def processes() -> dict[int, dict]:
    """Every process's group, start time, name and working folder, from /proc; a zombie has no folder."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        try:
            cwd = os.readlink(entry / "cwd")
        except OSError:
            cwd = ""
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        found[int(entry.name)] = {"group": int(fields[2]), "start": fields[19], "name": name, "cwd": cwd}
    return found


def ngspice_under(folder: Path) -> dict[int, dict]:
    """ngspice processes that run in a folder below this one."""
    return {pid: each for pid, each in processes().items()
            if each["name"] == "ngspice" and each["cwd"].startswith(str(folder))}


def started_points(runs: Path, cell: str) -> bool:
    """True once a session of the cell has written ngspice's answers to its first points."""
    return any(log.stat().st_size > 0 for log in runs.glob(f"*{cell}/ngspice.log"))


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    """One point cache for the module; an interrupted sweep stores nothing, so points still run."""
    return tmp_path_factory.mktemp("cache")


def run_and_stop(out: Path, cache: Path, arguments: list[str], ready, signal_number: int, sent_to: str):
    """Start arbti, send the signal once ready(out) holds, check that no ngspice outlives it, and
    return its exit code, its output and its errors."""
    environment = dict(os.environ, ARBTI_CACHE=str(cache), ARBTI_JOBS="2", PYTHONUNBUFFERED="1")
    run = subprocess.Popen([sys.executable, "-c", DRIVER, str(out), *arguments], cwd=ROOT, env=environment,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True)
    texts = {}
    readers = [threading.Thread(target=lambda name, stream: texts.__setitem__(name, stream.read()),
                                args=(name, stream)) for name, stream in (("out", run.stdout), ("err", run.stderr))]
    for reader in readers:
        reader.start()
    try:
        for _ in range(START_POLLS):
            if run.poll() is not None or ready(out):
                break
            time.sleep(POLL_SECONDS)
        assert run.poll() is None, "arbti ended before it was stopped"
        assert ready(out), f"arbti was not ready within {START_POLLS} polls"
        sessions = ngspice_under(out)
        assert sessions, "no ngspice session was running when the signal was sent"

        # Ctrl-C reaches the whole foreground group; SIGTERM comes to the process alone
        if sent_to == "group":
            os.killpg(run.pid, signal_number)
        else:
            os.kill(run.pid, signal_number)
        for _ in range(EXIT_POLLS):
            if run.poll() is not None:
                break
            time.sleep(POLL_SECONDS)
        assert run.poll() is not None, f"arbti still ran {EXIT_POLLS} polls after the signal"
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
            run.wait()
            # Sessions have groups of their own, so a failed test kills them by their folder
            for pid in ngspice_under(out):
                os.kill(pid, signal.SIGKILL)
        for reader in readers:
            reader.join()

    # No ngspice left, by the sessions seen or by any process still working in the run folders
    now = processes()
    left = [pid for pid, each in sessions.items() if pid in now and now[pid]["start"] == each["start"]]
    assert left == [] and ngspice_under(out) == {}, f"ngspice left: {left or ngspice_under(out)}"
    assert not any(each["group"] == run.pid for each in now.values())
    return run.returncode, texts["out"], texts["err"]


@pytest.mark.parametrize("signal_number, sent_to", [(signal.SIGINT, "group"), (signal.SIGTERM, "process")],
                         ids=["ctrl-c", "sigterm"])
def test_a_stopped_characterisation_leaves_nothing(tmp_path, cache, signal_number, sent_to):
    out = tmp_path / "out"
    code, stdout, stderr = run_and_stop(out, cache, ["characterise", "--cells", "arbti_inv_01v8"],
                                        lambda out: started_points(out / "build" / "runs", "arbti_inv_01v8"),
                                        signal_number, sent_to)
    assert code == 128 + signal_number, stderr
    assert "arbti characterise: interrupted" in stderr
    assert "Traceback" not in stderr and "Traceback" not in stdout, stderr
    # A point cut by the stop is no failed point and no failed cell
    assert re.search(r"[1-9]\d* failed|failed:|no value for", stdout + stderr) is None, stdout

    # No table or Liberty of the interrupted run, and a report, if any, that names none
    written = sorted(path.relative_to(out).as_posix() for folder in ("tables", "lib")
                     for path in (out / folder).rglob("*") if path.is_file())
    assert written == []
    for path in (out / "reports").rglob("*.json"):
        report = json.loads(path.read_text())
        assert not report.get("libraries") and not report.get("tables") and "stats" not in report, path


def test_ctrl_c_while_the_models_load_stops_at_once(tmp_path):
    # The PMOS threshold of the shift is a session of its own, stopped here before its models are in
    out = tmp_path / "out"
    code, stdout, stderr = run_and_stop(out, tmp_path / "cache", ["shift", "--flavours", "01v8"],
                                        lambda out: ngspice_under(out) != {}, signal.SIGINT, "group")
    assert code == 130, stderr
    assert stderr.strip() == "arbti shift: interrupted" and stdout == ""


# The stop inside one process

@pytest.fixture
def stop(tmp_path, monkeypatch):
    """A stop flag and a register of live sessions of the test's own, and a point cache."""
    monkeypatch.setattr(spice, "_stopping", threading.Event())
    monkeypatch.setattr(spice, "_live", set())
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))


def rc_sweep(name: str, count: int) -> spice.Sweep:
    header = spice.render(str(CASES / "rc" / "deck.sp"), netlist=CASES / "rc" / "netlist.sp")
    block = "\n".join(["tran 10p 60n", "meas tran tdelay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
                       "print tdelay", "destroy all"])
    return spice.Sweep(f"tests/interrupt/{name}", header,
                       [spice.Point(f"p{number}", block, ["tdelay"]) for number in range(count)])


def test_an_interrupt_during_a_point_stops_the_sweep_and_reaps_ngspice(stop, monkeypatch):
    exchanges, processes_seen = itertools.count(1), []
    exchange = spice.Session._exchange

    def cut_fourth(self, block):
        # The fourth exchange of the two sessions, a point or a model load, meets a killed ngspice
        processes_seen.append(self.process)
        if next(exchanges) == 4:
            spice.interrupt()
        return exchange(self, block)

    monkeypatch.setattr(spice.Session, "_exchange", cut_fourth)
    sweeps = [rc_sweep("cut-a", 6), rc_sweep("cut-b", 6)]
    with pytest.raises(spice.Interrupted):
        with spice.Runner(2) as runner:
            runner.simulate(sweeps)
    spice.reap_interrupted()
    assert spice._live == set()
    assert all(process.returncode is not None for process in processes_seen)
    assert sorted(spice.cache_dir().rglob("*.json")) == []

    # Sessions start again once the stop is over
    monkeypatch.setattr(spice.Session, "_exchange", exchange)
    result = spice.simulate([rc_sweep("after", 1)], workers=1)["tests/interrupt/after"]
    assert result.errors == {} and len(result.values) == 1


def test_no_session_starts_once_the_run_is_stopped(stop, tmp_path):
    spice.interrupt()
    with pytest.raises(spice.Interrupted):
        spice.Session("tests/interrupt/late", "* late\n", tmp_path / "late")
    assert spice._live == set()
    with pytest.raises(spice.Interrupted):
        spice.simulate([rc_sweep("late", 1)], workers=1)


def test_a_point_cut_by_the_stop_fails_no_cell(stop):
    lines = []
    job = characterise.CellJob("arbti_inv_01v8", "inv", "01v8", [0.01, 1.5], [0.0005, 0.1],
                               [characterise.Variant("fresh", "tt_025C_1v80", Path("inv.sp"), header="* inv")])
    limits = characterise.thresholds({
        "slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
        "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0})

    class Cut(spice.Runner):
        def simulate(self, sweeps, on_done=None):
            # What a killed session used to give: an error that names no stop
            spice.interrupt()
            raise spice.SpiceError("deck.sp: ngspice ended with -9")

    progress = characterise.Progress(1, report=lambda text, **named: lines.append(text))
    with pytest.raises(spice.Interrupted):
        characterise.run_job(job, {"name": "tt_025C_1v80", "vdd": 1.8}, limits, Cut(1), progress)
    assert job.failure is None and lines == []


def test_an_interrupted_command_exits_130_without_a_traceback(stop, monkeypatch, capsys):
    def stopped(arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "run_pending", stopped)
    assert cli.main(["pending"]) == 130
    err = capsys.readouterr().err
    assert err.strip() == "arbti pending: interrupted"
