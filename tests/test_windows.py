"""Settle windows sized from each point's own response, the proof that a window settled, and reruns."""

from pathlib import Path

import pytest

from arbti import characterise
from arbti.characterise import CellJob, Variant
from test_characterise import LEAKAGE, LIMITS, RAW, VDD, CORNER

SWING = LIMITS["upper_rise"] - LIMITS["lower_rise"]


# Sizing a window

def test_a_window_is_the_ramp_and_three_responses_and_at_most_the_present_one():
    # 0.1 ns slew: ramp 0.166667 ns; response 0.2 ns gives 0.166667 + 3 x 0.2 = 0.766667 ns
    assert characterise.sized_window(0.1, 0.01, SWING, 0.2) == pytest.approx(0.1 / 0.6 + 0.6, rel=1e-12)
    # A response of 1 ns would ask for 3.166667 ns, past the present 2.833333 ns
    assert characterise.sized_window(0.1, 0.01, SWING, 1.0) == characterise.present_window(0.1, 0.01, SWING)
    assert characterise.present_window(0.1, 0.01, SWING) == pytest.approx(2.833333, rel=1e-6)


@pytest.mark.parametrize("response, window", [(0.166666, 0.1 / 0.6 + 0.5), (0.17, 0.1 / 0.6 + 0.51)])
def test_a_short_response_takes_the_floor_and_one_just_past_it_does_not(response, window):
    assert characterise.sized_window(0.1, 0.01, SWING, response) == pytest.approx(window, rel=1e-9)


def test_a_negative_delay_is_clipped_not_refused():
    # The aged arbti_nor2_01v8_lvt pin B reached -134.9 ps at 1.5 ns and 0.5 fF
    assert characterise.response(-134.9e-12, 120.0e-12) == pytest.approx(0.12, rel=1e-12)
    assert characterise.response(30e-12, 20e-12) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("response", [0.0, -0.1, float("nan")])
def test_a_response_that_cannot_size_a_window_fails(response):
    with pytest.raises(ValueError, match="cannot size a window"):
        characterise.sized_window(0.1, 0.01, SWING, response)


def test_each_edge_has_its_own_window():
    times = characterise.window(0.1, 0.01, SWING, (0.7, 1.2))
    assert times["t2"] - times["t1"] == pytest.approx(0.7e-9, rel=1e-12)
    assert times["stop"] - times["t2"] == pytest.approx(1.2e-9, rel=1e-12)
    present = characterise.window(0.1, 0.01, SWING)
    assert present["t2"] - present["t1"] == pytest.approx(2.833333e-9, rel=1e-6)


# Neighbours

def job_with(measured: dict) -> tuple[CellJob, Variant]:
    variant = Variant("fresh", "tt_025C_1v80", Path("inverter.sp"))
    for (slew, load), (delay_r, transition_r, delay_f, transition_f) in measured.items():
        variant.measured[("A", "-", slew, load)] = {"d_r": delay_r, "t_r": transition_r,
                                                   "d_f": delay_f, "t_f": transition_f}
    return CellJob("arbti_inv_01v8", "inv", "01v8", [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [variant]), variant


@pytest.mark.parametrize("order", [0, 1])
def test_the_window_takes_the_slower_of_two_neighbours_in_either_order(order):
    # A midpoint between 0.01 ns and 0.1 ns at 0.01 pF. The rise takes the second neighbour's
    # 300 + 200 ps, the fall the first's 100 + 400 ps.
    pair = [((0.01, 0.01), (30e-12, 20e-12, 100e-12, 400e-12)), ((0.1, 0.01), (300e-12, 200e-12, 50e-12, 300e-12))]
    job, variant = job_with(dict(pair[::-1] if order else pair))
    rise, fall = characterise.point_windows(job, variant, ("A", "-", 0.055, 0.01), LIMITS)
    ramp = 0.055 / SWING
    assert rise == pytest.approx(ramp + 3 * 0.5, rel=1e-9)
    assert fall == pytest.approx(ramp + 3 * 0.5, rel=1e-9)
    assert characterise.point_windows(job, variant, ("A", "-", 0.055, 0.001), LIMITS) != (rise, fall)


def test_the_first_grid_rounds_take_the_point_below():
    job, variant = job_with({(0.01, 0.01): (30e-12, 200e-12, 30e-12, 200e-12),
                             (0.01, 0.1): (300e-12, 2000e-12, 300e-12, 2000e-12)})
    rise, _ = characterise.point_windows(job, variant, ("A", "-", 0.1, 0.01), LIMITS)
    assert rise == pytest.approx(0.1 / SWING + 3 * 0.23, rel=1e-9)


def test_a_point_above_lighter_loads_only_scales_their_response_by_the_load():
    # Along the smallest slew: 0.01 pF has only 0.001 pF below it, 10 times lighter
    job, variant = job_with({(0.01, 0.001): (10e-12, 20e-12, 10e-12, 30e-12)})
    rise, fall = characterise.point_windows(job, variant, ("A", "-", 0.01, 0.01), LIMITS)
    assert rise == pytest.approx(0.01 / SWING + 3 * 0.3, rel=1e-9)
    assert fall == pytest.approx(0.01 / SWING + 3 * 0.4, rel=1e-9)


def test_a_point_with_a_neighbour_at_its_load_takes_no_scaling():
    job, variant = job_with({(0.01, 0.01): (100e-12, 100e-12, 100e-12, 100e-12),
                             (0.1, 0.001): (50e-12, 50e-12, 50e-12, 50e-12)})
    rise, _ = characterise.point_windows(job, variant, ("A", "-", 0.1, 0.01), LIMITS)
    assert rise == pytest.approx(0.1 / SWING + 3 * 0.2, rel=1e-9)


def test_a_point_with_no_neighbour_takes_the_present_window():
    job, variant = job_with({})
    present = characterise.present_window(0.01, 0.1, SWING)
    assert characterise.point_windows(job, variant, ("A", "-", 0.01, 0.1), LIMITS) == (present, present)


def test_a_recorded_window_is_used_as_it_stands():
    job, variant = job_with({(0.01, 0.01): (30e-12, 20e-12, 10e-12, 40e-12)})
    variant.recorded[("A", "-", 0.1, 0.01)] = (0.812345, 0.923456)
    assert characterise.point_windows(job, variant, ("A", "-", 0.1, 0.01), LIMITS) == (0.812345, 0.923456)


@pytest.mark.parametrize("values, message", [
    ({"d_r": 30e-12, "d_f": 10e-12, "t_f": 40e-12}, "has no delay and transition after the input rise"),
    ({"d_r": 30e-12, "t_r": None, "d_f": 10e-12, "t_f": 40e-12}, "has no delay and transition after the input rise"),
    ({"d_r": 30e-12, "t_r": float("nan"), "d_f": 10e-12, "t_f": 40e-12}, "gives a response of nan"),
])
def test_a_garbled_or_missing_neighbour_value_fails_naming_its_table(values, message):
    job, variant = job_with({})
    variant.measured[("A", "-", 0.01, 0.01)] = values
    with pytest.raises(ValueError, match=f"arbti_inv_01v8 fresh at tt_025C_1v80, arc A with -: .*{message}"):
        characterise.point_windows(job, variant, ("A", "-", 0.1, 0.01), LIMITS)


# Proof of settling

WINDOWS = (1.0, 1.0)


def current_limit(energy: float, window_ns: float, load_pf: float = 0.01) -> float:
    """The limit by hand: 1 % of the switching energy, the internal energy and the load's C V^2,
    over the time the present window would still run, per volt."""
    rest = (characterise.present_window(0.1, load_pf, SWING) - window_ns) * 1e-9
    return 0.01 * (abs(energy) + load_pf * 1e-12 * VDD ** 2) / (VDD * rest)


def settled_values(**changed) -> dict:
    values = dict(RAW, i_r=-LEAKAGE["A"], i_f=-LEAKAGE["!A"])
    values.update(changed)
    return values


def test_a_settled_point_passes():
    assert characterise.unsettled("inv", "A", {}, settled_values(), 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS) == []


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_a_supply_current_just_past_its_limit_is_unsettled(share, passes):
    # Input rise, output falling: energy 1.8 V x 3.0 fC less 1.8 V x 100 nA x 1 ns = 5.22 fJ; with
    # the load's 32.4 fJ, 1 % of 37.62 fJ over 1.8 V and the 1.833333 ns left of the present window
    energy = 1.8 * 3.0e-15 - 1.8 * 1.0e-7 * 1e-9
    limit = current_limit(energy, 1.0)
    assert limit == pytest.approx(0.01 * 37.62e-15 / (1.8 * 1.833333e-9), rel=1e-6)
    assert limit == pytest.approx(114.0e-9, rel=1e-3)
    values = settled_values(i_r=-(LEAKAGE["A"] + share * limit))
    found = characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)
    assert (found == []) == passes
    if not passes:
        assert "over the last tenth after the input rise" in found[0]


def test_a_current_below_leakage_counts_as_well():
    limit = current_limit(1.8 * 3.0e-15 - 1.8 * 1.0e-7 * 1e-9, 1.0)
    values = settled_values(i_r=-(LEAKAGE["A"] - 1.01 * limit))
    assert characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)


def test_the_present_window_is_held_to_its_output_alone():
    # Some cells carry a slow tail through the present window, which is the reference
    values = settled_values(i_r=-(LEAKAGE["A"] + 1e-3))
    present = (characterise.present_window(0.1, 0.01, SWING),) * 2
    assert characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, present) == []
    assert characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)


@pytest.mark.parametrize("name, value, passes", [("y_r", 0.0179, True), ("y_r", 0.0181, False),
                                                 ("y_f", 1.7821, True), ("y_f", 1.7819, False)])
def test_an_output_just_outside_its_band_is_unsettled_in_the_present_window_too(name, value, passes):
    values = settled_values(**{name: value})
    present = (characterise.present_window(0.1, 0.01, SWING),) * 2
    found = characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, present)
    assert (found == []) == passes


@pytest.mark.parametrize("name, value, passes", [("y_r", 0.0179, True), ("y_r", 0.0181, False),
                                                 ("y_f", 1.7821, True), ("y_f", 1.7819, False)])
def test_an_output_just_outside_its_band_is_unsettled(name, value, passes):
    values = settled_values(**{name: value})
    found = characterise.unsettled("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)
    assert (found == []) == passes


def test_the_owed_load_charge_by_hand():
    # Input fall, output rising to 1.79 V at the window's end into 0.01 pF:
    #   supply 21 fC x 1.8 V = 37.8 fJ; leakage 1.8 V x 200 nA x 1 ns = 0.36 fJ
    #   load C V^2 = 0.01 pF x 1.8 V x 1.8 V = 32.4 fJ
    #   owed 0.01 pF x (1.8 - 1.79) V x 1.8 V = 0.18 fJ
    #   energy 37.8 - 0.36 - 32.4 + 0.18 = 5.22 fJ
    values = settled_values(y_f=1.79)
    found = characterise.edges("inv", "A", {}, values, 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)
    assert found["rise"]["energy"] == pytest.approx(5.22e-3, rel=1e-9)
    settled = characterise.edges("inv", "A", {}, settled_values(y_f=1.8), 0.01, VDD, 0.1, LIMITS, LEAKAGE, WINDOWS)
    assert settled["rise"]["energy"] == pytest.approx(5.04e-3, rel=1e-9)


# Reruns

def planned_job(windows: tuple[float, float], values: dict | None, error: str | None = None):
    variant = Variant("fresh", "tt_025C_1v80", Path("inverter.sp"))
    variant.leakage = dict(LEAKAGE)
    key = ("A", "-", 0.1, 0.01)
    variant.windows[key] = windows
    if error:
        variant.errors[key] = error
    else:
        variant.measured[key] = values
        variant.keys[key] = "a" * 64
    job = CellJob("arbti_inv_01v8", "inv", "01v8", [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [variant])
    sweep = characterise.CellSweep("fresh", "* inverter", [], meaning={"p0": key}, variant=variant)
    return job, variant, sweep, key


PRESENT = (characterise.present_window(0.1, 0.01, SWING),) * 2


@pytest.mark.parametrize("y_r, again", [(0.0181, True), (0.0179, False)])
def test_a_window_just_too_short_reruns_and_one_just_long_enough_does_not(y_r, again):
    job, variant, sweep, key = planned_job(WINDOWS, settled_values(y_r=y_r))
    wanted = characterise.settle_reruns(job, [sweep], CORNER, LIMITS)
    assert bool(wanted) == again
    if again:
        assert wanted == {"fresh": [("A", {}, 0.1, 0.01)]}
        assert key not in variant.measured and variant.windows[key] == PRESENT
    else:
        assert key in variant.measured and variant.windows[key] == WINDOWS


def test_a_measurement_that_fails_in_a_short_window_reruns():
    job, variant, sweep, key = planned_job(WINDOWS, None, error="no value for d_r")
    assert characterise.settle_reruns(job, [sweep], CORNER, LIMITS) == {"fresh": [("A", {}, 0.1, 0.01)]}
    assert key not in variant.errors and variant.windows[key] == PRESENT


def test_a_measurement_that_fails_in_the_present_window_is_an_error():
    job, variant, sweep, key = planned_job(PRESENT, None, error="no value for d_r")
    assert characterise.settle_reruns(job, [sweep], CORNER, LIMITS) == {}
    assert "no value for d_r" in variant.errors[key]


def test_a_point_that_does_not_settle_in_the_present_window_is_an_error_and_never_written():
    job, variant, sweep, key = planned_job(PRESENT, settled_values(y_r=0.05))
    assert characterise.settle_reruns(job, [sweep], CORNER, LIMITS) == {}
    assert key not in variant.measured
    assert "not settled in the present window: output at 0.05 V after the input rise" in variant.errors[key]
    with pytest.raises(ValueError, match="not settled in the present window"):
        characterise.grid_edges(job, variant, "A", {}, 0.1, 0.01, CORNER, LIMITS)


def test_reruns_are_counted_per_cell():
    job = characterise.CellJob("arbti_inv_01v8", "inv", "01v8", [0.01], [0.01], [])
    assert job.reruns == 0


# Recorded windows read back

def test_recorded_windows_read_back_and_a_garbled_entry_fails(tmp_path):
    content = {"windows": {"A !B 0.01 0.0005": [0.633333, 0.7], "B - 1.5 0.1": [25.5, 25.5]}}
    assert characterise.recorded_windows(content, tmp_path) == {("A", "!B", 0.01, 0.0005): (0.633333, 0.7),
                                                                ("B", "-", 1.5, 0.1): (25.5, 25.5)}
    for garbled in ({"A - 0.01": [1, 1]}, {"A - 0.01 0.1": [1]}, {"A - 0.01 0.1": [1, 0]},
                    {"A - 0.01 0.1": ["x", 1]}, {"A - 0.01 0.1": [1, float("inf")]}, []):
        with pytest.raises(characterise.CharacteriseError, match="windows"):
            characterise.recorded_windows({"windows": garbled}, tmp_path)


# A stored point run again alone

def fresh_header(tmp_path, monkeypatch, cell: str, kind: str, corner_name: str) -> tuple[dict, str]:
    """The characteriser's deck header of a fresh own cell, with its netlist, cache and runs in tmp_path."""
    from arbti import cells, config, spice

    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setenv("ARBTI_CACHE", str(tmp_path / "cache"))
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    corner = config.corner(corner_name)
    netlist = cells.write_netlist(cell, corner["name"], None, f"{cell}, fresh, for a deck test")
    return corner, characterise.header_text(cell, kind, corner, netlist)


def test_a_stored_point_run_alone_with_its_options_reordered_gives_identical_digits(tmp_path, monkeypatch):
    from arbti import spice

    corner, header = fresh_header(tmp_path, monkeypatch, "arbti_inv_01v8", "inv", "tt_025C_1v80")
    assert ".options method=trap xmu=0.45 reltol=1e-4" in header
    below, stored = (0.01, 0.0005), (0.0230506, 0.0005)

    # In the characterisation the stored point takes its windows from the point below it
    first = characterise.transient_point("inv", "A", {}, *below, corner["vdd"], LIMITS)
    with spice.Runner(1) as runner:
        found = runner.simulate([spice.Sweep("below", header, [spice.Point("p0", first.block, first.expects)],
                                             session="inv")])
        values = found["below"].values["p0"]
        windows = tuple(characterise.sized_window(*stored, SWING, characterise.response(values[f"d_{tag}"],
                                                                                         values[f"t_{tag}"]))
                        for tag in ("r", "f"))
        assert all(each < characterise.present_window(*stored, SWING) for each in windows)
        point = characterise.transient_point("inv", "A", {}, *stored, corner["vdd"], LIMITS, windows)
        found = runner.simulate([spice.Sweep("stored", header, [spice.Point("p0", point.block, point.expects)],
                                             session="inv")])
    stored_values = found["stored"].values["p0"]

    # Alone, in a new session whose options stand in the other order, with the recorded windows
    reordered = header.replace(".options method=trap xmu=0.45 reltol=1e-4", ".options reltol=1e-4 xmu=0.45 method=trap")
    with spice.Runner(1) as runner:
        again = runner.simulate([spice.Sweep("alone", reordered, [spice.Point("p0", point.block, point.expects)])])
    assert again["alone"].cached == 0 and again["alone"].transients == 1
    assert again["alone"].values["p0"] == stored_values


STOPPED_LOADS = (0.0005, 0.00120914)


@pytest.fixture(scope="module")
def stopped(tmp_path_factory):
    """Both points that stopped plain trap, run in one session of the fresh g5v0d10v5 NOR2 at ss_100C_3v00."""
    from arbti import spice

    found = {}
    with pytest.MonkeyPatch.context() as monkeypatch:
        corner, header = fresh_header(tmp_path_factory.mktemp("stopped"), monkeypatch, "arbti_nor2_g5v0d10v5",
                                      "nor2", "ss_100C_3v00")
        with spice.Runner(1) as runner:
            for load in STOPPED_LOADS:
                point = characterise.transient_point("nor2", "B", {"A": 0}, 0.01, load, corner["vdd"], LIMITS)
                name = f"stopped/{load}"
                sweep = spice.Sweep(name, header, [spice.Point("p0", point.block, point.expects)], session="nor2")
                found[load] = runner.simulate([sweep])[name]
    return found


@pytest.mark.parametrize("load", STOPPED_LOADS)
def test_the_points_that_stopped_plain_trap_finish(stopped, load):
    # Plain trapezoidal steps never got past 0.115 ns at 0.5 fF, and with xmu 0.495 the 1.2 fF
    # point stopped there on "timestep too small". A deck without enough damping hangs or fails here.
    found = stopped[load]
    assert not found.errors and found.transients == 1
    assert 0.03 < found.values["p0"]["d_r"] * 1e9 < 0.06
