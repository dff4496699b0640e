import re
import threading
from pathlib import Path

import pytest

from arbti import between, cells, characterise, flow, spice
from arbti.characterise import CellJob, Variant

# Thresholds as the kit's sky130_fd_sc_hd header gives them
HEADER = {
    "slew_derate_from_library": 1.0,
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
LIMITS = characterise.thresholds(HEADER)
VDD = 1.8
CORNER = {"name": "tt_025C_1v80", "vdd": VDD}


# Index axes

def test_geometric_axis():
    axis = characterise.geometric(0.01, 1.5, 7)
    assert len(axis) == 7
    assert axis[0] == 0.01 and axis[-1] == 1.5
    ratio = 150 ** (1 / 6)
    for low, high in zip(axis, axis[1:]):
        assert high / low == pytest.approx(ratio, rel=1e-5)
    assert all(value == float(f"{value:.6g}") for value in axis)


def test_midpoints():
    assert characterise.midpoints([0.01, 0.1, 1.0]) == [0.055, 0.55]
    assert characterise.midpoints([0.5]) == []


def test_between_points_count_and_membership():
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1, 1.0]
    slew_mid, load_mid = [0.055, 0.55], [0.0055, 0.055, 0.55]
    found = characterise.between_points(slews, loads)

    # 2 x 4 on the slew midpoints, 3 x 3 on the load midpoints, 2 x 3 cell centres
    assert len(found) == 8 + 9 + 6
    assert len(set(found)) == len(found)
    expected = ({(s, l) for s in slew_mid for l in loads} | {(s, l) for s in slews for l in load_mid}
                | {(s, l) for s in slew_mid for l in load_mid})
    assert set(found) == expected
    assert not any(s in slews and l in loads for s, l in found)


def test_refine_adds_exactly_the_chosen_midpoints():
    axis = [0.01, 0.1, 1.0, 10.0]
    assert characterise.refine(axis, {0, 2}) == [0.01, 0.055, 0.1, 1.0, 5.5, 10.0]
    assert characterise.refine(axis, {1}) == [0.01, 0.1, 0.55, 1.0, 10.0]
    assert characterise.refine(axis, set()) == axis


# Bound of the between-point check

def test_within_the_percent_limit():
    # 5 % of 100 ps is 5 ps, above the 2 ps floor
    assert characterise.within(4.999, 100.0, 5.0, 2.0)
    assert characterise.within(-4.999, 100.0, 5.0, 2.0)
    assert not characterise.within(5.001, 100.0, 5.0, 2.0)
    assert not characterise.within(-5.001, 100.0, 5.0, 2.0)


def test_within_the_ps_limit():
    # 5 % of 20 ps is 1 ps, below the 2 ps floor
    assert characterise.within(1.999, 20.0, 5.0, 2.0)
    assert characterise.within(-1.999, 20.0, 5.0, 2.0)
    assert not characterise.within(2.001, 20.0, 5.0, 2.0)
    assert not characterise.within(-2.001, 20.0, 5.0, 2.0)


# Thresholds

def test_thresholds_as_fractions():
    assert LIMITS == {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                      "lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8}


@pytest.mark.parametrize("derate", [0.5, 0.99, 1.01])
def test_a_slew_derate_other_than_one_fails(derate):
    with pytest.raises(characterise.CharacteriseError, match="slew_derate_from_library"):
        characterise.thresholds({**HEADER, "slew_derate_from_library": derate})


@pytest.mark.parametrize("missing", ["slew_derate_from_library", "input_threshold_pct_rise",
                                     "slew_upper_threshold_pct_fall"])
def test_a_missing_threshold_fails(missing):
    header = {key: value for key, value in HEADER.items() if key != missing}
    with pytest.raises(characterise.CharacteriseError, match=missing):
        characterise.thresholds(header)


def test_unequal_rise_and_fall_slew_thresholds_fail():
    with pytest.raises(characterise.CharacteriseError, match="differ"):
        characterise.thresholds({**HEADER, "slew_lower_threshold_pct_fall": 30.0})


# Input ramp

def crossing(times: list[float], levels: list[float], level: float) -> float:
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"the ramp never crosses {level}")


@pytest.mark.parametrize("slew", [0.01, 0.1, 1.5])
def test_the_ramp_moves_from_20_to_80_percent_in_the_index_slew(slew):
    times = characterise.window(slew, 0.01, 0.6)
    values = characterise.pwl_values(0.0, VDD, times)
    t, v = values[0::2], values[1::2]
    rise = [(a, b) for a, b in zip(t, v) if a <= times["t1"] + times["ramp"]]
    fall = [(a, b) for a, b in zip(t, v) if a >= times["t2"]]
    for part in (rise, fall):
        ramp_t, ramp_v = [a for a, _ in part], [b for _, b in part]
        width = abs(crossing(ramp_t, ramp_v, 0.8 * VDD) - crossing(ramp_t, ramp_v, 0.2 * VDD))
        assert width == pytest.approx(slew * 1e-9, rel=1e-9)
    assert v[0] == 0.0 and v[-1] == 0.0
    assert max(v) == VDD


@pytest.mark.parametrize("slew, load", [(0.01, 0.1), (1.5, 0.0005)])
def test_ramp_times_strictly_increase_as_written_for_ngspice(slew, load):
    times = characterise.window(slew, load, 0.6)
    written = characterise.pwl_values(0.0, VDD, times)[0::2]
    assert all(b > a for a, b in zip(written, written[1:]))

    line = characterise.alter_lines("inv", {"A": (0.0, VDD)}, times, load)[0]
    numbers = [float(word) for word in re.search(r"= \[(.*)\]", line).group(1).split()]
    rendered = numbers[0::2]
    assert all(b > a for a, b in zip(rendered, rendered[1:]))


# Decks of one point

@pytest.mark.parametrize("kind, pin", [("inv", "A"), ("nand2", "A"), ("nand2", "B"), ("nor2", "A"),
                                       ("nor2", "B")])
def test_a_transient_point_prints_what_it_expects(kind, pin):
    for side in cells.sensitising(kind, pin):
        point = characterise.transient_point(kind, pin, side, 0.1, 0.01, VDD, LIMITS)
        lines = point.block.splitlines()
        measured = [line.split()[2] for line in lines if line.startswith("meas tran ")]
        printed = [line.split()[1] for line in lines if line.startswith("print ")]
        assert printed == point.expects
        assert sorted(measured) == sorted(point.expects)
        assert len(point.expects) == 14


def test_the_threshold_charge_ends_where_the_input_crosses_its_threshold():
    limits = dict(LIMITS, input_rise=0.4, input_fall=0.3)
    times = characterise.window(0.1, 0.01, 0.6)
    block = characterise.transient_point("inv", "A", {}, 0.1, 0.01, VDD, limits).block
    ends = {line.split()[2]: float(re.search(r"to=(\S+)", line).group(1)) for line in block.splitlines()
            if line.startswith("meas tran h_")}
    assert ends["h_r"] == pytest.approx(times["t1"] + 0.4 * times["ramp"], rel=1e-6)
    assert ends["h_f"] == pytest.approx(times["t2"] + 0.7 * times["ramp"], rel=1e-6)


@pytest.mark.parametrize("kind, pin", [("inv", "A"), ("nand2", "B"), ("nor2", "A")])
def test_the_delay_targets_the_output_edge_of_the_function(kind, pin):
    # Every own cell inverts, so an input rise is timed to the output's fall
    side = cells.sensitising(kind, pin)[0]
    block = characterise.transient_point(kind, pin, side, 0.1, 0.01, VDD, LIMITS).block
    rise = next(line for line in block.splitlines() if line.startswith("meas tran d_r "))
    fall = next(line for line in block.splitlines() if line.startswith("meas tran d_f "))
    assert re.search(rf"trig v\({pin.lower()}\) .* rise=1 targ v\(y\) .* fall=1$", rise)
    assert re.search(rf"trig v\({pin.lower()}\) .* fall=1 targ v\(y\) .* rise=1$", fall)


@pytest.mark.parametrize("kind", sorted(cells.KINDS))
def test_a_leakage_point_prints_what_it_expects(kind):
    for state in cells.states(cells.KINDS[kind].inputs):
        point = characterise.leakage_point(kind, state, VDD)
        lines = point.block.splitlines()
        printed = [line.split()[1] for line in lines if line.startswith("print ")]
        assert printed == point.expects == ["leak"]
        assert "let leak = -i(vpwr)" in lines


# One point against a hand calculation

# Inverter at 0.1 ns and 0.01 pF, Vdd 1.8 V. Each window is one ramp plus the settling time:
# ramp = 0.1 / 0.6 = 0.166667 ns; settle = 0.5 + 200 x 0.01 + 0.166667 = 2.666667 ns;
# window = 2.833333 ns for the input rise (t1 to t2) and for the input fall (t2 to stop).
WINDOW = (0.1 / 0.6 + 0.5 + 200 * 0.01 + 0.1 / 0.6) * 1e-9
RAW = {
    "d_r": 3.1e-11, "t_r": 2.2e-11, "q_r": -3.0e-15, "c_r": -4.5e-15, "h_r": -4.5e-15, "y_r": 0.0,
    "d_f": 4.7e-11, "t_f": 3.6e-11, "q_f": -2.1e-14, "c_f": 4.32e-15, "h_f": 4.32e-15, "y_f": 1.8,
}
LEAKAGE = {"A": 1.0e-7, "!A": 2.0e-7}


def test_window_matches_the_hand_calculation():
    times = characterise.window(0.1, 0.01, 0.6)
    assert times["t2"] - times["t1"] == pytest.approx(WINDOW, rel=1e-12)
    assert times["stop"] - times["t2"] == pytest.approx(WINDOW, rel=1e-12)
    assert WINDOW == pytest.approx(2.833333e-9, rel=1e-6)


def test_edges_of_an_inverter_at_one_point():
    found = characterise.edges("inv", "A", {}, RAW, 0.01, VDD, 0.1, LIMITS, LEAKAGE)

    # Input rise: the output falls, the input ends high (state A)
    #   supply 3.0 fC x 1.8 V = 5.4 fJ; leakage 1.8 V x 100 nA x 2.833333 ns = 0.51 fJ
    #   energy 5.4 - 0.51 = 4.89 fJ; pin charge 4.5 fC / 1.8 V = 2.5 fF
    fall_energy = 1.8 * 3.0e-15 - 1.8 * 1.0e-7 * WINDOW
    assert fall_energy == pytest.approx(4.89e-15, rel=1e-9)
    assert found["fall"].pop("input") == "rise"
    assert found["fall"] == pytest.approx({
        "delay": 0.031, "transition": 0.022, "energy": 4.89e-3, "capacitance": 2.5e-3,
    }, rel=1e-9)

    # Input fall: the output rises, the input ends low (state !A)
    #   supply 21 fC x 1.8 V = 37.8 fJ; leakage 1.8 V x 200 nA x 2.833333 ns = 1.02 fJ
    #   load 0.01 pF x 1.8 V x 1.8 V = 32.4 fJ; energy 37.8 - 1.02 - 32.4 = 4.38 fJ
    #   pin charge 4.32 fC / 1.8 V = 2.4 fF
    rise_energy = 1.8 * 2.1e-14 - 1.8 * 2.0e-7 * WINDOW - 0.01e-12 * 1.8 ** 2
    assert rise_energy == pytest.approx(4.38e-15, rel=1e-9)
    assert found["rise"].pop("input") == "fall"
    assert found["rise"] == pytest.approx({
        "delay": 0.047, "transition": 0.036, "energy": 4.38e-3, "capacitance": 2.4e-3,
    }, rel=1e-9)


def test_edges_take_the_leakage_of_the_state_each_edge_ends_in():
    # NAND2 pin B with A held high: the rise ends in A&B, the fall in A&!B
    leakage = {"!A&!B": 1e-7, "!A&B": 2e-7, "A&!B": 3e-7, "A&B": 4e-7}
    found = characterise.edges("nand2", "B", {"A": 1}, RAW, 0.01, VDD, 0.1, LIMITS, leakage)
    assert found["fall"]["energy"] == pytest.approx((1.8 * 3.0e-15 - 1.8 * 4e-7 * WINDOW) * 1e12, rel=1e-9)
    assert found["rise"]["energy"] == pytest.approx(
        (1.8 * 2.1e-14 - 1.8 * 3e-7 * WINDOW - 0.01e-12 * 1.8 ** 2) * 1e12, rel=1e-9)


@pytest.mark.parametrize("name, value, settled", [
    ("y_r", 0.0179, True), ("y_r", 0.0181, False),
    ("y_f", 1.7821, True), ("y_f", 1.7819, False),
])
def test_an_output_that_did_not_settle_fails(name, value, settled):
    # The settled band is 1 % of the 1.8 V rail: below 18 mV after a fall, above 1.782 V after a rise
    values = {**RAW, name: value}
    if settled:
        characterise.edges("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE)
    else:
        with pytest.raises(ValueError, match="not settled"):
            characterise.edges("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE)


def test_a_missing_leakage_state_fails():
    with pytest.raises(ValueError, match="no leakage for state !A"):
        characterise.edges("inv", "A", {}, RAW, 0.01, VDD, 0.1, LIMITS, {"A": 1e-7})


def test_a_missing_raw_value_fails():
    values = {key: value for key, value in RAW.items() if key != "q_f"}
    with pytest.raises(KeyError, match="q_f"):
        characterise.edges("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE)


# Between-point check on synthetic cells

SLEWS = [0.05, 0.25, 1.25]
LOADS = [0.002, 0.01, 0.05]


def tent(value: float, axis: list[float], interval: int | None = None) -> float:
    """1 at the middle of an interval of the axis, 0 at its grid points, parabolic between."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low <= value <= high and interval in (None, index):
            return 4 * (value - low) * (high - value) / (high - low) ** 2
    return 0.0


def inverter_job(delay_ns) -> CellJob:
    """An inverter whose delay and transition, both edges, follow delay_ns(slew, load)."""
    variant = Variant("fresh", "tt_025C_1v80", Path("inverter.sp"))
    variant.leakage = {"A": 1e-11, "!A": 2e-11}
    points = [(s, l) for s in SLEWS for l in LOADS] + characterise.between_points(SLEWS, LOADS)
    for slew, load in points:
        seconds = delay_ns(slew, load) * 1e-9
        variant.measured[("A", "-", slew, load)] = {
            "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": 0.0,
            "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": VDD,
        }
    return CellJob("arbti_inv_01v8", "inv", "01v8", list(SLEWS), list(LOADS), [variant])


def test_a_bilinear_delay_blames_nothing():
    job = inverter_job(lambda s, l: 0.02 + 0.3 * s + 4 * l + 10 * s * l)
    assert characterise.check(job, CORNER, LIMITS) == (set(), set())
    assert max(worst[0] for worst in job.worst.values()) < 1e-9


def test_a_delay_curved_along_slew_blames_slew_only():
    # 0.1 s^2 misses the midpoint of 0.25 to 1.25 ns by 25 ps, and of 0.05 to 0.25 ns by only 1 ps
    job = inverter_job(lambda s, l: 0.02 + 0.1 * s * s + 4 * l)
    assert characterise.check(job, CORNER, LIMITS) == ({1}, set())


def test_a_delay_curved_along_load_blames_load_only():
    # 60 l^2 misses the midpoint of 0.01 to 0.05 pF by 24 ps, and of 0.002 to 0.01 pF by 0.96 ps
    job = inverter_job(lambda s, l: 0.02 + 0.3 * s + 60 * l * l)
    assert characterise.check(job, CORNER, LIMITS) == (set(), {1})


def centre_bump(s: float, l: float) -> float:
    # 50 ps at each cell centre, nothing on the grid lines
    return 0.1 + 0.1 * s + 2 * l + 0.05 * tent(s, SLEWS) * tent(l, LOADS)


def test_a_centre_miss_blames_slew_when_its_slew_midpoints_miss_more():
    # A 2 ps bump on the slew midpoints stays inside 3.75 % of at least 100 ps
    job = inverter_job(lambda s, l: centre_bump(s, l) + 0.002 * tent(s, SLEWS))
    assert characterise.check(job, CORNER, LIMITS) == ({0, 1}, set())


def test_a_centre_miss_blames_load_when_its_load_midpoints_miss_more():
    job = inverter_job(lambda s, l: centre_bump(s, l) + 0.002 * tent(l, LOADS))
    assert characterise.check(job, CORNER, LIMITS) == (set(), {0, 1})


@pytest.mark.parametrize("first, second, worst_slew", [(0.03, 0.06, 0.75), (0.06, 0.03, 0.15)])
def test_the_worst_miss_is_kept_in_either_order(first, second, worst_slew):
    job = inverter_job(lambda s, l: 0.1 + first * tent(s, SLEWS, 0) + second * tent(s, SLEWS, 1))
    assert characterise.check(job, CORNER, LIMITS) == ({0, 1}, set())
    worst = job.worst["fresh A - rise delay"]
    assert worst[3] == worst_slew
    assert worst[1] == pytest.approx(-max(first, second) * 1e3, rel=1e-9)


def test_a_missing_grid_point_fails_the_check():
    job = inverter_job(lambda s, l: 0.1 + s + l)
    del job.variants[0].measured[("A", "-", 0.25, 0.002)]
    with pytest.raises(KeyError):
        characterise.check(job, CORNER, LIMITS)


def test_a_between_point_never_simulated_is_not_checked():
    # The bump sits on a between point that the run left out, so nothing is blamed
    job = bump_job(0.1, 10.0)
    del job.variants[0].measured[("A", "-", 0.15, LOADS[1])]
    assert characterise.check(job, CORNER, LIMITS) == (set(), set())
    assert (0.15, LOADS[1]) not in {worst[3:] for worst in job.worst.values()}


# Cells left out of a library

def _job_with_worst(worst: dict) -> characterise.CellJob:
    job = characterise.CellJob("arbti_inv_01v8", "inv", "01v8", [0.01, 0.1], [0.001, 0.01], [])
    job.worst = worst
    return job


def test_miss_just_past_the_bound_leaves_the_cell_out():
    job = _job_with_worst({"aged A - rise delay": (1.0001, -3.1, 62.0, 0.05, 0.005),
                           "fresh A - rise delay": (0.4, 1.0, 50.0, 0.05, 0.005)})
    assert "aged A - rise delay" in characterise.miss(job, "aged")
    assert characterise.miss(job, "fresh") is None


def test_miss_at_the_bound_keeps_the_cell():
    job = _job_with_worst({"aged A - rise delay": (1.0, -3.1, 62.0, 0.05, 0.005)})
    assert characterise.miss(job, "aged") is None


def test_miss_picks_the_worst_in_either_order():
    first = {"aged A - rise delay": (1.2, -4.0, 60.0, 0.05, 0.005),
             "aged A - fall transition": (1.7, 5.0, 40.0, 0.5, 0.05)}
    second = dict(reversed(list(first.items())))
    for worst in (first, second):
        assert "fall transition" in characterise.miss(_job_with_worst(worst), "aged")


def test_failed_run_and_missing_check_leave_the_cell_out():
    job = _job_with_worst({"aged A - rise delay": (0.2, 0.1, 60.0, 0.05, 0.005)})
    job.failure = "point p3: no value for d_r"
    assert characterise.miss(job, "aged").startswith("failed run")
    assert characterise.miss(_job_with_worst({}), "aged") == "no between point was checked"


# Slowest side state through tables_of

def threshold_charge(charge: float, edge: str, slew: float, load: float) -> float:
    """A charge to the threshold that differs by edge and moves with slew and load."""
    return charge * (0.3 if edge == "rise" else 0.2) * (1 + 0.5 * slew + 20 * load)


def three_input_job(monkeypatch, slow_state: str) -> CellJob:
    """Arc A of !(A&(B|C)) has three sensitising states; `slow_state` gets the longest delay."""
    monkeypatch.setitem(cells.KINDS, "oai3", cells.Kind(("A", "B", "C"), "!(A&(B|C))", {}, 6))
    variant = Variant("fresh", "tt_025C_1v80", Path("oai3.sp"))
    variant.leakage = {cells.when(state): 1e-11 for state in cells.states(("A", "B", "C"))}
    for pin in ("A", "B", "C"):
        for side in cells.sensitising("oai3", pin):
            label = cells.when(side)
            extra = 5e-12 if (pin == "A" and label == slow_state) else 0.0
            charge = 6e-15 if (pin == "A" and label == slow_state) else 4e-15
            for slew in SLEWS:
                for load in LOADS:
                    seconds = (0.02 + 0.3 * slew + 4 * load) * 1e-9 + extra
                    variant.measured[(pin, label, slew, load)] = {
                        "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -charge,
                        "h_r": -threshold_charge(charge, "rise", slew, load), "y_r": 0.0,
                        "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": charge,
                        "h_f": threshold_charge(charge, "fall", slew, load), "y_f": VDD,
                    }
    return CellJob("arbti_oai3_01v8", "oai3", "01v8", list(SLEWS), list(LOADS), [variant])


@pytest.mark.parametrize("slow_state", ["B&!C", "!B&C", "B&C"])
def test_each_entry_takes_the_slowest_side_state(monkeypatch, slow_state):
    job = three_input_job(monkeypatch, slow_state)
    content = characterise.tables_of(job, job.variants[0], CORNER, LIMITS)
    arc = next(arc for arc in content["arcs"] if arc["related_pin"] == "A")
    assert arc["side_states"] == ["!B&C", "B&!C", "B&C"]
    expected = 0.02 + 0.3 * SLEWS[1] + 4 * LOADS[2] + 0.005
    assert arc["cell_fall"][1][2] == pytest.approx(expected, rel=1e-9)
    assert arc["cell_rise"][1][2] == pytest.approx(expected, rel=1e-9)

    # Pin capacitance: the largest charge over its states, over the swing and to the threshold
    assert content["pins"]["A"]["capacitance"] == pytest.approx(6e-15 / VDD * 1e12)
    assert content["pins"]["B"]["capacitance"] == pytest.approx(4e-15 / VDD * 1e12)
    # Off the grid in both axes and in the last interval of each
    load = characterise.THRESHOLD_FANOUT * 6e-15 / VDD * 1e12
    assert SLEWS[-2] < characterise.THRESHOLD_SLEW < SLEWS[-1] and LOADS[-2] < load < LOADS[-1]
    for edge in ("rise", "fall"):
        charge = threshold_charge(6e-15, edge, characterise.THRESHOLD_SLEW, load)
        assert content["pins"]["A"][f"{edge}_capacitance"] == pytest.approx(charge / (VDD / 2) * 1e12, rel=1e-9)


def test_a_threshold_point_outside_the_index_fails(monkeypatch):
    job = three_input_job(monkeypatch, "B&C")
    monkeypatch.setattr(characterise, "THRESHOLD_FANOUT", 40)
    with pytest.raises(ValueError, match="lie outside the index"):
        characterise.tables_of(job, job.variants[0], CORNER, LIMITS)


def test_a_point_without_its_threshold_charge_fails(monkeypatch):
    job = three_input_job(monkeypatch, "B&C")
    del job.variants[0].measured[("A", "B&C", SLEWS[1], LOADS[1])]["h_f"]
    with pytest.raises(KeyError, match="h_f"):
        characterise.tables_of(job, job.variants[0], CORNER, LIMITS)


def test_the_fall_threshold_is_crossed_by_its_own_share_of_the_ramp():
    limits = dict(LIMITS, input_rise=0.4, input_fall=0.3)
    assert characterise.crossing_share("rise", limits) == pytest.approx(0.4)
    assert characterise.crossing_share("fall", limits) == pytest.approx(0.7)
    values = {"h_r": -1.8e-15, "h_f": 1.26e-15}
    assert characterise.threshold_capacitance(values, "rise", 1.8, limits) == pytest.approx(1.8e-15 / (0.72) * 1e12)
    assert characterise.threshold_capacitance(values, "fall", 1.8, limits) == pytest.approx(1.26e-15 / 1.26 * 1e12)


# The between-point bound through the check

def bump_job(base_ns: float, bump_ps: float) -> CellJob:
    """A flat delay, bilinear on the grid, missed by bump_ps at one between point only."""
    point = (0.15, LOADS[1])
    return inverter_job(lambda s, l: base_ns + (bump_ps * 1e-3 if (s, l) == point else 0.0))


@pytest.mark.parametrize("base_ns, bump_ps, blamed", [
    # 3.75 % of 100 ps is 3.75 ps, above the 1.5 ps floor
    (0.1, 3.75 / 0.9625 + 0.01, True), (0.1, 3.75 / 0.9625 - 0.01, False),
    # 3.75 % of 20 ps is 0.75 ps, so the 1.5 ps floor is the bound
    (0.02, 1.51, True), (0.02, 1.49, False),
], ids=["past-percent", "inside-percent", "past-floor", "inside-floor"])
def test_the_check_blames_a_miss_just_past_its_bound(base_ns, bump_ps, blamed):
    # The between point reads base + bump; the grid interpolates to base, so the error is -bump
    job = bump_job(base_ns, bump_ps)
    assert characterise.check(job, CORNER, LIMITS) == (({0} if blamed else set()), set())
    share = job.worst["fresh A - rise delay"][0]
    expected = characterise.bound_share(-bump_ps, base_ns * 1e3 + bump_ps, characterise.ARC_PERCENT,
                                        characterise.ARC_PS)
    assert share == pytest.approx(expected, rel=1e-9)


def test_the_bound_share_is_the_larger_of_percent_and_floor():
    assert characterise.bound_share(-3.0, 100.0, 5.0, 2.0) == pytest.approx(0.6)
    assert characterise.bound_share(3.0, 20.0, 5.0, 2.0) == pytest.approx(1.5)


# Declared fields and point names

def test_a_cell_sweep_declares_its_fields():
    job = inverter_job(lambda s, l: 0.1)
    job.variants[0].measured.clear()
    job.variants[0].header = "* inverter"
    sweep = characterise.plan(job, CORNER, LIMITS, first=True)[0]
    assert isinstance(sweep, characterise.CellSweep)
    assert sweep.variant is job.variants[0]
    assert sweep.session == "tt_025C_1v80/arbti_inv_01v8"
    assert sweep.meaning["p0"] == ("A", "-", SLEWS[0], LOADS[0])
    with pytest.raises(AttributeError):
        sweep.spare = 1
    assert job.failure is None


def test_every_point_is_named_by_cell_corner_arc_slew_and_load():
    job = CellJob("arbti_nor2_01v8", "nor2", "01v8", [0.01, 0.1], [0.0005, 0.005],
                  [Variant("aged", "tt_025C_1v80_nbti10y", Path("nor2.sp"), header="* nor2")])
    sweep = characterise.plan(job, CORNER, LIMITS, first=True)[0]
    titles = {point.label: point.title for point in sweep.points}
    key = ("A", "!B", 0.01, 0.0005)
    label = next(label for label, meaning in sweep.meaning.items() if meaning == key)
    assert titles[label] == ("arbti_nor2_01v8 at tt_025C_1v80_nbti10y, arc A to Y with side inputs !B,"
                             " slew 0.01 ns, load 0.0005 pF")
    leakage = next(label for label, meaning in sweep.meaning.items() if meaning == ("leakage", "A&!B"))
    assert titles[leakage] == "arbti_nor2_01v8 at tt_025C_1v80_nbti10y, leakage in state A&!B"

    # A value ngspice did not print names its input edge
    point = next(point for point in sweep.points if point.label == label)
    values = "\n".join(f"{name} = 1e-11" for name in point.expects if name != "y_f")
    message = spice.parse_output(f"arbti_point {label}\n{values}\n", spice.Sweep("s", "", [point]),
                                 Path("deck.sp")).errors[label]
    assert f"arc A to Y with side inputs !B, slew 0.01 ns, load 0.0005 pF (point {label})" in message
    assert "no value for y_f (settled output after the input fall)" in message


# Passes of one cell and the process limit

class FakeRunner:
    """Answers each point from a delay function, as a session would, and counts the calls."""

    def __init__(self, delay_ns, fail_label=None):
        self.delay_ns = delay_ns
        self.fail_label = fail_label
        self.calls = 0
        self.closed = False

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.closed = True

    def simulate(self, sweeps, on_done=None):
        self.calls += 1
        results = {}
        for sweep in sweeps:
            result = spice.SweepResult(sweep.name, loads=1 if self.calls == 1 else 0)
            for label, key in sweep.meaning.items():
                if label == self.fail_label:
                    result.errors[label] = f"{sweep.points[0].title}: no value for d_r"
                elif key[0] == "leakage":
                    result.values[label] = {"leak": 1e-11}
                else:
                    seconds = self.delay_ns(key[2], key[3]) * 1e-9
                    result.values[label] = {
                        "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": 0.0, "i_r": -1e-11,
                        "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": VDD, "i_f": -1e-11}
                result.keys[label] = f"key-{label}"
            results[sweep.name] = result
            if on_done:
                on_done(sweep, result)
        return results


def fresh_inverter() -> CellJob:
    variant = Variant("fresh", "tt_025C_1v80", Path("inverter.sp"), header="* inverter")
    return CellJob("arbti_inv_01v8", "inv", "01v8", list(SLEWS), list(LOADS), [variant])


def test_each_pass_and_round_prints_a_line_as_it_finishes():
    lines = []
    job = fresh_inverter()
    runner = FakeRunner(lambda s, l: 0.02 + 0.2 * max(0.0, s - 0.75) + 4 * l)
    progress = characterise.Progress(1, report=lambda text, flush=True: lines.append(text))
    characterise.run_job(job, CORNER, LIMITS, runner, progress)

    # The kink at 0.75 ns adds that midpoint once, and the second pass converges. Its grid points
    # were measured as between points in the first, so the second pass has no grid round
    assert job.converged and job.passes == 1 and runner.closed
    assert job.slews == [0.05, 0.25, 0.75, 1.25]
    rounds = [re.match(r"  tt_025C_1v80/arbti_inv_01v8 pass (\d) (\w+): (\d+) of (\d+) points", line)
              for line in lines[:-1]]
    assert all(rounds) and runner.calls == len(rounds)
    assert [(match[1], match[2]) for match in rounds] == [("1", "grid")] * 5 + [("1", "between"), ("1", "recheck"),
                                                                              ("2", "between")]

    # The first pass's grid runs along the anti-diagonals from the smallest slew and load, whose
    # round holds the two leakage states too; the verification centres go with the predicted points
    assert [int(match[3]) for match in rounds[:5]] == [1 + 2, 2, 3, 2, 1]
    assert int(rounds[5][3]) >= len(between.verification(SLEWS, LOADS))
    assert lines[-1] == "  arbti_inv_01v8 done after 2 pass(es), 4 x 3 grid, converged; 0 rerun(s); 1 of 1 cells done"
    assert progress.stats["points"] == sum(int(match[3]) for match in rounds)
    assert sum(job.counts.values()) == progress.stats["points"] - 2
    assert progress.stats["cells"]["arbti_inv_01v8"]["between"] == job.counts


def test_a_failed_point_leaves_the_cell_as_a_failure():
    job = fresh_inverter()
    runner = FakeRunner(lambda s, l: 0.1, fail_label="p0")
    characterise.run_job(job, CORNER, LIMITS, runner, characterise.Progress(1, report=lambda *a, **k: None))
    assert not job.converged
    assert "no value for d_r" in job.failure
    assert characterise.miss(job, "fresh").startswith("failed run")


class VariantRunner(FakeRunner):
    """A FakeRunner of some processes that answers the aged variant more slowly, through a kink, and
    records the variants each call holds."""

    def __init__(self, workers):
        super().__init__(self.fresh_delay)
        self.workers = workers
        self.held = []
        self.lock = threading.Lock()
        self.aged_between = threading.Event()

    @staticmethod
    def fresh_delay(slew, load):
        return 0.02 + 0.2 * max(0.0, slew - 0.75) + 4 * load

    def simulate(self, sweeps, on_done=None):
        labels = {sweep.variant.label for sweep in sweeps}
        stage = sweeps[0].name.split("/")[-2]
        with self.lock:
            self.held.append((stage, labels))
        # The fresh variant's first round waits until the aged one has reached its between round
        if labels == {"fresh"} and len(self.held) == 1:
            assert self.aged_between.wait(10), "the aged variant waited for the fresh one"
        if labels == {"aged"} and stage == "between":
            self.aged_between.set()
        results = {}
        for sweep in sweeps:
            scale = 1.2 if sweep.variant.label == "aged" else 1.0
            # Both variants' threads call this runner at once, and the delay function it answers
            # from is shared, so each sweep is answered under the lock
            with self.lock:
                self.delay_ns = lambda s, l, scale=scale: scale * self.fresh_delay(s, l) + (0.1 * s * l if scale > 1 else 0)
                results.update(FakeRunner.simulate(self, [sweep], on_done))
        return results


def two_variant_inverter() -> CellJob:
    job = fresh_inverter()
    job.variants.append(Variant("aged", "tt_025C_1v80_nbti10y", Path("aged.sp"), header="* aged inverter"))
    return job


def test_each_variant_runs_its_grid_and_between_rounds_without_waiting_for_the_other():
    job = two_variant_inverter()
    runner = VariantRunner(2)
    characterise.run_job(job, CORNER, LIMITS, runner, characterise.Progress(1, report=lambda *a, **k: None))
    assert runner.aged_between.is_set() and job.converged
    assert all(labels in ({"fresh"}, {"aged"}) for stage, labels in runner.held if stage in ("grid", "between"))
    assert any(labels == {"fresh", "aged"} for stage, labels in runner.held if stage == "recheck")


def test_variants_run_side_by_side_measure_what_they_measure_in_step():
    # One process runs both variants in each round, as every run did before the variants split
    apart, together = two_variant_inverter(), two_variant_inverter()
    for job, workers in ((apart, 2), (together, 1)):
        runner = VariantRunner(workers)
        runner.aged_between.set()
        characterise.run_job(job, CORNER, LIMITS, runner, characterise.Progress(1, report=lambda *a, **k: None))
    assert (apart.slews, apart.loads, apart.passes, apart.converged) == \
        (together.slews, together.loads, together.passes, together.converged)
    assert apart.counts == together.counts and apart.worst == together.worst and apart.reruns == together.reruns
    for mine, theirs in zip(apart.variants, together.variants):
        assert mine.measured == theirs.measured and mine.windows == theirs.windows
        assert mine.leakage == theirs.leakage


@pytest.mark.parametrize("limit, variants, expected", [
    (8, 2, (4, 2)), (3, 2, (1, 2)), (2, 2, (1, 2)), (1, 2, (1, 1)), (5, 1, (5, 1)),
])
def test_cells_at_once_times_processes_per_cell_stay_within_the_limit(limit, variants, expected):
    count, per_cell = characterise.lanes(limit, variants)
    assert (count, per_cell) == expected
    assert count * per_cell <= limit


def test_the_process_budget_never_lends_more_than_its_limit():
    import threading
    import time

    budget = characterise.Budget(3)
    held, most, lock = [0], [0], threading.Lock()

    def job(need):
        budget.take(need)
        with lock:
            held[0] += need
            most[0] = max(most[0], held[0])
        time.sleep(0.02)
        with lock:
            held[0] -= need
        budget.give(need)

    threads = [threading.Thread(target=job, args=(need,)) for need in (2, 1, 2, 1, 2, 1, 1)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] <= 3 and budget.free == 3


# Predicted between points, side states and verification

def two_state_job(monkeypatch, delay_of) -> CellJob:
    """Arc A of !(A&(B|C)) in its three side states; delay_of(state, slew, load) in ns on the grid only."""
    monkeypatch.setitem(cells.KINDS, "oai3", cells.Kind(("A", "B", "C"), "!(A&(B|C))", {}, 6))
    variant = Variant("fresh", "tt_025C_1v80", Path("oai3.sp"))
    variant.leakage = {cells.when(state): 1e-11 for state in cells.states(("A", "B", "C"))}
    job = CellJob("arbti_oai3_01v8", "oai3", "01v8", list(SLEWS), list(LOADS), [variant])
    for pin, side in job.arcs():
        for slew in SLEWS:
            for load in LOADS:
                seconds = delay_of(cells.when(side) if pin == "A" else "other", slew, load) * 1e-9
                variant.measured[(pin, cells.when(side), slew, load)] = {
                    "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": 0.0,
                    "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": VDD}
    return job


@pytest.mark.parametrize("curved", ["B&!C", "!B&C"])
def test_a_side_state_runs_only_where_its_own_tables_call_for_it(monkeypatch, curved):
    # One state curves along slew, so only its slew midpoints are called for; the others are planes
    def delay(state, s, l):
        return 0.02 + 0.3 * s + 4 * l + (0.3 * s * s if state == curved else 0.0)

    job = two_state_job(monkeypatch, delay)
    wanted = characterise.predicted_points(job, CORNER, LIMITS)["fresh"]
    on_a = {(cells.when(side), s, l) for pin, side, s, l in wanted if pin == "A"}
    assert on_a and {state for state, _, _ in on_a} == {curved}
    assert (0.75, LOADS[0]) in job.asked[("fresh", "A", curved)]
    assert not job.asked[("fresh", "A", "B&C")]


def add_between(job: CellJob, delay_of, points, states=None) -> None:
    variant = job.variants[0]
    for pin, side in job.arcs():
        label = cells.when(side)
        if states is not None and label not in states:
            continue
        for slew, load in points:
            seconds = delay_of(label if pin == "A" else "other", slew, load) * 1e-9
            variant.measured[(pin, label, slew, load)] = {
                "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": 0.0,
                "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": VDD}


def test_a_verification_point_that_misses_sends_its_intervals_back_to_full_checking(monkeypatch):
    # A plane on the grid, so the prediction calls for nothing; the verification centre reads 10 ps more
    centre = (0.15, 0.006)
    assert centre in between.verification(SLEWS, LOADS)

    def delay(state, s, l):
        return 0.1 + 0.1 * s + 2 * l + (0.01 if (s, l) == centre else 0.0)

    job = two_state_job(monkeypatch, delay)
    characterise.predicted_points(job, CORNER, LIMITS)
    assert not any(job.asked.values())
    add_between(job, delay, between.verification(SLEWS, LOADS))
    characterise.check(job, CORNER, LIMITS)
    assert job.full_slew == {(0.05, 0.25)} and job.full_load == {(0.002, 0.01)}
    assert job.recheck == between.interval_points(SLEWS, LOADS, {0}, {0}) - between.verification(SLEWS, LOADS)

    # Once the intervals are checked in full, the centre's own midpoints decide the blame
    add_between(job, delay, job.recheck)
    assert characterise.check(job, CORNER, LIMITS) in (({0}, set()), (set(), {0}))
    assert not job.recheck


def test_a_verification_point_within_the_bound_sends_nothing_back(monkeypatch):
    def delay(state, s, l):
        return 0.1 + 0.1 * s + 2 * l

    job = two_state_job(monkeypatch, delay)
    characterise.predicted_points(job, CORNER, LIMITS)
    add_between(job, delay, between.verification(SLEWS, LOADS))
    assert characterise.check(job, CORNER, LIMITS) == (set(), set())
    assert not job.full_slew and not job.full_load and not job.recheck


def test_a_missed_centre_without_its_midpoints_asks_for_them(monkeypatch):
    centre = (0.75, 0.03)

    def delay(state, s, l):
        return 0.1 + 0.1 * s + 2 * l + (0.01 if (s, l) == centre else 0.0)

    job = inverter_job(lambda s, l: delay("-", s, l))
    for key in list(job.variants[0].measured):
        if (key[2], key[3]) not in {(s, l) for s in SLEWS for l in LOADS} | {centre}:
            del job.variants[0].measured[key]
    job.asked[("fresh", "A", "-")] = {centre}
    assert characterise.check(job, CORNER, LIMITS) == (set(), set())
    assert job.recheck == {(0.75, 0.01), (0.75, 0.05), (0.25, 0.03), (1.25, 0.03)}
    assert not job.full_slew and not job.full_load


def test_full_mode_simulates_every_between_point_in_the_first_round():
    job = fresh_inverter()
    job.mode = "full"
    keys = set(characterise.plan(job, CORNER, LIMITS, first=False)[0].meaning.values())
    assert keys == {("A", "-", s, l) for s in SLEWS for l in LOADS} | \
        {("A", "-", s, l) for s, l in characterise.between_points(SLEWS, LOADS)}


@pytest.mark.parametrize("points, limit, parts", [(149, 8, 1), (226, 8, 2), (600, 8, 4), (1500, 8, 8), (600, 2, 2),
                                                  (600, 4, 2)])
def test_a_large_cell_is_split_within_the_limit(monkeypatch, points, limit, parts):
    job = fresh_inverter()
    monkeypatch.setattr(characterise, "grid_points", lambda job: [None] * points)
    if limit == 4:
        job.variants.append(Variant("aged", "tt_025C_1v80_nbti10y", Path("aged.sp")))
    assert characterise.parts_of(job, limit) == parts
    assert characterise.parts_of(job, limit) * len(job.variants) <= limit


@pytest.mark.parametrize("limit, widest, parts", [(2, 2, 1), (2, 1, 2), (3, 2, 3), (8, 2, 4)])
def test_a_run_whose_widest_cell_takes_every_process_splits_no_cell(monkeypatch, limit, widest, parts):
    # A one-variant cell of 600 first-round points, in a run whose cells have at most `widest` variants
    job = fresh_inverter()
    monkeypatch.setattr(characterise, "grid_points", lambda job: [None] * 600)
    assert characterise.parts_of(job, limit, widest) == parts


@pytest.mark.parametrize("beside, parts", [((), 2), (("fresh", "aged"), 1)])
def test_a_kit_cell_beside_a_two_variant_cell_on_two_processes_runs_whole(monkeypatch, beside, parts):
    monkeypatch.setattr(characterise, "run_job", lambda job, corner, limits, runner, progress, observe=None:
                        progress.cell(job))
    monkeypatch.setattr(characterise, "grid_points", lambda job: [None] * 600)
    monkeypatch.setattr(spice, "cores", lambda: 8)
    kit_cell = fresh_inverter()
    jobs = [kit_cell]
    if beside:
        jobs.append(CellJob("arbti_nand2_01v8", "nand2", "01v8", list(SLEWS), list(LOADS),
                            [Variant(label, f"c_{label}", Path(f"{label}.sp")) for label in beside]))
    characterise.characterise(jobs, {each.cell: CORNER for each in jobs}, LIMITS, workers=2,
                              report=lambda *a, **k: None)
    assert kit_cell.parts == parts


@pytest.mark.parametrize("drive, parts", [(1, 1), (4, 3)])
def test_a_kit_cell_of_larger_drive_is_split_further(monkeypatch, drive, parts):
    # 124 first-round points cost 124 drive-1 transients at drive 1 and 496 at drive 4
    kind = cells.Kind(("A", "B"), "!(A|B)", {}, 0, name="kit_nor2", drive=drive)
    job = CellJob("kit_nor2", kind, "kit", list(SLEWS), list(LOADS),
                  [Variant("fresh", "tt_025C_1v80", Path("kit.sp"))])
    monkeypatch.setattr(characterise, "grid_points", lambda job: [None] * 124)
    assert characterise.first_cost(job) == 124 * drive
    assert characterise.parts_of(job, 8) == parts


def test_the_parts_of_a_cell_take_every_point_once():
    job = fresh_inverter()
    job.parts = 3
    sweeps = characterise.plan(job, CORNER, LIMITS, first=True)
    assert [sweep.session for sweep in sweeps] == [f"tt_025C_1v80/arbti_inv_01v8/{k}" for k in range(3)]
    keys = [key for sweep in sweeps for key in sweep.meaning.values()]
    assert len(keys) == len(set(keys)) == len(characterise.grid_points(job)) + 2


def test_a_one_process_cell_starts_while_a_two_process_cell_waits(monkeypatch):
    import threading

    started, kit_started, most = [], threading.Event(), [0]
    held, lock = [0], threading.Lock()

    def fake_run(job, corner, limits, runner, progress, observe=None):
        with lock:
            started.append(job.cell)
            held[0] += runner.workers
            most[0] = max(most[0], held[0])
        if job.cell == "kit":
            kit_started.set()
        if job.cell == "first":
            # The first cell holds two of the three processes until the kit cell has started
            assert kit_started.wait(10), "the one-process cell did not start beside the first"
        with lock:
            held[0] -= runner.workers
        progress.cell(job)

    monkeypatch.setattr(characterise, "run_job", fake_run)
    monkeypatch.setattr(spice, "cores", lambda: 8)

    def job(name, variants):
        found = [Variant(label, f"c_{label}", Path(f"{name}_{label}.sp")) for label in variants]
        return CellJob(name, "inv", "01v8", list(SLEWS), list(LOADS), found)

    jobs = [job("first", ("fresh", "aged")), job("second", ("fresh", "aged")), job("kit", ("fresh",))]
    corner_of = {each.cell: CORNER for each in jobs}
    stats = characterise.characterise(jobs, corner_of, LIMITS, workers=3, report=lambda *a, **k: None)
    assert started.index("kit") < started.index("second")
    assert most[0] <= 3 and stats["workers"] == 3


def test_calibration_rows_give_both_shares_at_every_between_point():
    # A plane with a 10 ps bump at one slew midpoint: predicted nothing, simulated 10 / 3.75 % of the truth
    point = (0.15, LOADS[1])
    job = bump_job(0.1, 10.0)
    rows = characterise.calibration_rows(job, CORNER, LIMITS)
    assert len(rows) == len(characterise.between_points(SLEWS, LOADS)) * 4
    bumped = [row for row in rows if (row["slew"], row["load"]) == point]
    assert {row["table"] for row in bumped} == set(characterise.TABLE_NAMES)
    for row in bumped:
        assert row["place"] == "slew" and row["predicted_share"] == pytest.approx(0.0, abs=1e-9)
        assert row["simulated_share"] == pytest.approx(10.0 / (0.0375 * 110.0))
    assert max(row["simulated_share"] for row in rows if row not in bumped) == pytest.approx(0.0, abs=1e-9)


def test_the_calibration_file_holds_one_line_per_row(tmp_path):
    rows = characterise.calibration_rows(bump_job(0.1, 10.0), CORNER, LIMITS)
    path = tmp_path / "between.csv"
    flow.write_calibration(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(characterise.CALIBRATION_FIELDS) and len(lines) == len(rows) + 1


@pytest.mark.parametrize("first, second", [("B&!C", "!B&C"), ("!B&C", "B&!C")])
def test_where_the_slowest_state_changes_every_state_runs_there(monkeypatch, first, second):
    # Every state is a plane, so its own tables call for nothing; two of them cross at a slew of 0.5 ns
    def delay(state, s, l):
        if state == first:
            return 0.1 + 0.1 * s + 2 * l
        if state == second:
            return 0.14 + 0.02 * s + 2 * l
        return 0.05 + 0.02 * s + 2 * l

    job = two_state_job(monkeypatch, delay)
    wanted = characterise.predicted_points(job, CORNER, LIMITS)["fresh"]
    crossed = [(a, b) for a, b in zip(SLEWS, SLEWS[1:]) if a < 0.5 < b]
    assert len(crossed) == 1
    middle = between.midpoint(*crossed[0])
    for state in ("B&!C", "!B&C", "B&C"):
        asked = job.asked[("fresh", "A", state)]
        assert asked and all(s == middle for s, _ in asked)
        assert {(middle, load) for load in LOADS} <= asked
    assert {(cells.when(side), s, l) for pin, side, s, l in wanted if pin == "A"} == {
        (state, s, l) for state in ("B&!C", "!B&C", "B&C") for s, l in job.asked[("fresh", "A", state)]}
