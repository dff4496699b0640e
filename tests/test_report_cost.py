"""The cost report's readers: CI logs, calibration rows and signoff's arcs items."""

import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "cost"


@pytest.fixture
def report_cost(monkeypatch):
    monkeypatch.syspath_prepend(str(Path(__file__).resolve().parent.parent / "scripts"))
    import report_cost
    return report_cost


def test_a_log_gives_each_cell_its_sums_and_its_busiest_process(report_cost):
    found = report_cost.read_log(CASES / "before.txt")
    cell = found["cells"]["arbti_inv_01v8"]
    assert (cell["loads"], cell["transients"]) == (2, 772)
    assert cell["analysis_s"] == pytest.approx(71.0)
    assert cell["wall_s"] == pytest.approx(50.0)
    assert found["total"]["wall_s"] == 55.0 and found["ci_s"] == 300


def test_the_stage_and_part_of_a_line_are_read_too(report_cost):
    found = report_cost.read_log(CASES / "after.txt")
    assert found["cells"]["arbti_inv_01v8"]["transients"] == 156
    assert found["cells"]["arbti_inv_01v8"]["wall_s"] == pytest.approx(16.5)


def test_a_log_without_characterisation_fails(report_cost, tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("== CI took 3 s\n")
    with pytest.raises(report_cost.ReportError):
        report_cost.read_log(path)


def test_the_calibration_counts_calls_misses_and_uncalled_intervals(report_cost):
    found = report_cost.calibration(CASES / "between.csv", (1.0, 2.0))
    assert (found["places"], found["needed"], found["intervals"]) == (3, 2, 3)
    # At 1 nothing is called; the centre is a verification point, so only the slew interval 0.1 is left
    assert found["costs"][1.0] == {"asked": 0, "missed": 2, "intervals": 1}
    assert found["costs"][2.0] == {"asked": 1, "missed": 1, "intervals": 0}


@pytest.mark.parametrize("values, share", [([100.0, 104.0], 4.0 / 5.2), ([104.0, 100.0], 4.0 / 5.2),
                                            ([10.0], 1.5)])
def test_the_arcs_share_takes_the_slowest_state(report_cost, values, share):
    report = {"checks": {"arcs": {"items": [{"name": "a", "table_ps": 108.0 if values[0] > 50 else 13.0,
                                             "ngspice_ps": values}, {"name": "leakage"}]}}}
    assert report_cost.arcs_worst(report, Path("r.json")) == pytest.approx(share)


def test_a_report_without_arcs_fails(report_cost):
    with pytest.raises(report_cost.ReportError):
        report_cost.arcs_worst({"checks": {}}, Path("r.json"))
    with pytest.raises(report_cost.ReportError):
        report_cost.arcs_worst({"checks": {"arcs": {"items": [{"name": "leakage"}]}}}, Path("r.json"))


# The settle-window section

def test_a_log_gives_each_cell_its_reruns_and_the_run_its_total(report_cost):
    found = report_cost.read_log(CASES / "windows.txt")
    assert found["cells"]["arbti_inv_01v8"]["reruns"] == 2 and found["cells"]["arbti_nand2_01v8"]["reruns"] == 0
    assert found["cells"]["arbti_inv_01v8"]["transients"] == 18
    assert found["total"]["reruns"] == 2
    assert report_cost.read_log(CASES / "after.txt")["total"]["reruns"] == 0


def tables(corner, rise_power, capacitance, slews=(0.01, 0.1), loads=(0.001, 0.01)):
    return {"cell": "arbti_inv_01v8", "corner": corner,
            "pins": {"A": {"rise_capacitance": capacitance, "fall_capacitance": 0.002}},
            "arcs": [{"related_pin": "A", "timing_sense": "negative_unate", "index_1": list(slews),
                      "index_2": list(loads), "rise_power": rise_power,
                      "fall_power": [[0.001, 0.001], [0.001, 0.001]][:len(slews)]}]}


@pytest.mark.parametrize("order", [0, 1])
def test_the_agreement_takes_the_worst_entry_in_either_order(report_cost, order):
    rows = [[0.005, 0.006], [0.007, 0.008]]
    changed = [[0.005 * 1.002, 0.006], [0.007, 0.008 * 1.009]]
    if order:
        rows, changed = rows[::-1], changed[::-1]
    pair = (tables("tt_025C_1v80", rows, 0.002), tables("tt_025C_1v80", changed, 0.002 * 1.003))
    found = report_cost.agreement([pair], lambda corner: 1.8)
    # 0.009 of 0.008 pJ over 0.008 pJ and the 0.0324 pJ of the 0.01 pF load
    assert found["energy"][0] == pytest.approx(0.009 * 0.008 / (0.008 + 0.0324), rel=1e-6)
    assert found["capacitance"][0] == pytest.approx(0.003, rel=1e-6)
    assert found["entries"] == 4


def test_an_energy_difference_is_a_share_of_the_switching_energy(report_cost):
    # At 0.01 pF and 1.8 V the load's C V^2 is 0.0324 pJ; with the 0.00001 pJ entry that is 0.03241 pJ
    rows = [[0.005, 0.00001], [0.007, 0.008]]
    changed = [[0.005, 0.00001 - 0.0003241], [0.007, 0.008]]
    found = report_cost.agreement([(tables("tt_025C_1v80", rows, 0.002), tables("tt_025C_1v80", changed, 0.002))],
                                  lambda corner: 1.8)
    assert found["energy"][0] == pytest.approx(0.01, rel=1e-6)
    assert found["energy_fj"][0] == pytest.approx(-0.3241, rel=1e-6)


def test_only_the_grid_entries_that_both_tables_hold_are_compared(report_cost):
    before = tables("tt_025C_1v80", [[0.005, 0.006]], 0.002, slews=(0.01,))
    after = tables("tt_025C_1v80", [[0.005, 0.006], [0.5, 0.5]], 0.002)
    assert report_cost.agreement([(before, after)], lambda corner: 1.8)["entries"] == 2


def test_a_table_with_nothing_to_compare_with_fails(report_cost, tmp_path):
    (tmp_path / "after" / "tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "after" / "tt_025C_1v80" / "arbti_inv_01v8.json").write_text(json.dumps(tables("tt", [[1, 1]], 1)))
    with pytest.raises(report_cost.ReportError, match="no table to compare"):
        report_cost.table_pairs(tmp_path / "before", tmp_path / "after")
    with pytest.raises(report_cost.ReportError, match="no tables"):
        report_cost.table_pairs(tmp_path / "before", tmp_path / "none")
