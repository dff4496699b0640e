"""Threshold-shift model: the hand calculation of doc/nbti.rst and the model's limits."""

import dataclasses
import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from arbti import config, flow, nbti, spice

CASES = Path(__file__).parent / "cases" / "nbti"
PROFILES = Path(__file__).parent / "cases" / "profiles"
PROFILE = "ten-year-105C"
SETS = ("rd-predictive", "rd-h-matched")

# doc/nbti.rst, hand calculation at tt, 105 °C, ten years, duty 0.5, T_clk 0.01 s.
# Kv and the shift are given for rd-predictive (n = 1/6) and rd-h-matched (n = 1/4).
C = 29.48123  # nm^2/s
HAND = {
    "01v8": dict(vth=0.5516848, tox=4.23, E_ox=0.2951100, fraction=8.174579e-05,
                 Kv=(1.558922e-05, 6.297451e-05), shift=(0.1650388, 0.1650388)),
    "01v8_lvt": dict(vth=0.1217809, tox=4.23, E_ox=0.3967421, fraction=8.174579e-05,
                     Kv=(3.844686e-05, 1.553107e-04), shift=(0.2229795, 0.2591817)),
    "01v8_hvt": dict(vth=0.6936105, tox=4.23, E_ox=0.2615578, fraction=8.174579e-05,
                     Kv=(1.130873e-05, 4.568298e-05), shift=(0.1482914, 0.1405662)),
    "g5v0d10v5": dict(vth=0.7431116, tox=11.75, E_ox=0.2176075, fraction=2.220337e-04,
                      Kv=(1.551166e-04, 6.266120e-04), shift=(0.2544289, 0.3158941)),
}
STATIC_01V8 = 0.6518166     # V, rd-predictive at duty 1
NEAR_STATIC_01V8 = 0.1874256  # V, rd-predictive at duty 1 - 1e-9
STATIC_MATCHED_LVT = 1.661027  # V, rd-h-matched at duty 1 on 01v8_lvt, 17.2 mV under its overdrive
TEN_YEARS = 315576000.0     # s


def shift(parameters, duty=0.5, vgs=1.8, seconds=315576000.0, period=0.01, vth=0.5516848):
    return nbti.threshold_shift(vth, 4.23, vgs, 378.15, seconds, duty, period, parameters)


@pytest.fixture(scope="module")
def predictive():
    return nbti.load_parameter_set("rd-predictive", n="1/6")


@pytest.mark.parametrize("flavour", HAND)
@pytest.mark.parametrize("index", [0, 1], ids=SETS)
def test_hand_calculation(flavour, index):
    hand = HAND[flavour]
    result = nbti.device_shift(flavour, "tt", PROFILE, SETS[index], pin="A")
    terms = result.terms
    assert result.vth == pytest.approx(hand["vth"], rel=1e-6)
    assert result.tox == pytest.approx(hand["tox"], rel=1e-6)
    assert terms["C"] == pytest.approx(C, rel=1e-6)
    assert terms["E_ox"] == pytest.approx(hand["E_ox"], rel=1e-6)
    assert 1.0 - terms["beta"] == pytest.approx(hand["fraction"], rel=1e-6)
    assert terms["Kv"] == pytest.approx(hand["Kv"][index], rel=1e-6)
    assert result.volts == pytest.approx(hand["shift"][index], rel=1e-6)


# doc/nbti.rst, hand calculation at ss: the ss PMOS |Vth| at 105 °C, the rest as at tt
HAND_SS_01V8 = dict(vth=0.6053859, E_ox=0.2824147, Kv=1.382965e-05, bracket=3.987908e-03, shift=0.1585800)


def test_hand_calculation_at_ss():
    result = nbti.device_shift("01v8", "ss", PROFILE, "rd-predictive", pin="A")
    assert result.vth == pytest.approx(HAND_SS_01V8["vth"], rel=1e-6)
    for key in ("E_ox", "Kv", "bracket"):
        assert result.terms[key] == pytest.approx(HAND_SS_01V8[key], rel=1e-6)
    assert result.volts == pytest.approx(HAND_SS_01V8["shift"], rel=1e-6)
    assert result.volts != pytest.approx(HAND["01v8"]["shift"][0], rel=1e-3)


def test_the_aged_netlist_at_ss_carries_the_ss_shift(tmp_path, monkeypatch):
    from arbti import cells
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    corner = config.corner("ss_100C_1v60")
    profile = nbti.load_profile(PROFILE)
    parameters = nbti.load_parameter_set("rd-predictive", n="1/6")
    _, aged, shifts = flow.write_netlists("arbti_inv_01v8", corner, profile, parameters)
    text = aged.read_text()
    written = float(re.search(r"^\.param dvth_mp_a = (\S+)", text, re.MULTILINE).group(1))
    assert written == pytest.approx(HAND_SS_01V8["shift"], rel=1e-6)
    assert "|Vth| 0.6053859 V" in text


def test_matched_set_meets_predictive_at_its_point():
    first = nbti.device_shift("01v8", "tt", PROFILE, "rd-predictive")
    second = nbti.device_shift("01v8", "tt", PROFILE, "rd-h-matched")
    assert second.volts == pytest.approx(first.volts, rel=1e-12)
    assert (first.n, second.n) == (Fraction(1, 6), Fraction(1, 4))


def test_shift_grows_with_overdrive_and_duty(predictive):
    by_supply = [shift(predictive, vgs=v) for v in (1.6, 1.8, 1.95)]
    by_duty = [shift(predictive, duty=d) for d in (0.2, 0.5, 0.8, 0.99)]
    assert by_supply == sorted(by_supply) and len(set(by_supply)) == 3
    assert by_duty == sorted(by_duty) and len(set(by_duty)) == 4


@pytest.mark.parametrize("name", SETS)
def test_time_slope_approaches_n(name):
    parameters = nbti.load_parameter_set(name)
    n = float(parameters.n)

    def slope(seconds):
        return (math.log(shift(parameters, seconds=seconds * 1.001) / shift(parameters, seconds=seconds))
                / math.log(1.001))

    # At 1e14 s the shift passes the overdrive, so the long-time end is 1e11 s.
    assert abs(slope(1e11) - n) < 1e-5
    assert abs(slope(1e11) - n) < abs(slope(1e8) - n)


def test_set_refuses_another_n():
    with pytest.raises(nbti.NbtiError, match=r"fitted for n = 1/6.*n = 1/4"):
        nbti.load_parameter_set("rd-predictive", n="1/4")
    with pytest.raises(nbti.NbtiError, match=r"fitted for n = 1/4"):
        nbti.load_parameter_set("rd-h-matched", n=1 / 6)


@pytest.mark.parametrize("value", [-1e-9, 1 + 1e-9])
def test_duty_and_probability_outside_unit_range(predictive, value):
    profile = nbti.load_profile(PROFILE)
    with pytest.raises(nbti.NbtiError, match="outside"):
        shift(predictive, duty=value)
    with pytest.raises(nbti.NbtiError, match="P\\(A = 1\\)"):
        nbti.duty(dataclasses.replace(profile, inputs={"A": value}), "A")
    assert nbti.duty(dataclasses.replace(profile, inputs={"A": 1.0}), "A") == 0.0
    assert nbti.duty(profile, "B") == 0.5


def test_profile_file_with_probability_past_one():
    with pytest.raises(nbti.NbtiError, match=r"probability-above-one\.toml.*'A'"):
        nbti.load_profile("probability-above-one", folder=CASES)


def test_missing_constant_and_garbled_file():
    with pytest.raises(config.ConfigError, match=r"missing-K\.toml: \[constants\]: 'K' is missing"):
        nbti.load_parameter_set("missing-K", folder=CASES)
    with pytest.raises(config.ConfigError, match=r"garbled\.toml: not valid TOML"):
        nbti.load_parameter_set("garbled", folder=CASES)


def test_constant_stress_uses_static_form(predictive):
    static = [shift(predictive, duty=1.0, period=period) for period in (1e-4, 0.01, 1.0)]
    assert static[0] == pytest.approx(STATIC_01V8, rel=1e-6)
    assert static[0] == static[1] == static[2]
    assert shift(predictive, duty=1 - 1e-9) == pytest.approx(NEAR_STATIC_01V8, rel=1e-6)


def test_default_profile():
    profile = nbti.load_profile(PROFILE)
    assert (profile.suffix, profile.seconds, profile.kelvin) == ("nbti10y", 315576000.0, 378.15)
    assert (profile.vdd, profile.period, nbti.duty(profile, "A")) == (None, 0.01, 0.5)


def test_unknown_process_section_fails():
    with pytest.raises(spice.SpiceError, match="section definition nokit not found"):
        nbti.pmos_threshold("01v8", "nokit", 105.0, 1.8)


# Limits of the parameter sets and profiles

@pytest.mark.parametrize("name, key", [("K-nan", "K"), ("K-inf", "K"), ("t_e-inf", "t_e")])
def test_non_finite_constant_fails(name, key):
    where = re.escape(f"{name}.toml: [constants]: '{key}'")
    with pytest.raises(config.ConfigError, match=rf"{where} must be a finite number, not (nan|inf)"):
        nbti.load_parameter_set(name, folder=CASES)


def test_a_constant_that_overflows_the_equation_fails_by_name():
    huge = nbti.load_parameter_set("K-overflow", folder=CASES)
    with pytest.raises(nbti.NbtiError, match="equation \\(1\\) overflows with parameter set 'K-overflow'"):
        nbti.shift_terms(0.55, 4.23, 1.8, 378.15, 3.156e8, 0.5, 0.01, huge)


def test_profile_with_non_finite_temperature_fails():
    with pytest.raises(config.ConfigError, match=r"temperature-inf\.toml: 'temperature' must be a finite number"):
        nbti.load_profile("temperature-inf", folder=PROFILES)


@pytest.mark.parametrize("name, message", [
    ("suffix-with-underscore", "'suffix' must be a plain word of a to z and 0 to 9, not 'nbti_10y'"),
    ("suffix-missing", "'suffix' is missing"),
])
def test_profile_suffix_missing_or_not_a_word_fails(name, message):
    with pytest.raises(config.ConfigError, match=re.escape(f"{name}.toml: {message}")):
        nbti.load_profile(name, folder=PROFILES)


@pytest.mark.parametrize("first, second", [("ten-year-105C", "probability-0.2"),
                                           ("probability-0.2", "ten-year-105C")])
def test_suffix_shared_by_two_profiles_fails(first, second):
    folder = PROFILES / "shared-suffix"
    pattern = re.escape(f"{folder / first}.toml: suffix 'nbti10y' is also the suffix of {folder / second}.toml")
    with pytest.raises(config.ConfigError, match=pattern):
        nbti.load_profile(first, folder=folder)


# Shifts that reach the overdrive

@pytest.fixture(scope="module")
def matched():
    return nbti.load_parameter_set("rd-h-matched")


@pytest.fixture(scope="module")
def high_voltage():
    """|Vth| and t_ox of the g5v0d10v5 PMOS at tt, 105 °C and 3.3 V, read through ngspice."""
    threshold = nbti.pmos_threshold("g5v0d10v5", "tt", 105.0, 3.3)
    assert threshold.vth == pytest.approx(HAND["g5v0d10v5"]["vth"], rel=1e-6)
    assert threshold.tox == 11.75
    return threshold


def static(threshold, parameters, seconds=TEN_YEARS):
    return nbti.shift_terms(threshold.vth, threshold.tox, 3.3, 378.15, seconds, 1.0, 0.01, parameters)


def test_static_shift_past_the_overdrive_fails(high_voltage, matched):
    with pytest.raises(nbti.NbtiError, match=r"shift 3\.336379 V reaches the overdrive"
                                             r" Vgs - \|Vth\| = 3\.3 - 0\.7431116 = 2\.556888 V"
                                             r" \(static form\)"):
        static(high_voltage, matched)


def test_static_shift_on_either_side_of_the_overdrive(high_voltage, matched):
    Kv = static(high_voltage, matched, seconds=1.0)["Kv"]
    overdrive = 3.3 - high_voltage.vth

    # Time at which (Kv^2 t)^n equals the overdrive
    limit = overdrive ** (1.0 / float(matched.n)) / Kv ** 2
    below = static(high_voltage, matched, seconds=limit * (1 - 1e-9))["shift"]
    assert overdrive * (1 - 1e-9) < below < overdrive
    with pytest.raises(nbti.NbtiError, match="reaches the overdrive"):
        static(high_voltage, matched, seconds=limit * (1 + 1e-9))


def test_device_past_the_overdrive_is_named():
    profile = nbti.load_profile("constant-stress", folder=PROFILES)
    names = ("g5v0d10v5 PMOS sky130_fd_pr__pfet_g5v0d10v5, gate pin A, profile 'constant-stress',"
             " parameter set 'rd-h-matched': shift 3.336379 V reaches the overdrive")
    with pytest.raises(nbti.NbtiError, match=re.escape(names)):
        nbti.device_shift("g5v0d10v5", "tt", profile, "rd-h-matched", pin="A")


def test_device_just_below_the_overdrive_passes():
    profile = nbti.load_profile("constant-stress", folder=PROFILES)
    shift = nbti.device_shift("01v8_lvt", "tt", profile, "rd-h-matched", pin="A")
    assert shift.terms["form"] == "static"
    assert shift.volts == pytest.approx(STATIC_MATCHED_LVT, rel=1e-6)
    assert shift.terms["overdrive"] - shift.volts == pytest.approx(0.0171924, abs=1e-7)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_shift_that_is_not_a_number_fails(value):
    terms = dict(shift=value, overdrive=1.248315, vgs=1.8, vth=0.5516848, form="static")
    with pytest.raises(nbti.NbtiError, match=rf"shift is {value}, not a number of volts \(static form\)"):
        nbti.below_overdrive(terms)


@pytest.mark.parametrize("value", [math.nan, math.inf])
@pytest.mark.parametrize("argument", ["vth", "tox", "vgs", "kelvin", "seconds", "period"])
def test_non_finite_input_fails(predictive, argument, value):
    inputs = dict(vth=0.5516848, tox=4.23, vgs=1.8, kelvin=378.15, seconds=TEN_YEARS, duty=0.5,
                  period=0.01)
    inputs[argument] = value
    with pytest.raises(nbti.NbtiError, match="must be a finite number"):
        nbti.shift_terms(parameters=predictive, **inputs)


@pytest.mark.parametrize("flavour, share", [("01v8", 0.1322), ("01v8_lvt", 0.1329), ("01v8_hvt", 0.1340),
                                            ("g5v0d10v5", 0.0995)])
def test_each_shift_is_a_small_share_of_its_overdrive(flavour, share):
    # doc/nbti.rst gives these shares; the cells report names a flavour at 40 % or more
    hand = HAND[flavour]
    vdd = config.flavour(flavour)["vdd"]
    assert hand["shift"][0] / (vdd - hand["vth"]) == pytest.approx(share, abs=5e-5)


# Outside the models' range

@pytest.mark.parametrize("name, message", [
    ("stress-minus-300C", "'temperature' -300 C lies at or below absolute zero (-273.15 C)"),
    ("stress-absolute-zero", "'temperature' -273.15 C lies at or below absolute zero (-273.15 C)"),
    ("temperature-garbled", "'temperature' has the wrong type ('105 C')"),
])
def test_profile_below_absolute_zero_or_garbled_fails_by_file(name, message):
    with pytest.raises(config.ConfigError, match=re.escape(f"{PROFILES / name}.toml: {message}")):
        nbti.load_profile(name, folder=PROFILES)


def test_a_profile_below_absolute_zero_made_in_code_fails_before_ngspice():
    profile = dataclasses.replace(nbti.load_profile(PROFILE), temperature=-300.0)
    with pytest.raises(config.ConfigError, match=r"profile 'ten-year-105C': 'temperature' -300 C lies at or below"):
        nbti.device_shift("01v8", "nokit", profile, "rd-predictive")


@pytest.mark.parametrize("celsius, count", [(125.0, 0), (125.01, 1), (-40.0, 0), (-40.01, 1)])
def test_stress_temperature_just_past_the_models_range(celsius, count):
    profile = dataclasses.replace(nbti.load_profile(PROFILE), temperature=celsius)
    found = nbti.remarks(profile, "01v8", "g5v0d10v5")
    assert found == [f"model extrapolation: stress temperature {celsius:g} C lies outside the models'"
                     " -40 C to 125 C"][:count]


@pytest.mark.parametrize("flavour, top", [("01v8", 1.95), ("g5v0d10v5", 3.6)])
def test_stress_supply_just_above_the_highest_fit_supply(flavour, top):
    profile = nbti.load_profile(PROFILE)
    assert nbti.remarks(dataclasses.replace(profile, vdd=top), flavour) == []
    assert nbti.remarks(dataclasses.replace(profile, vdd=top + 0.001), flavour) == [
        f"model extrapolation: stress supply {top + 0.001:g} V on {flavour} lies above its highest fit"
        f" supply of {top:g} V"]


def test_profiles_outside_the_range_name_each_remark_once():
    hot, cold, high = (nbti.load_profile(name, folder=PROFILES)
                       for name in ("stress-150C", "stress-minus-60C", "stress-5V"))
    flavours = ("01v8", "01v8_lvt", "01v8_hvt", "g5v0d10v5")
    assert nbti.remarks(hot, *flavours) == [
        "model extrapolation: stress temperature 150 C lies outside the models' -40 C to 125 C"]
    assert nbti.remarks(cold, *flavours) == [
        "model extrapolation: stress temperature -60 C lies outside the models' -40 C to 125 C"]
    assert nbti.remarks(high, "01v8", "g5v0d10v5") == [
        "model extrapolation: stress supply 5 V on 01v8 lies above its highest fit supply of 1.95 V",
        "model extrapolation: stress supply 5 V on g5v0d10v5 lies above its highest fit supply of 3.6 V"]
    for name in ("ten-year-105C", "ten-year-105C-p00", "ten-year-105C-p20", "ten-year-105C-p80"):
        assert nbti.remarks(nbti.load_profile(name), *flavours) == []


@pytest.fixture
def threshold(monkeypatch):
    """The 01v8 |Vth| and t_ox of the hand calculation, without an ngspice run."""
    monkeypatch.setattr(nbti, "pmos_threshold", lambda *arguments: nbti.Threshold(0.5516848, 4.23, "f" * 64))


def test_the_shift_comment_carries_the_remark(threshold):
    hot = nbti.device_shift("01v8", "tt", nbti.load_profile("stress-150C", folder=PROFILES), "rd-predictive", "A")
    assert hot.remarks == ("model extrapolation: stress temperature 150 C lies outside the models' -40 C to 125 C",)
    assert hot.comment().endswith(", run ffffffff; model extrapolation: stress temperature 150 C lies outside"
                                  " the models' -40 C to 125 C")
    usual = nbti.device_shift("01v8", "tt", PROFILE, "rd-predictive", "A")
    assert usual.remarks == ()
    assert usual.comment().endswith(", t_ox 4.23 nm, run ffffffff")


# Shifts past half the overdrive, and lifetimes below one period

def overdrive_terms(shift):
    return dict(shift=shift, overdrive=1.2, vgs=1.8, vth=0.6, form="alternating")


@pytest.mark.parametrize("volts, count", [(0.6, 0), (0.6 + 1e-9, 1), (0.3, 0), (1.19, 1)])
def test_a_shift_just_past_half_the_overdrive_is_remarked(volts, count):
    assert nbti.overdrive_remarks(overdrive_terms(volts)) == [
        f"shift {volts:.6g} V passes half the overdrive of 1.2 V (Vdd 1.8 V minus |V_th| 0.6 V)"][:count]


def test_the_shift_comment_at_400C_says_it_passes_half_the_overdrive(monkeypatch):
    # |V_th| and t_ox of the 01v8 PMOS at tt and 400 °C, as ngspice gives them
    monkeypatch.setattr(nbti, "pmos_threshold", lambda *arguments: nbti.Threshold(0.1385272, 4.23, "f" * 64))
    hot = nbti.device_shift("01v8", "tt", nbti.load_profile("stress-400C", folder=CASES), "rd-predictive", "A")
    assert hot.volts == pytest.approx(1.60271, abs=5e-6)
    assert hot.remarks == ("model extrapolation: stress temperature 400 C lies outside the models' -40 C to 125 C",
                           "shift 1.60271 V passes half the overdrive of 1.66147 V (Vdd 1.8 V minus |V_th|"
                           " 0.1385272 V)")
    assert hot.comment().endswith("; " + "; ".join(hot.remarks))


@pytest.mark.parametrize("seconds", [0.0, 1e-6, 0.005, 0.01 * (1 - 1e-9)])
def test_a_lifetime_shorter_than_one_period_fails(predictive, seconds):
    with pytest.raises(nbti.NbtiError, match=r"is shorter than one stress-recovery period T_clk of 0\.01 s"):
        shift(predictive, seconds=seconds)


def test_a_lifetime_of_one_period_passes(predictive):
    assert shift(predictive, seconds=0.01) == pytest.approx(0.010337, abs=1e-6)
    assert shift(predictive, seconds=0.01) < shift(predictive, seconds=0.02)


def test_a_lifetime_shorter_than_one_period_under_constant_stress_passes(predictive):
    # The static form has no period, and its shift grows with the time
    assert 0 < shift(predictive, duty=1.0, seconds=0.001) < shift(predictive, duty=1.0, seconds=0.005)


def test_a_profile_shorter_than_one_period_fails_naming_it(threshold):
    profile = nbti.load_profile("shorter-than-period", folder=CASES)
    assert profile.seconds == pytest.approx(0.00315576)
    with pytest.raises(nbti.NbtiError, match=re.escape("profile 'shorter-than-period', parameter set 'rd-predictive':"
                                                       " stress time 0.00315576 s is shorter than one")):
        nbti.device_shift("01v8", "tt", profile, "rd-predictive", "A")
