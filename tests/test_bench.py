"""The bench: its baseline reader, case files, decks and the moves it flags."""

import re
from pathlib import Path

import pytest

from arbti import bench, characterise, config, derate, flow, nbti, spice

CASES = Path(__file__).parent / "cases" / "bench"
GOOD = CASES / "good.csv"


def rows():
    return bench.read_baseline(GOOD)[0]


def row_of(found, cell, input_edge):
    return next(row for row in found if row.cell == cell and row.input_edge == input_edge)


# The baseline

def test_the_short_baseline_reads_back_with_its_windows_in_full():
    found, sources = bench.read_baseline(GOOD)
    assert len(found) == 3 and "tt_025C_1v80" in sources
    row = row_of(found, "arbti_nand2_g5v0d10v5", "fall")
    assert (row.arc, row.output_edge, row.derate, row.fresh_ns, row.aged_ns) == ("B to Y", "rise", 1.163849, 0.8050591,
                                                                                 0.9369676)
    assert row.windows["fresh"] == (3.7941344666666668, 5.769577166666667)
    assert row.sets_sdc and row.line == 4


@pytest.mark.parametrize("name, said", [
    ("missing_column.csv", ":2: the header lacks aged_ns"),
    ("garbled_number.csv", ":4: fresh_ns '0.56345x1' is not a number"),
    ("duplicate_row.csv", ":6: a second row for arbti_inv_01v8 A to Y input fall at tt_025C_1v80 (first on line 4)"),
    ("gone_cell.csv", ":5: cell 'arbti_inv_01v9' is not an own cell"),
    ("derate_off.csv", ":4: derate 1.243462 is not the aged delay over the fresh one"),
    ("aged_corner.csv", ":4: aged corner 'tt_025C_3v30_nbti10y' is not an aged form of tt_025C_1v80"),
    ("bad_edge.csv", ":5: input_edge 'up' is not rise or fall"),
    ("bad_run.csv", ":3: fresh_run 'a7fc3442b914' is not a point key"),
])
def test_a_garbled_baseline_fails_naming_the_line(name, said):
    with pytest.raises(bench.BenchError, match=re.escape(said)):
        bench.read_baseline(CASES / name)


def test_a_missing_baseline_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="the bench baseline is missing"):
        bench.read_baseline(tmp_path / "baseline.csv")


def test_the_committed_baseline_reads_and_holds_every_own_cell_at_tt():
    found, sources = bench.read_baseline()
    assert {row.cell for row in found if row.corner.startswith("tt_")} == set(flow.OWN_CELLS)
    assert set(sources) >= {"tt_025C_1v80", "tt_025C_3v30"}
    for cell in flow.OWN_CELLS:
        for edge in derate.EDGES:
            setting = [row for row in found if row.cell == cell and row.input_edge == edge and row.sets_sdc]
            assert len(setting) == 1, (cell, edge)


def test_a_written_baseline_reads_back_the_same(tmp_path):
    found, sources = bench.read_baseline(GOOD)
    path = bench.write_baseline(tmp_path / "baseline.csv", found[:1], sources, found[1:])
    again, kept = bench.read_baseline(path)
    fields = [{name: getattr(row, name) for name in ("key", "derate", "fresh_ns", "aged_ns", "windows", "fresh_run")}
              for row in again]
    assert fields == [{name: getattr(row, name) for name in ("key", "derate", "fresh_ns", "aged_ns", "windows",
                                                               "fresh_run")} for row in sorted(
        found, key=lambda row: (row.corner, row.cell, row.pin, row.input_edge))]
    assert kept == sources


# Arc derates

@pytest.mark.parametrize("reverse", [False, True])
def test_each_arc_takes_its_own_largest_ratio_in_either_order(reverse):
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    fresh = [[0.020, 0.050], [0.120, 0.150]]

    def arc(pin, rise):
        sides = [["-", "-"], ["-", "-"]]
        return {"related_pin": pin, "timing_sense": "negative_unate", "index_1": slews, "index_2": loads,
                "cell_rise": rise, "cell_fall": fresh, "sides": {"cell_rise": sides, "cell_fall": sides}}

    def cell(arcs, prefix):
        runs = {f"{each['related_pin']} - {s} {l}": f"{prefix}{each['related_pin']}".ljust(64, "0")
                for each in arcs for s in slews for l in loads}
        return {"cell": "arbti_nand2_01v8", "output": "Y", "corner": "tt_025C_1v80", "arcs": arcs, "runs": runs}

    aged_a = [[0.024, 0.060], [0.144, 0.180]]   # 1.2 everywhere
    aged_b = [[0.026, 0.065], [0.144, 0.180]]   # 1.3 at the first row
    fresh_arcs, aged_arcs = [arc("A", fresh), arc("B", fresh)], [arc("A", aged_a), arc("B", aged_b)]
    if reverse:
        fresh_arcs, aged_arcs = fresh_arcs[::-1], aged_arcs[::-1]
    found = {(each.chosen.pin, each.input_edge): each.value
             for each in derate.arc_derates(cell(fresh_arcs, "f"), cell(aged_arcs, "a"))}
    assert found[("A", "fall")] == pytest.approx(1.2) and found[("B", "fall")] == pytest.approx(1.3)
    assert found[("A", "rise")] == pytest.approx(1.0)


# Moves

def moved(found, values):
    return bench.flagged(found, {row.key: values[row.cell, row.input_edge] for row in found})


def unchanged(found):
    return {(row.cell, row.input_edge): {"fresh": row.fresh_ns, "aged": row.aged_ns} for row in found}


def test_the_reltol_move_of_the_g5_nand2_matches_a_hand_calculation():
    # Baseline fresh 0.8050591 ns and aged 0.9369676 ns; reltol 1e-3 gave 0.8050628 ns and 0.9369655 ns.
    # By hand: 0.8050628 / 0.8050591 - 1 = 4.59594e-6, and the derate moves from 1.163849 to
    # 0.9369655 / 0.8050628 = 1.1638415, so by 1.1638415 / 1.163849 - 1 = -6.44e-6.
    found = rows()
    values = unchanged(found)
    values["arbti_nand2_g5v0d10v5", "fall"] = {"fresh": 0.8050628, "aged": 0.9369655}
    by_quantity = {move.quantity: move.relative for move in moved(found, values)}
    assert by_quantity["fresh delay"] == pytest.approx(4.59594e-6, rel=1e-4)
    assert by_quantity["aged delay"] == pytest.approx(-2.24127e-6, rel=1e-4)
    assert by_quantity["derate"] == pytest.approx(-6.44e-6, rel=1e-3)


@pytest.mark.parametrize("factor, flagged", [(1 + 2.1e-6, True), (1 + 1.9e-6, False), (1 - 2.1e-6, True),
                                             (1 - 1.9e-6, False)])
def test_a_move_just_past_the_limit_is_flagged_and_one_just_inside_is_not(factor, flagged):
    found = rows()
    values = unchanged(found)
    row = row_of(found, "arbti_inv_01v8", "rise")
    values["arbti_inv_01v8", "rise"] = {"fresh": row.fresh_ns, "aged": row.aged_ns * factor}
    quantities = {move.quantity for move in moved(found, values)}
    assert quantities == ({"aged delay", "derate"} if flagged else set())


def test_nothing_moves_where_nothing_changed():
    found = rows()
    assert moved(found, unchanged(found)) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_moves_come_largest_first_whatever_their_order(reverse):
    found = rows()
    if reverse:
        found = found[::-1]
    values = unchanged(found)
    small, large = row_of(found, "arbti_inv_01v8", "rise"), row_of(found, "arbti_inv_01v8", "fall")
    values["arbti_inv_01v8", "rise"] = {"fresh": small.fresh_ns * (1 + 5e-6), "aged": small.aged_ns}
    values["arbti_inv_01v8", "fall"] = {"fresh": large.fresh_ns * (1 - 3e-5), "aged": large.aged_ns}
    sizes = [abs(move.relative) for move in moved(found, values)]
    assert sizes == sorted(sizes, reverse=True) and len(sizes) == 4
    assert sizes[0] == pytest.approx(3e-5, rel=1e-3)


# Case files

@pytest.mark.parametrize("name, said", [
    ("unknown_option.toml", "unknown option 'reltoll'; the cell deck sets method, xmu, reltol"),
    ("two_changes.toml", "a case changes exactly one thing"),
    ("same_value.toml", "is the baseline's own value"),
    ("unknown_method.toml", "method 'euler' is not one of trap, gear"),
])
def test_a_bad_case_file_fails(name, said):
    with pytest.raises(bench.BenchError, match=re.escape(said)):
        bench.read_case(CASES / name)


def test_every_committed_case_reads_and_the_no_op_changes_only_the_text():
    cases = {name: bench.load_case(name) for name in bench.case_names()}
    assert set(cases) >= {"reltol-1e-3", "gear", "temp-105C", "temp-n40C", "temp-125C", "temp-150C",
                          "reordered-options"}
    noop = cases["reordered-options"]
    assert noop.expect == "nothing"
    assert noop.options_text != characterise.options_text()
    assert sorted(noop.options) == sorted(characterise.DECK_OPTIONS)
    assert [case.name for case in cases.values() if case.expect == "nothing"] == ["reordered-options"]


def test_an_unknown_case_fails():
    with pytest.raises(bench.BenchError, match="no bench case 'nokit'"):
        bench.load_case("nokit")


@pytest.mark.parametrize("name, extrapolated", [("temp-150C", True), ("temp-125C", False), ("temp-n40C", False),
                                                ("temp-105C", False)])
def test_only_a_temperature_outside_the_models_range_is_extrapolation(name, extrapolated):
    found = rows()
    said = bench.remarks(bench.load_case(name), found)
    assert bool(said) == extrapolated
    if extrapolated:
        assert said == ["model extrapolation: timing temperature 150 C lies outside the models' -40 C to 125 C"]


def test_a_case_against_a_baseline_with_no_rows_at_its_corner_fails():
    with pytest.raises(bench.BenchError, match="the baseline has no rows at ss_100C_1v60"):
        bench.case_rows(bench.read_case(CASES / "ss_corner.toml"), rows())


# Decks

@pytest.fixture
def netlists(tmp_path, monkeypatch):
    """Fresh and aged netlists of the short baseline's cells under the test's own folder."""
    from arbti import cells
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    shift = {"value": 0.165, "comment": "dvth 0.165 V (made up for the test)"}
    monkeypatch.setattr(flow, "aged_shifts", lambda cell, *rest: {
        device: dict(shift, pin=pin) for device, pin in cells.KINDS[cells.split_name(cell)[0]].pmos.items()})
    profile, parameters = nbti.load_profile("ten-year-105C"), nbti.load_parameter_set("rd-predictive")
    for cell in ("arbti_inv_01v8", "arbti_nand2_g5v0d10v5"):
        corner = config.corner_for("tt_025C_1v80", flow.family(cell)[1])
        flow.write_netlists(cell, corner, profile, parameters)
    return tmp_path / "netlists"


def test_a_case_whose_netlists_were_never_built_fails_and_says_so(tmp_path, monkeypatch):
    from arbti import cells
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    with pytest.raises(bench.BenchError, match="was never built; characterise arbti_nand2_g5v0d10v5"):
        bench.deck_cells(rows(), "fresh")


def test_one_deck_never_holds_the_fresh_and_aged_netlists_of_one_cell(netlists):
    fresh = bench.deck_cells(rows(), "fresh")
    aged = bench.deck_cells(rows(), "aged")
    bench.check_names(fresh)
    bench.check_names(aged)
    with pytest.raises(bench.BenchError, match="both define subcircuit arbti_inv_01v8"):
        bench.check_names(fresh + aged[1:])


def test_the_no_op_deck_differs_from_the_baseline_only_in_its_options_text(netlists):
    found = rows()
    sweeps, _, _ = bench.plan(bench.load_case("reordered-options"), found, LIMITS)
    fresh = sweeps[0]
    assert ".options reltol=1e-4 xmu=0.45 method=trap" in fresh.header
    assert fresh.header.count(".include") == 2 and fresh.header.count("Xdut_") == 2

    # Two rows share no point, so the deck runs three transients; the keys are not the baseline's
    assert len(fresh.points) == 3
    files = spice.header_digest(fresh.header)
    keys = {spice.point_key(fresh.header, point.block, files) for point in fresh.points}
    assert not keys & {row.fresh_run for row in found}


def test_every_point_puts_the_idle_cells_sources_on_its_own_time_points(netlists):
    found = rows()
    sweeps, _, _ = bench.plan(bench.load_case("gear"), found, LIMITS)
    point = sweeps[1].points[0]
    idle = [line for line in point.block.splitlines() if line.startswith("alter @v") and "_0[" not in line]
    own = [line for line in point.block.splitlines() if line.startswith("alter @va_0[")]
    assert idle and own
    times = lambda line: re.findall(r"\[ (.*) \]", line)[0].split()[0::2]  # noqa: E731
    assert all(times(line) == times(own[0]) for line in idle)


LIMITS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5, "lower_rise": 0.2,
          "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8}


# The command

@pytest.mark.parametrize("argv, said", [(["bench"], "name the cases to run, or --all for every case of bench/cases"),
                                        (["bench", "gear", "--all"], "or --all for every case of bench/cases, not both"),
                                        (["bench", "--corner", "nokit", "gear"], "--corner belong to --write-baseline"),
                                        (["bench", "--profile", "nosuch", "gear"], "--profile belong to"),
                                        (["bench", "--write-baseline", "--corner", "nokit"], "nokit"),
                                        (["bench", "--write-baseline", "--profile", "nosuch"], "nosuch"),
                                        (["bench", "nokit"], "no bench case 'nokit'"),
                                        (["bench", "gear", "gear"], "gear is given twice"),
                                        (["bench", "--write-baseline", "gear"], "--write-baseline writes the baseline")])
def test_a_bad_bench_command_fails_in_one_line_before_anything_runs(capsys, argv, said):
    from arbti import cli
    assert cli.main(argv) == 2
    assert said in capsys.readouterr().err


# Cases that expect moves

def fake_simulate(found, planted_labels):
    """ngspice stood in by the baseline's delays, each scaled by the deck's timing temperature."""
    def simulate(sweeps, workers=None):
        results = {}
        for sweep in sweeps:
            temperature = float(re.search(r"^\.temp (\S+)$", sweep.header, re.M).group(1))
            variant = sweep.name.rsplit("/", 1)[1]
            scale = 1.0 + (temperature - 25.0) * 1e-3
            values = {}
            for row in found:
                label = planted_labels[(row.key, variant)]
                tag = "r" if row.input_edge == "rise" else "f"
                values.setdefault(label, {})[f"d_{tag}"] = row.delay(variant) * 1e-9 * scale
            results[sweep.name] = spice.SweepResult(sweep.name, values=values,
                                                    keys={label: "0" * 64 for label in values})
        return results
    return simulate


@pytest.mark.parametrize("lost, failed", [(False, False), (True, True)])
def test_a_case_that_expects_moves_fails_when_its_change_is_lost(netlists, monkeypatch, lost, failed):
    found = rows()
    case = bench.load_case("temp-105C")
    _, labels, _ = bench.plan(case, found, LIMITS)
    monkeypatch.setattr(bench.spice, "simulate", fake_simulate(found, labels))
    monkeypatch.setattr(bench.characterise, "thresholds", lambda header: LIMITS)
    if lost:
        # The timing temperature never reaches the deck, as after a reset in a shared session
        monkeypatch.setattr(bench, "conditions", lambda case, name: dict(config.corner(name)))
    outcome = bench.run([case], found)[0]
    assert outcome.failed is failed
    assert bool(outcome.moves) is not lost
    if lost:
        assert outcome.verdict == "it changes the decks and flagged no move past 2e-06"


def test_a_case_that_expects_nothing_fails_on_a_move(netlists, monkeypatch):
    found = rows()
    case = bench.load_case("reordered-options")
    _, labels, _ = bench.plan(case, found, LIMITS)
    monkeypatch.setattr(bench.spice, "simulate", fake_simulate(found, labels))
    monkeypatch.setattr(bench.characterise, "thresholds", lambda header: LIMITS)
    assert not bench.run([case], found)[0].failed
    monkeypatch.setattr(bench, "conditions", lambda case, name: dict(config.corner(name), temperature=26.0))
    outcome = bench.run([case], found)[0]
    assert outcome.failed and outcome.verdict.startswith("it expects no move and flagged")


def test_a_bench_command_with_no_case_asks_for_one_and_not_for_fewer(capsys):
    from arbti import cli
    assert cli.main(["bench"]) == 2
    said = capsys.readouterr().err
    assert "name the cases to run" in said and "not both" not in said
