import dataclasses
from fractions import Fraction
from pathlib import Path

import pytest

from arbti import audit, characterise, cells
from test_characterise import LIMITS

PROFILES = audit.PROFILES
CONSTANTS = audit.read_toml(audit.SETS / "rd-predictive.toml")["constants"]
TEN_YEARS = 10 * 365.25 * 86400.0


def shift_of(vth=0.5516848, tox=4.23, vdd=1.8, duty=0.5):
    return audit.equation_one(vth, tox, vdd, 378.15, TEN_YEARS, duty, 0.01, CONSTANTS, Fraction(1, 6))


# The audit's own equation (1) against the hand calculation of doc/nbti.rst

@pytest.mark.parametrize("vth, tox, vdd, duty, hand", [
    (0.5516848, 4.23, 1.8, 0.5, 0.1650388),     # 01v8
    (0.1217809, 4.23, 1.8, 0.5, 0.2229795),     # 01v8_lvt
    (0.7431116, 11.75, 3.3, 0.5, 0.2544289),    # g5v0d10v5
    (0.5516848, 4.23, 1.8, 1.0, 0.6518166),     # 01v8, static
])
def test_the_audit_shift_matches_the_hand_calculation(vth, tox, vdd, duty, hand):
    assert shift_of(vth, tox, vdd, duty) == pytest.approx(hand, rel=1e-6)


# Netlists

def written(tmp_path: Path, kind="nand2", value=None, edit=None) -> Path:
    shifts = {device: {"value": shift_of() if value is None else value,
                       "comment": f"dvth {shift_of():.6g} V (rd-predictive, n 1/6, alternating): t 3.15576e+08 s,"
                                  f" duty 0.5, T_clk 0.01 s, T 378.15 K, Vdd 1.8 V, |Vth| 0.5516848 V,"
                                  f" t_ox 4.23 nm, run 74c25a78"}
              for device in cells.KINDS[kind].pmos}
    text = cells.netlist_text(kind, "01v8", shifts, "test")
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"arbti_{kind}_01v8.sp"
    path.write_text(text)
    return path


def test_a_good_netlist_passes_the_scan(tmp_path):
    netlist = audit.read_netlist(written(tmp_path))
    assert audit.scan(netlist, "arbti_nand2_01v8") == []


def test_two_sources_on_one_gate_and_none_on_another_fail(tmp_path):
    path = written(tmp_path, edit=("Vnbti_mp_b mp_b_g B", "Vnbti_mp_b mp_a_g B"))
    problems = audit.scan(audit.read_netlist(path), "arbti_nand2_01v8")
    assert any("PMOS mp_a gate mp_a_g has 2 shift sources" in problem for problem in problems)
    assert any("PMOS mp_b gate mp_b_g has 0 shift sources" in problem for problem in problems)


def test_a_source_on_an_nmos_gate_fails_naming_the_arc(tmp_path):
    path = written(tmp_path, "inv", edit=("Xmn_a Y A VGND", "Xmn_a Y mp_a_g VGND"))
    problems = audit.scan(audit.read_netlist(path), "arbti_inv_01v8")
    assert "arbti_inv_01v8 A to Y: NMOS mn_a gate mp_a_g has a shift source (Vnbti_mp_a)" in problems


@pytest.mark.parametrize("edit, message", [
    ((".param dvth_mp_a = 0.1650388", ".param dvth_mp_a = 0.16x"), "garbled parameter"),
    ((".ends", ""), "no complete subcircuit"),
    (("DC {dvth_mp_a}", "DC 0.165"), "is not DC"),
])
def test_a_garbled_netlist_fails(tmp_path, edit, message):
    with pytest.raises(audit.AuditError, match=message):
        audit.read_netlist(written(tmp_path, "inv", edit=edit))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(audit.AuditError, match="missing"):
        audit.read_netlist(tmp_path / "arbti_inv_01v8.sp")


# Shift values

PROFILE = audit.read_toml(PROFILES / "ten-year-105C.toml")


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_a_source_just_past_one_percent_fails(tmp_path, factor, passes):
    netlist = audit.read_netlist(written(tmp_path, "inv", value=shift_of() * factor))
    rows = audit.check_sources(netlist, "arbti_inv_01v8", "inv", 1.8, PROFILE)
    assert (rows[0]["problem"] is None) is passes
    if not passes:
        assert "arbti_inv_01v8 A to Y: PMOS mp_a shift" in rows[0]["problem"]


def test_a_shift_at_the_overdrive_fails(tmp_path):
    netlist = audit.read_netlist(written(tmp_path, "inv", value=1.8 - 0.5516848 + 1e-6))
    rows = audit.check_sources(netlist, "arbti_inv_01v8", "inv", 1.8, PROFILE)
    assert "reaches the overdrive" in rows[0]["problem"]


def test_the_duty_comes_from_the_profile_file():
    assert audit.duty_of(audit.read_toml(PROFILES / "ten-year-105C-p20.toml"), "A") == pytest.approx(0.8)
    assert audit.duty_of({"probability": 0.5, "inputs": {"B": 0.9}}, "B") == pytest.approx(0.1)


def test_a_missing_or_garbled_profile_fails(tmp_path):
    with pytest.raises(audit.AuditError, match="missing"):
        audit.read_toml(tmp_path / "nokit.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("suffix = \n")
    with pytest.raises(audit.AuditError, match="does not parse"):
        audit.read_toml(path)


# Ratio bounds

def test_the_rising_ratio_just_past_each_bound_fails():
    prediction = 0.2
    lower, upper = audit.bounds(prediction)
    assert audit.rise_verdict("c", "A", 1 + lower + 1e-4, prediction) is None
    assert audit.rise_verdict("c", "A", 1 + upper - 1e-4, prediction) is None
    assert audit.rise_verdict("c", "A", 1 + lower - 1e-4, prediction).startswith("c A to Y rise")
    assert audit.rise_verdict("c", "A", 1 + upper + 1e-4, prediction) is not None


@pytest.mark.parametrize("ratio, passes", [(0.9801, True), (0.9799, False), (1.0199, True), (1.0201, False)])
def test_the_falling_ratio_just_past_two_percent_fails(ratio, passes):
    assert (audit.fall_verdict("arbti_nor2_01v8", "A", ratio) is None) is passes


@pytest.mark.parametrize("ratios", [
    [(0.2, 1.21), (0.5, 1.24), (0.8, 1.26)],
    [(0.8, 1.26), (0.2, 1.21), (0.5, 1.24)],
])
def test_a_ratio_growing_with_duty_passes_in_any_order(ratios):
    assert audit.duty_verdict("arbti_inv_01v8", "A", ratios) is None


@pytest.mark.parametrize("ratios", [
    [(0.2, 1.26), (0.5, 1.24), (0.8, 1.21)],
    [(0.5, 1.24), (0.8, 1.24), (0.2, 1.21)],
])
def test_a_ratio_falling_or_flat_with_duty_fails(ratios):
    assert "does not grow with the duty" in audit.duty_verdict("arbti_inv_01v8", "A", ratios)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_tightest_margin_is_picked_in_either_order(order):
    rows = [{"cell": "a", "rise_margin": 0.5}, {"cell": "b", "rise_margin": 0.2}, {"cell": "c", "rise_margin": 0.9}]
    assert audit.worst([rows[i] for i in order], "rise_margin")["cell"] == "b"


def test_the_first_order_prediction_by_hand():
    model = {"k": 2.4, "cp": 0.005, "vth0": 1.0, "alpha": 1.1, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2,
             "curvature_slope": -0.6, "vdd_ref": 1.8}
    # 1.2 * 0.165039 at the reference supply, and 1.2 * exp(1.5 * 0.2) * 0.165039 at 1.6 V
    assert audit.first_order(model, 0.165039, 1.8) == pytest.approx(0.198047, rel=1e-5)
    assert audit.first_order(model, 0.165039, 1.6) == pytest.approx(0.267335, rel=1e-5)


# Tables

PRESENT = characterise.present_window(audit.AUDIT_SLEW, audit.AUDIT_LOAD, LIMITS["upper_rise"] - LIMITS["lower_rise"])
SHORT = (1.026474, 1.839237)


def table(value, windows=SHORT):
    sides = [["-", "-"], ["-", "-"]]
    return {"arcs": [{"related_pin": "A", "index_1": [audit.AUDIT_SLEW, 0.1], "index_2": [0.01, audit.AUDIT_LOAD],
                      "cell_rise": [[0.1, value], [0.2, 0.3]], "cell_fall": [[0.1, 0.05], [0.2, 0.3]],
                      "sides": {"cell_rise": sides, "cell_fall": sides}}],
            "windows": {f"A - {audit.AUDIT_SLEW} {audit.AUDIT_LOAD}": list(windows)}}


def audited(tables):
    job = audit.Job("arbti_inv_01v8", "inv", "01v8", {}, {}, Path("fresh.sp"))
    job.windows = {"fresh": audit.table_windows(tables[("arbti_inv_01v8", "fresh")], "inv", LIMITS),
                   audit.NOMINAL: audit.table_windows(tables[("arbti_inv_01v8", "aged")], "inv", LIMITS)}
    return job


def test_a_table_that_differs_from_the_audit_fails():
    tables = {("arbti_inv_01v8", "fresh"): table(0.0600), ("arbti_inv_01v8", "aged"): table(0.0745)}
    job = audited(tables)
    measured = ({"rise": 0.0600, "fall": 0.05}, {"rise": 0.0745, "fall": 0.05})
    assert audit.table_verdicts(tables, job, "A", *measured, LIMITS) == []
    tables[("arbti_inv_01v8", "aged")] = table(0.0746)
    assert audit.table_verdicts(tables, job, "A", *measured, LIMITS)[0].startswith(
        "arbti_inv_01v8 A to Y rise: the aged table")
    del tables[("arbti_inv_01v8", "fresh")]
    assert "no fresh table" in audit.table_verdicts(tables, job, "A", *measured, LIMITS)[0]


def test_the_audit_runs_each_table_entry_with_its_recorded_windows():
    tables = {("arbti_inv_01v8", "fresh"): table(0.0600), ("arbti_inv_01v8", "aged"): table(0.0745, (1.1, 2.2))}
    job = audited(tables)
    assert job.windows["fresh"] == {("A", "-"): SHORT} and job.windows[audit.NOMINAL] == {("A", "-"): (1.1, 2.2)}
    sweeps = dict((sweep.name.rsplit("/", 1)[1], sweep) for sweep, _ in audit.sweeps_of(
        dataclasses.replace(job, corner={"name": "tt_025C_1v80", "vdd": 1.8, "process": "tt", "temperature": 25.0},
                            netlists={audit.NOMINAL: Path("aged.sp")}, shifts={"mp_a": 0.165}), LIMITS))
    fresh = sweeps["fresh"].points[0].block
    times = characterise.window(audit.AUDIT_SLEW, audit.AUDIT_LOAD, LIMITS["upper_rise"] - LIMITS["lower_rise"], SHORT)
    assert f"td={times['t2']:.7g}" in fresh


def test_a_table_from_before_windows_were_recorded_gives_the_present_window():
    content = table(0.06)
    del content["windows"]
    assert audit.table_windows(content, "inv", LIMITS) == {("A", "-"): (PRESENT, PRESENT)}


def test_a_table_entry_made_with_other_windows_than_the_audit_ran_cannot_be_audited():
    tables = {("arbti_inv_01v8", "fresh"): table(0.0600), ("arbti_inv_01v8", "aged"): table(0.0745)}
    job = audited(tables)
    job.windows["fresh"] = {("A", "-"): (PRESENT, PRESENT)}
    measured = ({"rise": 0.0600, "fall": 0.05}, {"rise": 0.0745, "fall": 0.05})
    found = audit.table_verdicts(tables, job, "A", *measured, LIMITS)
    assert len(found) == 1 and "fresh table's entry" in found[0] and "other windows" in found[0]
