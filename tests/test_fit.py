import math
import random
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from arbti import cells, config, fit, spice

CASES = Path(__file__).parent / "cases" / "fit"
KNOWN = fit.Model(k=2.5, cp=0.006, vth0=0.72, alpha=1.3, sensitivity=1.2, decay=1.4, curvature=1.2,
                  curvature_slope=-0.6, vdd_ref=1.8)
FALL = fit.Model(k=1.6, cp=0.008, vth0=0.6, alpha=1.1, sensitivity=-0.01, decay=0.0, curvature=0.0,
                 curvature_slope=0.0, vdd_ref=1.8)
START = {"k": 1, "cp": 0.001, "vth0": 0.5, "alpha": 1.3, "sensitivity": 1.0, "decay": 0.0, "curvature": 1.0,
         "curvature_slope": 0.0}


def synthetic(model: fit.Model, count: int, seed: int) -> list[tuple[float, float, float]]:
    return fit.draw(count, seed, (1.60, 1.95), 0.2, (0.03, 0.3))


CORNERS = [(1.60, 0.2, 0.03), (1.60, 0.2, 0.3), (1.95, 0.2, 0.03), (1.95, 0.2, 0.3)]


def synthetic_frame(model: fit.Model, fall: fit.Model, delvto_scale: float = 1.0) -> pd.DataFrame:
    rows = []
    for name, chosen in (("train", synthetic(model, fit.TRAIN_COUNT, fit.TRAIN_SEED)),
                         ("heldout", synthetic(model, fit.HELDOUT_COUNT, fit.HELDOUT_SEED)),
                         ("corner", CORNERS)):
        for index, (vdd, shift, load) in enumerate(chosen):
            row = {"set": name, "index": index, "vdd": vdd, "shift": shift, "load": load, "key": "k"}
            for edge, each in (("rise", model), ("fall", fall)):
                row[f"{edge}_fresh"] = float(each.delay(vdd, 0.0, load))
                row[f"{edge}_aged"] = float(each.delay(vdd, shift, load))
                row[f"{edge}_delvto"] = row[f"{edge}_aged"] * delvto_scale if name == "heldout" else math.nan
            rows.append(row)
    return pd.DataFrame(rows, columns=list(fit.COLUMNS))


# The model and its fit

def fitted_to(model: fit.Model) -> fit.Model:
    """The fit of a rising edge to 160 synthetic samples of a known model, fresh and aged."""
    samples = synthetic(model, 160, 5)
    vdd = np.array([s[0] for s in samples] * 2)
    shift = np.array([0.0] * 160 + [s[1] for s in samples])
    load = np.array([s[2] for s in samples] * 2)
    delay = model.delay(vdd, shift, load)
    return fit.fit_model(vdd, shift, load, delay, fit.start_values("rise", 1.8, load, delay, vdd), 1.8)


def test_fit_recovers_known_parameters():
    model = fitted_to(KNOWN)
    for name in fit.NAMES:
        assert getattr(model, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4), name
    assert model.at_bounds == []


def test_a_parameter_that_ends_at_a_bound_of_the_fit_is_named():
    # An alpha of 3.5 lies past the fit's bound of 3
    model = fitted_to(fit.Model(**dict(KNOWN.values(), alpha=3.5)))
    assert model.alpha == pytest.approx(3.0) and "alpha" in model.at_bounds


def test_ratio_and_first_order_by_hand():
    # At the reference supply S = c = 1.2, so the ratio is 1 / (1 - 1.2 * 0.165)
    assert float(KNOWN.ratio(1.8, 0.165)) == pytest.approx(1 / 0.802, rel=1e-12)
    assert float(KNOWN.first_order(1.8, 0.165)) == pytest.approx(0.198, abs=1e-12)
    # At 1.9 V, S = 1.2 exp(-0.14) = 1.043230 and c = 1.2 - 0.06 = 1.14: (1 - 0.1881)^(-S / c)
    assert float(KNOWN.ratio(1.9, 0.165)) == pytest.approx(1.210084, abs=1e-6)
    assert float(KNOWN.first_order(1.9, 0.165)) == pytest.approx(0.172133, abs=1e-6)
    # The fresh delay is equation (3): 2.5 (0.1 + 0.006) 1.8 / 1.08^1.3
    assert float(KNOWN.delay(1.8, 0.0, 0.1)) == pytest.approx(0.477 / 1.08 ** 1.3, rel=1e-12)


def test_a_ratio_without_curvature_is_the_exponential_of_the_first_order():
    flat = fit.Model(k=1, cp=0, vth0=0.5, alpha=1.3, sensitivity=0.9, decay=0.0, curvature=0.0, curvature_slope=0.0,
                     vdd_ref=1.8)
    assert float(flat.ratio(1.8, 0.2)) == pytest.approx(math.exp(0.18), rel=1e-12)
    assert float(flat.ratio(1.8, 0.0)) == 1.0


def test_a_ratio_past_the_overdrive_is_not_a_number():
    # c dVth = 1.2 * 0.9 passes 1, where the overdrive X = 1 / c is used up
    assert math.isnan(float(KNOWN.ratio(1.8, 0.9)))


def test_fit_refuses_bad_delays():
    with pytest.raises(fit.FitError, match="finite and positive"):
        fit.fit_model([1.8] * 8, [0.0] * 8, [0.1] * 8, [0.3, 0.3, 0.3, -0.1, 0.3, 0.3, 0.3, 0.3], START, 1.8)
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_model([1.8], [0.0], [0.1], [0.3], START, 1.8)


def test_analyse_publishes_a_model_made_from_itself():
    item = fit.setup("01v8", "tt_025C_1v80", 0.165)
    region = {"load_low": 0.03, "load_high": 0.3}
    found = fit.analyse(item, synthetic_frame(KNOWN, FALL), region)
    rise = found["edges"]["rise"]
    assert rise["published"] and rise["proof"]["passed"]
    assert abs(rise["proof"]["worst_error"]) < 1e-5
    assert rise["model"]["alpha"] == pytest.approx(1.3, rel=1e-4)
    assert rise["alpha_in_range"]
    assert rise["delvto"]["worst_ps"] == 0.0
    assert found["edges"]["fall"]["model"]["sensitivity"] == pytest.approx(-0.01, abs=1e-4)


def test_analyse_counts_the_samples():
    frame = synthetic_frame(KNOWN, FALL)
    with pytest.raises(fit.FitError, match="159 training"):
        fit.analyse(fit.setup("01v8", "tt_025C_1v80", 0.165), frame.drop(index=3), {})
    with pytest.raises(fit.FitError, match="3 corner"):
        fit.analyse(fit.setup("01v8", "tt_025C_1v80", 0.165), frame.drop(index=len(frame) - 1), {})


def test_the_domain_corners_are_both_ends_of_supply_and_load_at_the_largest_shift():
    item = fit.setup("01v8", "tt_025C_1v80", 0.165)
    region = {"vdd_low": 1.6, "vdd_high": 1.95, "load_low": 0.1, "load_high": 0.3}
    assert fit.domain_corners(item, region) == [(1.6, 0.198, 0.1), (1.6, 0.198, 0.3), (1.95, 0.198, 0.1),
                                                (1.95, 0.198, 0.3)]


@pytest.mark.parametrize("error, published", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_an_edge_that_misses_at_a_domain_corner_is_left_out(error, published):
    # The aged delay of one corner is set so that the model's ratio lies `error` from the simulated one
    frame = synthetic_frame(KNOWN, FALL)
    row = frame.index[(frame["set"] == "corner") & (frame["index"] == 2)][0]
    vdd, shift = frame.at[row, "vdd"], frame.at[row, "shift"]
    frame.at[row, "rise_aged"] = frame.at[row, "rise_fresh"] * (float(KNOWN.ratio(vdd, shift)) - error)
    rise = fit.analyse(fit.setup("01v8", "tt_025C_1v80", 0.165), frame, {"load_low": 0.03, "load_high": 0.3})[
        "edges"]["rise"]
    assert rise["proof"]["passed"]
    assert rise["corners"]["passed"] is published and rise["published"] is published
    assert rise["corners"]["worst_point"] == "corner/002"
    assert rise["corners"]["worst_error"] == pytest.approx(error, abs=2e-5)
    assert rise["corners"]["worst_sample"] == {"vdd": 1.95, "shift": 0.2, "load": 0.03}


# Held-out proof

def test_proof_passes_at_the_bound_and_fails_just_past():
    inside = fit.proof(["a", "b"], [1.2099, 1.1000], [1.2000, 1.1000])
    assert inside["passed"] and inside["misses"] == 0
    past = fit.proof(["a", "b"], [1.2101, 1.1000], [1.2000, 1.1000])
    assert not past["passed"] and past["misses"] == 1
    assert past["worst_point"] == "a" and past["worst_error"] == pytest.approx(0.0101)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_proof_picks_the_worst_in_any_order(order):
    labels = ["low", "high", "small"]
    predicted = [1.100, 1.300, 1.200]
    measured = [1.107, 1.296, 1.201]
    picked = fit.proof([labels[i] for i in order], [predicted[i] for i in order], [measured[i] for i in order])
    assert picked["worst_point"] == "low"
    assert picked["worst_error"] == pytest.approx(-0.007)


def test_proof_refuses_missing_or_garbled_ratios():
    with pytest.raises(fit.FitError, match="one prediction"):
        fit.proof(["a"], [1.1, 1.2], [1.1])
    with pytest.raises(fit.FitError, match="not a number"):
        fit.proof(["a"], [float("nan")], [1.1])
    with pytest.raises(fit.FitError, match="one prediction"):
        fit.proof([], [], [])


# First-order limit

def test_first_order_limit_stops_before_the_first_miss():
    shifts = [0.02, 0.05, 0.08, 0.11, 0.14]
    errors = [0.001, -0.004, 0.0101, -0.002, -0.03]
    found = fit.first_order_limit(shifts, errors)
    assert found["limit"] == 0.05 and found["first_miss"] == 0.08
    assert found["worst_error"] == -0.03
    pairs = list(zip(shifts, errors))
    random.Random(3).shuffle(pairs)
    again = fit.first_order_limit([s for s, _ in pairs], [e for _, e in pairs])
    assert again == found


def test_first_order_limit_without_a_miss_reaches_the_largest_shift():
    found = fit.first_order_limit([0.1, 0.0, 0.05], [0.01, 0.0, -0.01])
    assert found["limit"] == 0.1 and found["first_miss"] is None


def test_first_order_limit_refuses_garbled_errors():
    with pytest.raises(fit.FitError):
        fit.first_order_limit([0.1], [float("nan")])


# Domain from the pilot grid

def pilot_frame(ratio_at) -> pd.DataFrame:
    rows = []
    for vdd in (1.40, 1.60, 1.80, 1.95):
        for load in (0.001, 0.003, 0.010, 0.030, 0.100, 0.300):
            for shift in (0.066, 0.132, 0.198):
                rows.append({"set": "pilot", "index": len(rows), "vdd": vdd, "shift": shift, "load": load,
                             "rise_fresh": 1.0, "fall_fresh": 1.0, "rise_aged": ratio_at(vdd, shift, load),
                             "fall_aged": 0.999})
    return pd.DataFrame(rows)


def test_domain_keeps_the_starting_loads_within_the_bound():
    frame = pilot_frame(lambda vdd, shift, load: 1.2 + (0.0099 if load == 0.03 else 0.0) + (0.5 if load < 0.03 else 0))
    found = fit.domain(frame, (1.60, 1.95), (0.03, 0.3))
    assert found["load_low"] == 0.03 and found["spread_inside"] == pytest.approx(0.0099)
    assert found["spread_all_loads"] == pytest.approx(0.5)


def test_domain_moves_up_when_the_spread_is_just_past_the_bound():
    frame = pilot_frame(lambda vdd, shift, load: 1.2 + (0.0101 if load == 0.03 and vdd == 1.8 else 0.0))
    found = fit.domain(frame, (1.60, 1.95), (0.03, 0.3))
    assert found["load_low"] == 0.1
    assert found["spread_start"] == pytest.approx(0.0101)
    assert found["spread_start_at"] == (1.8, 0.066, "rise")


def test_domain_ignores_supplies_below_the_range_but_reports_them():
    frame = pilot_frame(lambda vdd, shift, load: 1.2 + (0.05 if vdd == 1.4 and load == 0.3 else 0.0))
    found = fit.domain(frame, (1.60, 1.95), (0.03, 0.3))
    assert found["load_low"] == 0.03
    assert found["spread_below_vdd"] == pytest.approx(0.05)


def test_domain_without_a_load_dominated_range_fails():
    frame = pilot_frame(lambda vdd, shift, load: 1.2 + load)
    with pytest.raises(fit.FitError, match="no load range"):
        fit.domain(frame, (1.60, 1.95), (0.03, 0.3))


@pytest.mark.parametrize("values", [(0.002, 0.009), (0.009, 0.002)])
def test_worst_spread_in_either_order(values):
    found = {(1.6, 0.1, "rise"): values[0], (1.8, 0.1, "rise"): values[1]}
    value, where = fit.worst_spread(found)
    assert value == 0.009 and where == ((1.6, 0.1, "rise") if values[0] == 0.009 else (1.8, 0.1, "rise"))


# Samples

def test_draws_are_fixed_in_range_and_apart():
    first = fit.draw(40, fit.HELDOUT_SEED, (1.6, 1.95), 0.198, (0.1, 0.3))
    assert first == fit.draw(40, fit.HELDOUT_SEED, (1.6, 1.95), 0.198, (0.1, 0.3))
    assert not set(first) & set(fit.draw(160, fit.TRAIN_SEED, (1.6, 1.95), 0.198, (0.1, 0.3)))
    for vdd, shift, load in first:
        assert 1.6 <= vdd <= 1.95 and 0 <= shift <= 0.198 and 0.1 <= load <= 0.3
    # Latin hypercube: one sample in each of the 40 strata of every axis
    strata = sorted(int((math.log(load) - math.log(0.1)) / (math.log(3) / 40)) for _, _, load in first)
    assert strata == list(range(40))


def test_sample_file_round_trip(tmp_path):
    frame = fit.read_samples(CASES / "samples.csv")
    assert list(frame["set"]) == ["pilot", "train", "train", "heldout"]
    path = fit.write_samples(tmp_path / "samples.csv", frame.to_dict("records"))
    again = fit.read_samples(path)
    assert again["rise_delvto"].iloc[3] == pytest.approx(0.7151)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_samples(tmp_path / "samples.csv")


@pytest.mark.parametrize("old, new, message", [
    ("0.4101", "0.41o1", "not a number"),
    ("train,1,1.9", "train,1,inf", "finite and positive"),
    ("0.3099", "-0.3099", "finite and positive"),
    ("0.7151,", ",", "lacks its rise_delvto"),
    ("heldout,0", "held,0", "unknown sample set"),
    (",fall_delvto", "", "lacks the column"),
    ("3.12345", "3.1234x", "column window_rise holds '3.1234x', not a number"),
    ("7.65432", "-7.65432", "column window_fall must be finite and positive"),
    ("9.87654", "", "column window_rise must be finite and positive"),
    (",window_fall", "", "lacks the column"),
    ("0.4604", "", "column rise_aged_transition must be finite and positive"),
    (",fall_aged_transition", "", "18 fields, the header 17"),
])
def test_garbled_sample_file_fails(tmp_path, old, new, message):
    text = (CASES / "samples.csv").read_text()
    assert old in text
    path = tmp_path / "samples.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(fit.FitError, match=message):
        fit.read_samples(path)


def test_sample_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_bytes(b"\xff\xfe\x00garbage\x00")
    with pytest.raises(fit.FitError):
        fit.read_samples(path)


def test_delvto_difference_picks_the_worst_in_either_order():
    frame = fit.read_samples(CASES / "samples.csv")
    found = fit.delvto_difference(frame, "rise")
    assert found["worst_ps"] == pytest.approx(4.2)
    assert found["worst_percent"] == pytest.approx(4.2 / 710.9 * 100)
    rows = pd.concat([frame, frame.iloc[[3]].assign(index=1, rise_aged=0.5, rise_delvto=0.49)])
    for ordered in (rows, rows.iloc[::-1]):
        found = fit.delvto_difference(ordered, "rise")
        assert found["worst_percent"] == pytest.approx(-2.0) and found["worst_point"] == 1


# Setup and decks

def test_every_flavour_has_a_fit_setup_and_an_inverter():
    for name, flavour in config.flavours().items():
        item = fit.setup(name, "tt_025C_1v80", 0.2)
        assert item.vdd_range == tuple(flavour["fit_vdd"]) and item.shift_max == pytest.approx(0.24)
        assert item.pilot_vdd[0] < item.vdd_range[0] and item.pilot_vdd[-1] == item.vdd_range[1]
        assert item.load_range[1] == item.pilot_loads[-1]
        text = cells.netlist_text("inv", name, None, "test")
        assert f"{flavour['pmos']} w={flavour['pmos_w']:g} l={flavour['pmos_l']:g}" in text
        assert f"{flavour['nmos']} w={flavour['nmos_w']:g} l={flavour['nmos_l']:g}" in text
    high = fit.setup("g5v0d10v5", "tt_025C_1v80", 0.25)
    assert high.corner["name"] == "tt_025C_3v30" and high.corner["vdd"] == 3.3
    assert high.load_range == (0.09, 0.9)


def test_setup_refuses_an_aged_corner_and_a_bad_shift():
    with pytest.raises(config.ConfigError):
        fit.setup("01v8", "tt_025C_1v80_nbti10y", 0.165)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.setup("01v8", "tt_025C_1v80", float("nan"))
    with pytest.raises(config.ConfigError, match="nokit"):
        fit.setup("nokit", "tt_025C_1v80", 0.165)


def test_held_out_point_restores_the_shift_and_delvto():
    item = fit.setup("01v8", "tt_025C_1v80", 0.165)
    point = fit.sample_point(item, "heldout/000", 1.8, 0.1,
                             [("fresh", 0.0, "fresh"), ("aged", 0.165, "aged"), ("delvto", 0.165, "delvto")])
    lines = point.block.splitlines()
    instance = "@m.xdut.xmp_a.msky130_fd_pr__pfet_01v8[delvto]"
    assert lines.index(f"alter {instance} = kit_delvto - 0.165") < lines.index(f"alter {instance} = kit_delvto")
    # Each run sets the source first and returns it to zero after
    assert lines.count("alter @v.xdut.vnbti_mp_a[dc] = 0") == 4
    assert lines.count("rusage trantime") == 3
    assert "rise_delvto" in point.expects and "kit_delvto" in point.expects


# A second simulation at one point

def test_delvto_agrees_with_the_gate_source_at_one_point(tmp_path, monkeypatch):
    """The aged rise by the gate source and by delvto, 01v8 inverter at 1.8 V into 0.1 pF.

    The two methods differed by 0.014 in the ratio here when this test was written, because
    BSIM4's mobility sees the higher threshold of delvto and not the raised gate. A shift on the
    wrong device, a factor of two or a swapped edge moves the ratio by 0.2 or more.
    """
    if shutil.which(spice.ngspice_command()) is None:
        pytest.fail("ngspice is not on PATH; this check cannot run")
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    item = fit.setup("01v8", "tt_025C_1v80", 0.165)
    fit.prepare(item, tmp_path)
    runs = [("fresh", 0.0, "fresh"), ("aged", 0.165, "aged"), ("delvto", 0.165, "delvto")]
    point = fit.sample_point(item, "heldout/000", 1.8, 0.1, runs)
    result = spice.simulate([spice.Sweep("tests/fit/one", item.header, [point])], workers=1)["tests/fit/one"]
    assert not result.errors
    values = result.values["heldout/000"]
    assert values["kit_delvto"] == 0.0
    gate = values["rise_aged"] / values["rise_fresh"]
    delvto = values["rise_delvto"] / values["rise_fresh"]
    assert 1.15 < gate < 1.35
    assert abs(delvto - gate) < 0.03
    assert abs(values["fall_aged"] / values["fall_fresh"] - 1) < 0.01
    assert abs(values["fall_delvto"] / values["fall_fresh"] - 1) < 0.01


# Settling and the flavour's fit data

@pytest.mark.parametrize("low, high, problem", [
    (0.017, 1.783, None),
    (0.0181, 1.79, "not settled low"),
    (0.0, 1.7819, "not settled high"),
])
def test_an_output_must_settle_within_one_percent(low, high, problem):
    found = fit.settled({"low_aged": low, "high_aged": high}, "aged", 1.8)
    assert (found is None) if problem is None else (problem in found)


@pytest.mark.parametrize("key, value, message", [
    ("fit_load", [0.3, 0.03], "two increasing"),
    ("fit_load", None, "two increasing"),
    ("pilot_vdd", [1.4, 1.6, 1.8], "4 increasing"),
    ("pilot_loads", [0.001, 0.003, 0.01, 0.03, 0.1, "0.3"], "6 increasing"),
])
def test_garbled_fit_data_of_a_flavour_fails(monkeypatch, key, value, message):
    flavour = dict(config.flavour("01v8"), **{key: value})
    monkeypatch.setattr(config, "flavour", lambda name: flavour)
    with pytest.raises(fit.FitError, match=message):
        fit.setup("01v8", "tt_025C_1v80", 0.165)
