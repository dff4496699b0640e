"""Settle windows of the fit's samples, sized from the pilot grid, and the reruns of unsettled points."""

import math
import shutil
from pathlib import Path

import pytest

from arbti import characterise, fit, spice

CASES = Path(__file__).parent / "cases" / "fit"
VDDS = (1.40, 1.60, 1.80, 1.95)
LOADS = (0.001, 0.003, 0.010, 0.030, 0.100, 0.300)
SHIFTS = (0.066, 0.132, 0.198)


def item_01v8() -> fit.Setup:
    return fit.setup("01v8", "tt_025C_1v80", 0.165)


def flat_table(response: float = 1.0) -> dict:
    """Responses of every pilot place, all equal, fresh at shift 0."""
    return {(vdd, shift, load): {"rise": response, "fall": response}
            for vdd in VDDS for shift in (0.0,) + SHIFTS for load in LOADS}


def sized(load: float, response: float) -> float:
    return fit.rounded(characterise.sized_window(fit.SLEW_NS, load, fit.SWING, response))


# Windows from the bracketing pilot points

@pytest.mark.parametrize("order", [0, 1])
def test_the_window_takes_the_slowest_bracketing_pilot_point_in_either_order(order):
    table = flat_table()
    # The sample at 1.7 V, shift 0.1 V, 0.05 pF lies between 1.6 and 1.8 V, 0.066 and 0.132 V, 0.03 and 0.1 pF
    slow, slower = (1.6, 0.132, 0.03), (1.8, 0.0, 0.1)
    if order:
        slow, slower = slower, slow
    table[slow] = {"rise": 2.0, "fall": 1.0}
    table[slower] = {"rise": 3.0, "fall": 1.0}
    # Slower still but outside the bracket: the next supply, shift and load
    table[(1.95, 0.132, 0.1)] = {"rise": 5.0, "fall": 5.0}
    table[(1.6, 0.198, 0.1)] = {"rise": 5.0, "fall": 5.0}
    table[(1.6, 0.132, 0.3)] = {"rise": 5.0, "fall": 5.0}
    windows = fit.sample_windows(item_01v8(), table, 1.7, 0.1, 0.05)
    # 0.083333 ns ramp and three responses: 9.08333 ns rising, 3.08333 ns falling
    assert windows == {"rise": sized(0.05, 3.0), "fall": sized(0.05, 1.0)}
    assert windows["rise"] == pytest.approx(9.08333, abs=1e-5)
    assert windows["fall"] == pytest.approx(3.08333, abs=1e-5)


def test_a_sample_on_a_pilot_value_takes_that_value_alone():
    table = flat_table()
    table[(1.6, 0.066, 0.1)] = {"rise": 2.0, "fall": 2.0}
    # The fresh run at shift 0 and the aged run on 0.132 V; 0.066 V lies beside neither
    assert fit.sample_windows(item_01v8(), table, 1.8, 0.132, 0.1)["rise"] == sized(0.1, 1.0)
    # Six-digit rounding past the top shift still lies on it
    table[(1.8, 0.198, 0.1)] = {"rise": 2.5, "fall": 1.0}
    assert fit.sample_windows(item_01v8(), table, 1.8, 0.1980001, 0.1)["rise"] == sized(0.1, 2.5)


def test_a_fresh_run_reads_the_pilot_fresh_run():
    table = flat_table()
    table[(1.8, 0.0, 0.1)] = {"rise": 1.0, "fall": 4.0}
    assert fit.sample_windows(item_01v8(), table, 1.8, 0.1, 0.1)["fall"] == sized(0.1, 4.0)


def test_a_slow_response_takes_the_present_window():
    windows = fit.sample_windows(item_01v8(), flat_table(50.0), 1.8, 0.1, 0.1)
    assert windows == {"rise": fit.present_window(0.1), "fall": fit.present_window(0.1)}
    assert not fit.short({"load": 0.1, "window_rise": windows["rise"], "window_fall": windows["fall"]})


@pytest.mark.parametrize("vdd, shift, load", [
    (1.39, 0.1, 0.05),
    (1.96, 0.1, 0.05),
    (1.7, 0.1981, 0.05),
    (1.7, 0.1, 0.31),
    (1.7, 0.1, 0.0009),
])
def test_a_sample_outside_the_pilot_grid_fails_with_its_flavour(vdd, shift, load):
    with pytest.raises(fit.FitError, match="flavour 01v8: the sample .* lies outside the pilot grid"):
        fit.sample_windows(item_01v8(), flat_table(), vdd, shift, load)


def test_a_pilot_grid_with_a_hole_fails():
    table = flat_table()
    del table[(1.6, 0.066, 0.03)]
    with pytest.raises(fit.FitError, match="01v8: the pilot grid lacks the point at 1.6 V"):
        fit.sample_windows(item_01v8(), table, 1.7, 0.1, 0.05)


# Responses of the pilot rows

def pilot_rows(delay_of=lambda vdd, shift, load: load * 2 / vdd) -> list[dict]:
    rows = []
    for vdd in VDDS:
        for load in LOADS:
            for shift in SHIFTS:
                row = {"set": "pilot", "index": len(rows), "vdd": vdd, "shift": shift, "load": load}
                for method, at in (("fresh", 0.0), ("aged", shift)):
                    for edge in fit.EDGES:
                        row[f"{edge}_{method}"] = delay_of(vdd, at, load) * (1 + at)
                        row[f"{edge}_{method}_transition"] = 1.5 * load / vdd
                rows.append(row)
    return rows


def test_the_sample_plan_sizes_every_sample_from_the_pilot():
    item = item_01v8()
    item.pilot = pilot_rows()
    rows = fit.sample_plan(item, {"vdd_low": 1.6, "vdd_high": 1.95, "load_low": 0.03, "load_high": 0.3})
    assert len(rows) == fit.TRAIN_COUNT + fit.HELDOUT_COUNT + fit.CORNER_COUNT
    corners = [row for row in rows if row["set"] == "corner"]
    assert [(row["vdd"], row["shift"], row["load"]) for row in corners] == [
        (1.6, 0.198, 0.03), (1.6, 0.198, 0.3), (1.95, 0.198, 0.03), (1.95, 0.198, 0.3)]
    # A corner lies on pilot values, so its window comes from that point alone
    assert corners[1]["window_rise"] == sized(0.3, 0.3 * 2 / 1.6 * 1.198 + 1.5 * 0.3 / 1.6)
    row = rows[0]
    vdds = [v for v in VDDS if v <= row["vdd"]][-1:] + [v for v in VDDS if v > row["vdd"]][:1]
    loads = [l for l in LOADS if l <= row["load"]][-1:] + [l for l in LOADS if l > row["load"]][:1]
    top = [s for s in SHIFTS if s > row["shift"]][0]
    # The slowest bracketing point is the lowest supply, the larger shift and the larger load
    response = (max(loads) * 2 / min(vdds) * (1 + top) + 1.5 * max(loads) / min(vdds))
    assert row["window_rise"] == row["window_fall"] == sized(row["load"], response)
    assert all(each["window_rise"] < fit.present_window(each["load"]) for each in rows)


def test_a_negative_pilot_delay_is_clipped_not_refused():
    item = item_01v8()
    item.pilot = pilot_rows(lambda vdd, shift, load: -0.05)
    table = fit.responses(item, item.pilot)
    assert table[(1.8, 0.0, 0.1)]["rise"] == pytest.approx(1.5 * 0.1 / 1.8, rel=1e-12)


@pytest.mark.parametrize("name, value", [("rise_aged_transition", math.nan), ("fall_fresh", None),
                                         ("rise_fresh_transition", 0.0)])
def test_a_garbled_pilot_response_fails_with_its_flavour(name, value):
    item = item_01v8()
    item.pilot = pilot_rows()
    item.pilot[5][name] = value
    with pytest.raises(fit.FitError, match="flavour 01v8: the pilot point at 1.4 V"):
        fit.sample_plan(item, {"load_low": 0.03, "load_high": 0.3})


def test_samples_without_a_pilot_fail():
    with pytest.raises(fit.FitError, match="01v8: no pilot grid"):
        fit.sample_plan(item_01v8(), {"load_low": 0.03, "load_high": 0.3})


# Decks

def test_each_edge_of_a_sample_runs_in_its_own_window():
    times = fit.window(0.1, {"rise": 2.5, "fall": 1.5})
    assert times["t2"] - times["t1"] == pytest.approx(1.5e-9, rel=1e-12)
    assert times["stop"] - times["t2"] == pytest.approx(2.5e-9, rel=1e-12)
    # The present window: two ramps, 0.5 ns and 200 ns per pF
    present = fit.window(0.1)
    assert present["t2"] - present["t1"] == pytest.approx((2 * 0.05 / 0.6 + 0.5 + 20.0) * 1e-9, rel=1e-6)
    assert present["stop"] - present["t2"] == pytest.approx(present["t2"] - present["t1"], rel=1e-12)


def test_the_pilot_measures_transitions_and_a_sample_does_not():
    item = item_01v8()
    pilot = fit.pilot_plan(item)
    assert pilot[0]["window_rise"] == fit.present_window(pilot[0]["load"])
    point = fit.points_of(item, pilot)["pilot/1.4V/0.001pF"][0]
    assert "rise_transition_s2" in point.expects and "fall_transition_fresh" in point.expects
    # 20 % and 80 % of 1.4 V, from the input fall on
    line = [each for each in point.block.splitlines() if each.startswith("meas tran rise_transition_fresh")][0]
    t2 = fit.window(0.001)["t2"]
    assert line == (f"meas tran rise_transition_fresh trig v(y) val=0.28 td={t2:.7g} rise=1"
                    f" targ v(y) val=1.12 td={t2:.7g} rise=1")
    sample = {"set": "train", "index": 0, "vdd": 1.8, "shift": 0.1, "load": 0.1, "window_rise": 2.5,
              "window_fall": 1.5}
    point = fit.points_of(item, [sample])["train/000"][0]
    assert not any("transition" in name for name in point.expects)
    assert "windows 1.5 ns falling and 2.5 ns rising" in point.title


# Reruns

def present_of(load: float) -> str:
    return f"windows {fit.present_window(load):.7g} ns falling"


class Runner:
    """Answers each point from a rule of its label and whether it ran in the present window."""

    def __init__(self, rule):
        self.rule, self.sessions, self.calls = rule, {}, []

    def simulate(self, sweeps, on_done=None):
        self.calls.append([(sweep.name, sweep.session, [point.label for point in sweep.points]) for sweep in sweeps])
        found = {}
        for sweep in sweeps:
            result = spice.SweepResult(sweep.name)
            for point in sweep.points:
                present = present_of(0.1) in point.title
                answer = self.rule(point.label, present)
                if answer == "fails":
                    result.errors[point.label] = f"{point.title}: no value for rise_aged"
                    continue
                vdd = float(point.title.split("Vdd ")[1].split(" V")[0])
                values = {}
                for name in point.expects:
                    kind = name.rsplit("_", 1)[0]
                    values[name] = {"low": 0.5 if answer == "unsettled" else 0.0, "high": vdd,
                                    "kit": 0.0}.get(kind, 0.5e-9)
                result.values[point.label] = values
                result.keys[point.label] = f"key {point.label} {present}"
                result.transients += 2
            found[sweep.name] = result
            self.sessions[sweep.session] = True
            if on_done:
                on_done(sweep, result)
        return found


RULES = {
    0: lambda present: "settled",
    1: lambda present: "settled" if present else "unsettled",
    2: lambda present: "settled" if present else "fails",
    3: lambda present: "unsettled",
    4: lambda present: "fails",
}


def rows_for_rerun() -> list[dict]:
    present = fit.present_window(0.1)
    rows = []
    for index in RULES:
        short = 3.0 if index != 3 else present
        rows.append({"set": "heldout" if index == 2 else "train", "index": index, "vdd": 1.8, "shift": 0.1,
                     "load": 0.1, "window_rise": short, "window_fall": 2.0 if index != 3 else present})
    return rows


def test_a_short_window_that_did_not_settle_or_failed_runs_again_in_the_present_window():
    item = item_01v8()
    runner = Runner(lambda label, present: RULES[int(label.split("/")[1])](present))
    lines = []
    found, stats = fit.measure({"01v8": item}, {"01v8": rows_for_rerun()}, runner, 2, "samples",
                               lambda text, **_: lines.append(text))
    rows, errors = found["01v8"]

    # Points 1, 2 and 4 ran again, in the sessions of the first round
    assert stats["reruns"] == {"01v8": 3} and item.reruns == 3
    assert sorted(label for _, _, labels in runner.calls[1] for label in labels) == \
        ["heldout/002", "train/001", "train/004"]
    assert {session for _, session, _ in runner.calls[1]} <= {session for _, session, _ in runner.calls[0]}
    assert "fit/01v8/samples: 3 point(s) run again with the present window" in "\n".join(lines)

    # Rows keep the window they were measured in
    windows = {row["index"]: (row["window_rise"], row["window_fall"]) for row in rows}
    present = fit.present_window(0.1)
    assert windows == {0: (3.0, 2.0), 1: (present, present), 2: (present, present)}
    assert all(row["key"].endswith("True") == (row["index"] != 0) for row in rows)

    # Unsettled in the present window, and failed in it after a short one: errors
    assert len(errors) == 2
    assert "train/003" in errors[0] and "not settled low" in errors[0]
    assert "train/004" in errors[1] and present_of(0.1) in errors[1] and "no value" in errors[1]


def test_a_window_just_short_of_the_present_one_reruns_and_the_present_one_does_not():
    present = fit.present_window(0.1)
    row = {"set": "train", "index": 0, "vdd": 1.8, "shift": 0.1, "load": 0.1, "window_rise": present,
           "window_fall": present}
    item = item_01v8()
    planned = fit.points_of(item, [row])
    result = spice.SweepResult("one", values={"train/000": {"low_fresh": 0.0181, "high_fresh": 1.8,
                                                            "low_aged": 0.0, "high_aged": 1.8}})
    assert fit.settle_reruns(item, planned, result) == {}
    just = dict(row, window_fall=fit.rounded(present - 1e-4))
    again = fit.settle_reruns(item, fit.points_of(item, [just]), result)
    assert again["train/000"][1][0]["window_fall"] == present
    # Settled within 1 % in a short window: no rerun
    result.values["train/000"]["low_fresh"] = 0.017
    assert fit.settle_reruns(item, fit.points_of(item, [just]), result) == {}


def test_a_pilot_point_that_does_not_settle_is_an_error():
    item = item_01v8()
    runner = Runner(lambda label, present: "unsettled" if label == "pilot/1.4V/0.1pF" else "settled")
    found, stats = fit.measure({"01v8": item}, {"01v8": fit.pilot_plan(item)}, runner, 2, "pilot", lambda *a, **k: None)
    rows, errors = found["01v8"]
    assert stats["reruns"] == {"01v8": 0} and len(runner.calls) == 1
    assert len(errors) == 1 and "pilot/1.4V/0.1pF" in errors[0]
    assert len(rows) == 4 * 6 * 3 - 3 and item.pilot == rows
    assert rows[0]["rise_fresh_transition"] == pytest.approx(0.5)


# The sample file

def test_windows_and_transitions_read_back(tmp_path):
    frame = fit.read_samples(CASES / "samples.csv")
    assert list(frame["window_rise"]) == [6.66667, 3.12345, 9.87654, 5.43219]
    assert frame["rise_aged_transition"].iloc[0] == pytest.approx(0.4604)
    samples = frame[frame["set"] != "pilot"].to_dict("records")
    path = fit.write_samples(tmp_path / "samples.csv", samples)
    header = [line for line in path.read_text().splitlines() if not line.startswith("#")][0]
    assert header.endswith("fall_delvto,window_rise,window_fall,key")
    assert list(fit.read_samples(path)["window_fall"]) == [2.45678, 7.65432, 4.32198]


# One sample in ngspice

def test_a_sized_window_gives_the_delays_of_the_present_one(tmp_path, monkeypatch):
    """The 01v8 inverter at 1.8 V into 0.1 pF: a pilot point, then a sample in windows sized from it.

    The aged-to-fresh ratio is what the fit proves against 0.01, so it must not move with the window.
    """
    if shutil.which(spice.ngspice_command()) is None:
        pytest.fail("ngspice is not on PATH; this check cannot run")
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    item = item_01v8()
    fit.prepare(item, tmp_path)
    present = fit.present_window(0.1)
    pilot = {"set": "pilot", "index": 0, "vdd": 1.8, "shift": 0.165, "load": 0.1, "tag": "s0",
             "window_rise": present, "window_fall": present}
    planned = fit.points_of(item, [pilot])
    label = "pilot/1.8V/0.1pF"

    # Both points run in one session, as the fit's own rounds do, so the models load once
    with spice.Runner(1) as runner:
        result = runner.simulate([spice.Sweep("tests/fit/pilot", item.header, [planned[label][0]], session="fit")])
        rows, errors = fit.measured_rows(item, planned, result["tests/fit/pilot"])
        assert not errors
        table = fit.responses(item, rows)
        windows = fit.sample_windows(item, table, 1.8, 0.165, 0.1)
        assert windows["rise"] < present / 3 and windows["fall"] < present / 3

        sample = {"set": "train", "index": 0, "vdd": 1.8, "shift": 0.165, "load": 0.1,
                  **{f"window_{edge}": windows[edge] for edge in fit.EDGES}}
        planned = fit.points_of(item, [sample])
        result = runner.simulate([spice.Sweep("tests/fit/sample", item.header, [planned["train/000"][0]],
                                              session="fit")])
    assert result["tests/fit/sample"].loads == 0
    assert fit.settle_reruns(item, planned, result["tests/fit/sample"]) == {}
    short, errors = fit.measured_rows(item, planned, result["tests/fit/sample"])
    assert not errors
    for edge in fit.EDGES:
        for method in ("fresh", "aged"):
            assert short[0][f"{edge}_{method}"] == pytest.approx(rows[0][f"{edge}_{method}"], rel=1e-4)
        ratio = short[0][f"{edge}_aged"] / short[0][f"{edge}_fresh"]
        assert ratio == pytest.approx(rows[0][f"{edge}_aged"] / rows[0][f"{edge}_fresh"], abs=1e-5)
