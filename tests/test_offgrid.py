import json
import shutil

import pytest

from arbti import cells, characterise, cli, files, flow, offgrid, spice
from test_cli import AGED, FRESH, build, fake, files_of  # noqa: F401  the fake characterisation, which runs no ngspice

SLEWS, LOADS = characterise.base_axes()


def test_the_sample_is_fixed_off_grid_and_inside_the_axes():
    first = offgrid.sample(SLEWS, LOADS)
    assert first == offgrid.sample(SLEWS, LOADS)
    assert len(first) == offgrid.COUNT == len(set(first))
    for slew, load in first:
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]
        assert slew not in SLEWS and load not in LOADS


def test_the_sample_reaches_the_last_interval_of_both_axes():
    found = offgrid.sample(SLEWS, LOADS)
    last_slew = [p for p in found if p[0] > SLEWS[-2]]
    last_load = [p for p in found if p[1] > LOADS[-2]]
    both = [p for p in found if p[0] > SLEWS[-2] and p[1] > LOADS[-2]]
    assert len(last_slew) >= offgrid.LAST_SLEW + offgrid.LAST_BOTH
    assert len(last_load) >= offgrid.LAST_LOAD + offgrid.LAST_BOTH
    assert len(both) >= offgrid.LAST_BOTH


def test_too_few_points_fail():
    with pytest.raises(offgrid.OffgridError):
        offgrid.sample(SLEWS, LOADS, count=offgrid.LAST_SLEW + offgrid.LAST_LOAD + offgrid.LAST_BOTH)


def test_points_go_to_the_targets_in_turn():
    targets = [offgrid.Target("a", "fresh", "A"), offgrid.Target("a", "aged", "A"), offgrid.Target("b", "fresh", "B")]
    found = offgrid.assign([(1, 1), (2, 2), (3, 3), (4, 4)], targets)
    assert [target for target, _ in found] == targets + targets[:1]
    with pytest.raises(offgrid.OffgridError):
        offgrid.assign([(1, 1)], [])


def edges_of(delay_rise, delay_fall, transition_rise=0.05, transition_fall=0.04):
    return {"rise": {"delay": delay_rise, "transition": transition_rise},
            "fall": {"delay": delay_fall, "transition": transition_fall}}


@pytest.mark.parametrize("order", [("A1&!A2", "!A1&A2"), ("!A1&A2", "A1&!A2")])
def test_the_run_takes_the_slowest_state_in_either_order(order):
    kind = cells.Kind(("A1", "A2", "B1"), "!((A1&A2)|B1)", {}, 0, name="kit_a21oi")
    values = {"A1&!A2": edges_of(0.030, 0.020), "!A1&A2": edges_of(0.025, 0.028)}
    found = offgrid.simulated(kind, "B1", {label: values[label] for label in order}, "negative_unate")
    assert found["cell_rise"] == 0.030 and found["cell_fall"] == 0.028


def test_a_sense_with_no_state_fails():
    with pytest.raises(offgrid.OffgridError):
        offgrid.simulated(cells.KINDS["inv"], "A", {"-": edges_of(0.03, 0.02)}, "positive_unate")


def arc_of(function):
    slews, loads = [0.1, 0.2, 0.4], [0.01, 0.02, 0.05]
    values = [[function(s, l) for l in loads] for s in slews]
    return {"related_pin": "A", "index_1": slews, "index_2": loads, "cell_rise": values, "rise_transition": values,
            "cell_fall": values, "fall_transition": values}


def test_the_share_of_a_lookup_by_hand():
    # A plane is looked up exactly; the run is 3 ps slower on 100 ps, 0.6 of the 5 % bound
    arc = arc_of(lambda s, l: 0.05 + 0.1 * s + 1.0 * l)
    slew, load = 0.3, 0.035
    exact = 0.05 + 0.1 * slew + 1.0 * load
    rows = offgrid.compare(arc, {name: exact + 0.003 for name in offgrid.TABLES}, slew, load)
    assert [row["error_ps"] for row in rows] == pytest.approx([-3.0] * 4)
    assert rows[0]["share"] == pytest.approx(3.0 / (0.05 * (exact * 1e3 + 3.0)))


def test_the_worst_row_in_either_order():
    rows = [{"share": 0.2}, {"share": 0.7}]
    assert offgrid.worst(rows)["share"] == 0.7
    assert offgrid.worst(rows[::-1])["share"] == 0.7
    assert offgrid.worst([]) is None


def test_a_table_missing_or_garbled_fails():
    arc = arc_of(lambda s, l: 0.05 + s + l)
    del arc["fall_transition"]
    with pytest.raises(offgrid.OffgridError):
        offgrid.compare(arc, {name: 0.1 for name in offgrid.TABLES}, 0.3, 0.03)
    arc = arc_of(lambda s, l: 0.05 + s + l)
    arc["cell_rise"] = arc["cell_rise"][:2]
    with pytest.raises(offgrid.OffgridError):
        offgrid.compare(arc, {name: 0.1 for name in offgrid.TABLES}, 0.3, 0.03)


VDD = 1.8
LIMITS = characterise.thresholds({
    "slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0})


def raw(delay_ns, transition_ns):
    return {"d_r": delay_ns * 1e-9, "t_r": transition_ns * 1e-9, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": 0.0,
            "d_f": delay_ns * 1e-9, "t_f": transition_ns * 1e-9, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": VDD}


def test_an_inverter_point_is_judged_on_both_edges_of_its_arc():
    arc = dict(arc_of(lambda s, l: 0.05 + 0.1 * s + 1.0 * l), timing_sense="negative_unate")
    values = {("A", "-", 0.3, 0.035): raw(0.12, 0.08), ("leakage", "A"): {"leak": 1e-11},
              ("leakage", "!A"): {"leak": 1e-11}}
    rows = offgrid.judge("arbti_inv_01v8", "inv", {"arcs": [arc]}, [("A", (0.3, 0.035))], values,
                         {"vdd": VDD}, LIMITS)
    lookup = 0.05 + 0.1 * 0.3 + 1.0 * 0.035
    found = {row["table"]: row for row in rows}
    assert set(found) == set(offgrid.TABLES)
    assert found["cell_rise"]["error_ps"] == pytest.approx((lookup - 0.12) * 1e3)
    assert found["fall_transition"]["error_ps"] == pytest.approx((lookup - 0.08) * 1e3)


def test_a_point_without_its_run_fails():
    arc = dict(arc_of(lambda s, l: 0.05), timing_sense="negative_unate")
    with pytest.raises(offgrid.OffgridError, match="no run"):
        offgrid.judge("arbti_inv_01v8", "inv", {"arcs": [arc]}, [("A", (0.3, 0.035))],
                      {("leakage", "A"): {"leak": 0.0}, ("leakage", "!A"): {"leak": 0.0}}, {"vdd": VDD}, LIMITS)


def test_a_missing_table_folder_fails(tmp_path, capsys):
    assert cli.main(["offgrid", "--tables", str(tmp_path / "none")]) == 2
    assert "no such table folder" in capsys.readouterr().err


# The verdict of a run: rows past the arc bound, each named in one line

def test_a_share_of_exactly_one_is_within_and_just_past_it_is_not():
    rows = [{"share": 1.0}, {"share": 1.0 + 1e-9}, {"share": 0.999}]
    assert offgrid.past(rows) == [{"share": 1.0 + 1e-9}]
    assert offgrid.past(rows[::-1]) == [{"share": 1.0 + 1e-9}]
    assert offgrid.past([]) == []


def test_a_row_past_the_bound_names_its_point_in_one_line():
    row = {"cell": "arbti_inv_01v8", "variant": "aged", "pin": "A", "table": "cell_rise", "slew": 0.3,
           "load": 0.035, "lookup_ns": 0.2, "run_ns": 0.1, "error_ps": 100.0, "share": 20.0}
    line = offgrid.past_line(row)
    assert "\n" not in line
    assert line == "arbti_inv_01v8 aged A cell_rise at 0.3 ns, 0.035 pF: +100.00 ps, share 20.000"


# The command over tables of the fake characterisation, with runs that need no ngspice

CELL = "arbti_inv_01v8"

# The planes that the fake characterisation writes as tables, aged rising delay 1.25 times the fresh
PLANES = {"cell_rise": 0.03, "rise_transition": 0.02, "cell_fall": 0.02, "fall_transition": 0.015}


def plane(name, variant, slew, load):
    scale = 1.25 if variant == "aged" and name == "cell_rise" else 1.0
    return (PLANES[name] + 0.5 * slew + 5.0 * load) * scale


@pytest.fixture
def runs(fake, monkeypatch):
    """The inverter's tables from the fake characterisation, and runs that give their planes exactly.

    The list returned collects the sweeps of every simulation asked for.
    """
    assert cli.main(["characterise", "--cells", CELL]) == 0
    meanings, asked = {}, []
    real_plan = offgrid.plan

    def plan(cell, kind, variant, *rest):
        sweep, meaning = real_plan(cell, kind, variant, *rest)
        meanings[(cell, variant)] = meaning
        return sweep, meaning

    def simulate(sweeps, workers=None):
        asked.append(sweeps)
        results = {}
        for sweep in sweeps:
            cell, variant = sweep.name.split("/")[-2:]
            values = {}
            for label, key in meanings[(cell, variant)].items():
                if key[0] == "leakage":
                    values[label] = {"leak": 1e-11}
                    continue
                _, _, slew, load = key
                # The input rises first, so the inverter's output falls after the first edge
                values[label] = dict(raw(0.0, 0.0), d_r=plane("cell_fall", variant, slew, load) * 1e-9,
                                     t_r=plane("fall_transition", variant, slew, load) * 1e-9,
                                     d_f=plane("cell_rise", variant, slew, load) * 1e-9,
                                     t_f=plane("rise_transition", variant, slew, load) * 1e-9)
            results[sweep.name] = spice.SweepResult(sweep.name, values=values)
        return results

    monkeypatch.setattr(offgrid, "plan", plan)
    monkeypatch.setattr(spice, "simulate", simulate)
    return asked


def scale_tables(corner, factor):
    path = characterise.TABLES / corner / f"{CELL}.json"
    content = json.loads(path.read_text())
    for arc in content["arcs"]:
        for name in offgrid.TABLES:
            arc[name] = [[value * factor for value in row] for row in arc[name]]
    files.replace_text(path, json.dumps(content, indent=1))


def offgrid_report(name="now"):
    return json.loads((flow.REPORTS / f"offgrid-{FRESH}-{name}.json").read_text())


def test_tables_that_match_their_runs_pass(runs, capsys):
    assert cli.main(["offgrid", "--cells", CELL]) == 0
    assert len(runs) == 1
    entry = offgrid_report()["groups"]["01v8"]
    assert entry["past"] == [] and entry["worst"]["share"] < 1e-6
    assert "past the bound" not in capsys.readouterr().err


def test_a_table_scaled_by_one_and_a_half_exits_1_naming_every_point(runs, capsys):
    scale_tables(AGED, 1.5)
    assert cli.main(["offgrid", "--cells", CELL]) == 1
    error = capsys.readouterr().err
    past = offgrid_report()["groups"]["01v8"]["past"]
    assert len(past) == 20 * len(offgrid.TABLES)
    assert {row["variant"] for row in past} == {"aged"}
    lines = [line for line in error.splitlines() if line.startswith("offgrid: past the bound: ")]
    assert len(lines) == len(past)
    for row in past:
        assert f"offgrid: past the bound: {offgrid.past_line(row)}" in lines
    assert f"{CELL} aged A cell_rise at " in error


@pytest.mark.parametrize("share, code", [(0.99, 0), (1.01, 1)])
def test_a_point_just_inside_the_bound_passes_and_one_just_past_fails(runs, capsys, share, code):
    # Every run is at least 22 ps, and the bound is 5 % above 40 ps, so a table scaled by
    # 1 + 0.05 share reaches that share at its slowest points and less below 40 ps
    scale_tables(FRESH, 1 + characterise.ARC_PERCENT / 100 * share)
    assert cli.main(["offgrid", "--cells", CELL]) == code
    worst = offgrid_report()["groups"]["01v8"]["worst"]
    assert worst["share"] == pytest.approx(share) and worst["variant"] == "fresh"
    assert ("past the bound" in capsys.readouterr().err) == (code == 1)


def test_a_failed_run_exits_2_and_keeps_the_report(runs, monkeypatch, capsys):
    judged = spice.simulate

    def one_fails(sweeps, workers=None):
        results = judged(sweeps, workers)
        aged = next(name for name in results if name.endswith("/aged"))
        results[aged].errors["p0"] = "ngspice stopped at p0"
        return results

    monkeypatch.setattr(spice, "simulate", one_fails)
    scale_tables(FRESH, 1.5)
    assert cli.main(["offgrid", "--cells", CELL]) == 2
    assert "offgrid: FAILED, ngspice stopped at p0" in capsys.readouterr().err
    assert {row["variant"] for row in offgrid_report()["groups"]["01v8"]["past"]} == {"fresh"}


def edit_shift(old=".param dvth_mp_a = 0.165", new=".param dvth_mp_a = 0.2"):
    netlist = cells.netlist_path(AGED, CELL)
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))


@pytest.mark.parametrize("folder", ["default", "kept"])
def test_a_table_older_than_its_aged_netlist_is_refused_before_any_run(runs, capsys, folder):
    kept = flow.REPORTS.parent / "kept"
    shutil.copytree(characterise.TABLES, kept)
    given = ["--tables", str(kept)] if folder == "kept" else []
    edit_shift()
    assert cli.main(["offgrid", "--cells", CELL, *given]) == 2
    error = capsys.readouterr().err
    assert f"{AGED}/{CELL}.json" in error and "mp_a" in error
    assert (str(kept) in error) == (folder == "kept")
    assert runs == []
    assert not (flow.REPORTS / f"offgrid-{FRESH}-now.json").exists()


def test_a_table_whose_netlist_changed_elsewhere_is_refused(runs, capsys):
    netlist = cells.netlist_path(AGED, CELL)
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert cli.main(["offgrid", "--cells", CELL]) == 2
    error = capsys.readouterr().err
    assert CELL in error and "netlist" in error and "changed since" in error
    assert runs == []


def test_a_table_of_another_parameter_set_is_refused(runs, capsys):
    assert cli.main(["offgrid", "--cells", CELL, "--set", "rd-h-matched"]) == 2
    error = capsys.readouterr().err
    assert CELL in error and "parameter set rd-predictive, not rd-h-matched" in error
    assert runs == []


@pytest.mark.parametrize("name", ["../../x", "", "a b", "x/y", "now\n", ".."])
def test_a_name_that_is_not_one_plain_word_fails_before_anything_runs(runs, capsys, name):
    before = files_of(flow.REPORTS.parent)
    assert cli.main(["offgrid", "--cells", CELL, "--name", name]) == 2
    assert "--name" in capsys.readouterr().err
    assert runs == [] and files_of(flow.REPORTS.parent) == before


def test_a_plain_word_with_digits_dashes_and_underscores_names_the_report(runs):
    assert cli.main(["offgrid", "--cells", CELL, "--name", "before-2_a"]) == 0
    assert offgrid_report("before-2_a")["groups"]["01v8"]["past"] == []


def test_a_report_folder_that_cannot_be_written_fails_before_any_run(runs, monkeypatch, capsys):
    blocked = flow.REPORTS.parent / "blocked"
    blocked.write_text("a file where the report folder's parent should be\n")
    monkeypatch.setattr(flow, "REPORTS", blocked / "reports")
    assert cli.main(["offgrid", "--cells", CELL]) == 2
    assert f"{blocked / 'reports'}: cannot write there" in capsys.readouterr().err
    assert runs == []


def test_a_fixed_point_goes_to_its_cell_and_a_pin_it_lacks_fails(monkeypatch):
    assert offgrid.fixed("sky130_fd_sc_hd__a2111oi_0", ["A1", "A2", "B1", "C1", "D1"]) == [("A2", (0.3744, 0.00105478))]
    assert offgrid.fixed("sky130_fd_sc_hd__inv_2", ["A"]) == []
    with pytest.raises(offgrid.OffgridError, match="names pin A2, which it lacks"):
        offgrid.fixed("sky130_fd_sc_hd__a2111oi_0", ["A", "B"])
