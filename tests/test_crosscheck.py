"""Derate cross-check: one derate per flavour against a testbench written apart from the characteriser.

These tests read the built tables, netlists, Liberty and SDC, so make check runs them after the
derates (pytest -m built); the plain test run leaves them out by the marker.
"""

import concurrent.futures
import json
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from arbti import cells, config, paths, spice

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = Path(__file__).parent / "cases" / "crosscheck" / "inverter_tb.sp"
CORNER = "tt_025C_1v80"
FLAVOURS = ("01v8", "01v8_lvt", "01v8_hvt", "g5v0d10v5")

# Polls of a batch run's thread count, 5 ms apart, enough for a model load on a busy machine
POLL_SECONDS = 0.005
BATCH_POLLS = 120_000

# The separate testbench starts from a DC point, the characteriser from its two-edge sequence;
# they differed by 0.8 % on the NOR2, and a derate under the wrong edge misses by about 17 %.
BOUND = 0.02


def built(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make derates first")
    return path


def inverter_derate(flavour: str) -> tuple[dict, dict]:
    """The rising-output derate of the flavour's inverter, and its library's entry of the report."""
    report = json.loads(built(ROOT / "build" / "reports" / f"derate-{CORNER}.json").read_text())
    corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])
    library = report["libraries"][f"arbti_{flavour}__{corner['name']}"]
    cell = cells.cell_name("inv", flavour)
    chosen = [each for each in library["derates"] if each["cell"] == cell and each["input_edge"] == "fall"]
    assert len(chosen) == 1, f"{cell} has {len(chosen)} derates under -fall"
    return chosen[0], library


def filled_testbench(flavour: str, netlist: Path, slew: float, load: float, aged_delay: float) -> str:
    """The separate testbench filled in for one inverter, input slew and load."""
    corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])
    ramp = slew / 0.6
    stop = 0.1 + ramp + 10 * aged_delay + 1.0
    return TESTBENCH.read_text().format(
        models=spice.models_path(), process=corner["process"], netlist=netlist.resolve(),
        temperature=corner["temperature"], vdd=corner["vdd"], start="0.1n", end=f"{0.1 + ramp:.9g}n",
        cell=cells.cell_name("inv", flavour), load=f"{load:.9g}p", step=f"{ramp / 50:.9g}n", stop=f"{stop:.9g}n",
        tran_stop=f"{stop * 1.01:.9g}n")


def run_batch(folder: Path) -> tuple[int, str, int]:
    """ngspice in batch mode on folder/tb.sp: its exit, its output, and the most threads that its
    process had at any poll while it ran."""
    log = folder / "tb.log"
    most = 0
    # Batch mode reads a deck before any command, so the kit's settings come in the folder's .spiceinit
    (folder / ".spiceinit").write_text(spice.KIT_SETTINGS + "\n")
    with open(log, "w") as output:
        run = subprocess.Popen([spice.ngspice_command(), "-b", "tb.sp"], cwd=folder, stdout=output,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               env={**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)})
        try:
            for _ in range(BATCH_POLLS):
                try:
                    most = max(most, len(os.listdir(f"/proc/{run.pid}/task")))
                except FileNotFoundError:
                    pass
                if run.poll() is not None:
                    break
                time.sleep(POLL_SECONDS)
            else:
                pytest.fail(f"{folder / 'tb.sp'}: ngspice still ran after {BATCH_POLLS} polls")
        finally:
            if run.poll() is None:
                run.kill()
                run.wait()
    return run.returncode, log.read_text(), most


def run_testbench(flavour: str, netlist: Path, slew: float, load: float, aged_delay: float, folder: Path) -> float:
    """The rising-output delay in ns from the separate testbench, run by ngspice in batch mode on one thread."""
    corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.sp").write_text(filled_testbench(flavour, built(netlist), slew, load, aged_delay))
    code, text, threads = run_batch(folder)
    values = dict(re.findall(r"^(rise_delay|settled)\s*=\s*(\S+)", text, re.MULTILINE))
    assert code == 0 and set(values) == {"rise_delay", "settled"}, text[-2000:]
    assert threads == 1, f"{folder / 'tb.sp'}: ngspice ran {threads} threads"
    assert float(values["settled"]) > 0.99 * corner["vdd"], f"output not settled: {values['settled']} V"
    return float(values["rise_delay"]) * 1e9


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Fresh and aged testbench runs of every flavour, side by side within the cores."""
    folder = tmp_path_factory.mktemp("crosscheck")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        for flavour in FLAVOURS:
            chosen, library = inverter_derate(flavour)
            fresh_corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])["name"]
            cell = cells.cell_name("inv", flavour)
            for label, corner in (("fresh", fresh_corner), ("aged", library["aged_corner"])):
                netlist = cells.netlist_path(corner, cell)
                jobs[(flavour, label)] = pool.submit(run_testbench, flavour, netlist, chosen["slew"], chosen["load"],
                                                     chosen["aged"], folder / flavour / label)
        return {key: job.result() for key, job in jobs.items()}


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_the_derate_matches_a_separate_testbench(runs, flavour):
    chosen, _ = inverter_derate(flavour)
    ratio = runs[(flavour, "aged")] / runs[(flavour, "fresh")]
    assert abs(ratio / chosen["value"] - 1) <= BOUND, (
        f"{flavour}: testbench ratio {ratio:.5f} against the derate {chosen['value']:.5f}")


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_opensta_derated_arc_matches_the_aged_testbench(runs, flavour, tmp_path):
    chosen, library = inverter_derate(flavour)
    cell = cells.cell_name("inv", flavour)
    timed = paths.sta_delays(ROOT / library["liberty"], ROOT / library["sdc"], cell, chosen["slew"],
                             chosen["load"], tmp_path)
    aged = runs[(flavour, "aged")]
    assert abs(timed["rise"] / aged - 1) <= BOUND, (
        f"{flavour}: OpenSTA {timed['rise'] * 1e3:.2f} ps against the aged testbench {aged * 1e3:.2f} ps")


def test_a_derate_under_the_wrong_edge_would_miss():
    """The -rise derate of the 01v8 inverter lies far from its -fall derate, so 2 % can tell them apart."""
    report = json.loads(built(ROOT / "build" / "reports" / f"derate-{CORNER}.json").read_text())
    found = {each["input_edge"]: each["value"] for each in report["libraries"]["arbti_01v8__tt_025C_1v80"]["derates"]
             if each["cell"] == "arbti_inv_01v8"}
    assert found["fall"] / found["rise"] - 1 > 5 * BOUND
