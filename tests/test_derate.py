import copy
import dataclasses
import json
from pathlib import Path

import pytest

from arbti import derate

CASES = Path(__file__).parent / "cases" / "derate"
SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]


def arc(pin, rise, fall, sense="negative_unate", slews=SLEWS, loads=LOADS):
    sides = [["-"] * len(loads) for _ in slews]
    return {"related_pin": pin, "timing_sense": sense, "index_1": list(slews), "index_2": list(loads),
            "cell_rise": rise, "cell_fall": fall, "sides": {"cell_rise": sides, "cell_fall": copy.deepcopy(sides)}}


def cell(name, arcs, prefix="f"):
    # Run keys such as fA010000...: fresh or aged, pin, then the entry's row and column
    runs = {f"{each['related_pin']} - {slew} {load}": f"{prefix}{each['related_pin']}{i}{j}".ljust(64, "0")
            for each in arcs for i, slew in enumerate(each["index_1"]) for j, load in enumerate(each["index_2"])}
    return {"cell": name, "output": "Y", "corner": "tt_025C_1v80", "arcs": arcs, "runs": runs}


def pair(fresh_arcs, aged_arcs, name="arbti_nand2_01v8"):
    return cell(name, fresh_arcs), cell(name, aged_arcs, "a")


# Fresh delays are all at least the slew except the slow-input column noted
FRESH = [[0.020, 0.050], [0.120, 0.150]]


def by_edge(found):
    return {each.input_edge: each for each in found}


# The largest ratio

@pytest.mark.parametrize("reverse_arcs", [False, True])
@pytest.mark.parametrize("reverse_rows", [False, True])
def test_the_largest_ratio_is_picked_in_any_order(reverse_arcs, reverse_rows):
    rise_a = [[0.024, 0.060], [0.144, 0.180]]   # 1.2 everywhere
    rise_b = [[0.024, 0.065], [0.144, 0.180]]   # 1.3 at slew 0.01, load 0.01
    arcs_fresh = [arc("A", FRESH, FRESH), arc("B", FRESH, FRESH)]
    arcs_aged = [arc("A", rise_a, FRESH), arc("B", rise_b, FRESH)]
    if reverse_arcs:
        arcs_fresh, arcs_aged = arcs_fresh[::-1], arcs_aged[::-1]
    if reverse_rows:
        for each in arcs_fresh + arcs_aged:
            each["index_1"] = each["index_1"][::-1]
            for key in ("cell_rise", "cell_fall"):
                each[key] = each[key][::-1]
                each["sides"][key] = each["sides"][key][::-1]
    found = by_edge(derate.derates(*pair(arcs_fresh, arcs_aged)))
    chosen = found["fall"].chosen
    assert (chosen.pin, chosen.output_edge, chosen.slew, chosen.load) == ("B", "rise", 0.01, 0.01)
    assert found["fall"].value == pytest.approx(1.3)
    assert found["rise"].value == pytest.approx(1.0)


def test_an_entry_at_its_slew_is_used_and_one_just_below_is_not():
    fresh = [[0.020, 0.050], [0.100, 0.150]]     # 0.100 ns at a 0.1 ns slew: used
    aged = [[0.024, 0.060], [0.150, 0.180]]      # 1.5 there
    found = by_edge(derate.derates(*pair([arc("A", fresh, fresh)], [arc("A", aged, fresh)], "arbti_inv_01v8")))
    assert found["fall"].value == pytest.approx(1.5) and found["fall"].excluded is None

    fresh_below = [[0.020, 0.050], [0.0999, 0.150]]
    found = by_edge(derate.derates(*pair([arc("A", fresh_below, fresh_below)], [arc("A", aged, fresh_below)],
                                         "arbti_inv_01v8")))
    assert found["fall"].value == pytest.approx(1.2)
    assert found["fall"].excluded.ratio == pytest.approx(0.150 / 0.0999)
    assert (found["fall"].excluded.slew, found["fall"].excluded.load) == (0.1, 0.001)


def test_a_cell_with_no_entry_left_fails_with_its_name():
    slow = [[0.005, 0.009], [0.05, 0.09]]   # every fresh delay below its slew
    with pytest.raises(derate.DerateError, match="arbti_inv_01v8: no entry with an input fall"):
        derate.derates(*pair([arc("A", slow, FRESH)], [arc("A", slow, FRESH)], "arbti_inv_01v8"))


def test_a_positive_unate_rise_goes_under_rise():
    aged = [[0.025, 0.060], [0.144, 0.180]]
    found = by_edge(derate.derates(*pair([arc("A", FRESH, FRESH, "positive_unate")],
                                         [arc("A", aged, FRESH, "positive_unate")], "arbti_buf_01v8")))
    assert found["rise"].chosen.output_edge == "rise"
    assert found["rise"].value == pytest.approx(1.25)
    assert found["fall"].value == pytest.approx(1.0)
    text = derate.sdc_text("arbti_01v8__tt_025C_1v80", "tt_025C_1v80_nbti10y", list(found.values()))
    assert "set_timing_derate -late -cell_delay -rise 1.25 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_buf_01v8]" in text


def test_a_non_unate_arc_is_refused():
    with pytest.raises(derate.DerateError, match="not unate"):
        derate.derates(*pair([arc("A", FRESH, FRESH, "non_unate")], [arc("A", FRESH, FRESH, "non_unate")]))


# The SDC

def test_the_sdc_names_the_edge_arc_point_runs_and_excluded_entries():
    # Rising output: ratios 1.21856, 1.2, then 1.501502 excluded (0.0999 ns below 0.1 ns), 1.2
    fresh = [[0.020, 0.050], [0.0999, 0.150]]
    aged = [[0.0243712, 0.060], [0.150, 0.180]]
    # Falling output: 0.998, 0.9982, then 0.998999 excluded, 0.998
    falls_aged = [[0.01996, 0.04991], [0.0998, 0.1497]]
    found = derate.derates(*pair([arc("A", fresh, fresh)], [arc("A", aged, falls_aged)], "arbti_inv_01v8"))
    text = derate.sdc_text("arbti_01v8__tt_025C_1v80", "tt_025C_1v80_nbti10y", found)
    assert text.splitlines() == [
        "# arbti late cell derates for library arbti_01v8__tt_025C_1v80 from the aged corner"
        " tt_025C_1v80_nbti10y; written by arbti.derate",
        "# arbti_inv_01v8 Y rise from A fall: 1.21856 at slew 0.01 ns, load 0.001 pF (runs fA000000, aA000000)",
        "# slower inputs reach 1.501502 (0.1 ns, 0.001 pF) and are covered by the aged Liberty only",
        "set_timing_derate -late -cell_delay -fall 1.21856 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]",
        "# arbti_inv_01v8 Y fall from A rise: 0.9982 at slew 0.01 ns, load 0.01 pF (runs fA010000, aA010000)",
        "# slower inputs reach 0.998999 (0.1 ns, 0.001 pF) and are covered by the aged Liberty only",
        "set_timing_derate -late -cell_delay -rise 0.9982 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]",
    ]


def test_a_cell_without_slow_entries_says_so():
    aged = [[0.024, 0.060], [0.144, 0.180]]
    found = derate.derates(*pair([arc("A", FRESH, FRESH)], [arc("A", aged, FRESH)], "arbti_inv_01v8"))
    assert "# no entry has an input slew above its fresh delay" in derate.sdc_text("lib", "aged", found)


@pytest.mark.parametrize("value, text", [(0.99812345, "0.9981235"), (1.2437123, "1.243713"),
                                         (1.2437120, "1.243712"), (0.9982, "0.9982"), (1.0, "1")])
def test_a_derate_is_written_to_seven_digits_rounded_up(value, text):
    # Below 1 it is written as measured, never raised to 1
    assert derate.value_text(value) == text
    assert float(text) >= value


# Missing and garbled tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="missing"):
        derate.read_tables(tmp_path / "arbti_inv_01v8.json")


@pytest.mark.parametrize("damage", ["cut", "no_sides", "no_arcs", "text"])
def test_a_garbled_table_fails(tmp_path, damage):
    content = cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)])
    text = json.dumps(content)
    if damage == "cut":
        text = text[: len(text) // 2]
    elif damage == "no_sides":
        del content["arcs"][0]["sides"]
        text = json.dumps(content)
    elif damage == "no_arcs":
        content["arcs"] = []
        text = json.dumps(content)
    else:
        text = "not a table"
    path = tmp_path / "arbti_inv_01v8.json"
    path.write_text(text)
    with pytest.raises(derate.DerateError):
        derate.read_tables(path)


def test_a_negative_delay_is_excluded_and_names_no_worst_ratio():
    # A slow input into a light load: the fresh output crosses before the input does
    fresh = [[0.020, 0.050], [-0.003, 0.150]]
    aged = [[0.024, 0.060], [-0.0001, 0.180]]
    found = by_edge(derate.derates(*pair([arc("A", fresh, FRESH)], [arc("A", aged, FRESH)], "arbti_inv_01v8")))
    assert found["fall"].value == pytest.approx(1.2) and found["fall"].used == 3
    assert found["fall"].excluded is None


def test_a_delay_that_is_not_a_number_fails():
    bad = [[0.020, float("nan")], [0.120, 0.150]]
    with pytest.raises(derate.DerateError, match="is not a delay"):
        derate.derates(*pair([arc("A", FRESH, FRESH)], [arc("A", bad, FRESH)], "arbti_inv_01v8"))


def test_grids_that_differ_fail():
    aged = arc("A", FRESH, FRESH, slews=[0.01, 0.2])
    with pytest.raises(derate.DerateError, match="grids differ"):
        derate.derates(*pair([arc("A", FRESH, FRESH)], [aged], "arbti_inv_01v8"))


# A fresh grid that a run under another profile refined past the aged one

FINE_SLEWS = [0.01, 0.055, 0.1]
FINE_LOADS = [0.001, 0.0055, 0.01]
# FRESH at the corners, and values between them that no aged entry pairs with
FINE = [[0.020, 0.030, 0.050], [0.070, 0.080, 0.100], [0.120, 0.135, 0.150]]
JOIN = "run characterise --cells arbti_inv_01v8 --corner tt_025C_1v80 --profile ten-year-105C to put them on one grid"


@pytest.mark.parametrize("worst", [(0, 1), (1, 0)])
def test_an_aged_grid_inside_a_finer_fresh_grid_pairs_entries_at_the_same_points(worst):
    rise = [[0.024, 0.060], [0.144, 0.180]]     # 1.2 everywhere
    rise[worst[0]][worst[1]] *= 1.3 / 1.2
    fresh = cell("arbti_inv_01v8", [arc("A", FINE, FINE, slews=FINE_SLEWS, loads=FINE_LOADS)])
    aged = cell("arbti_inv_01v8", [arc("A", rise, FRESH)], "a")
    every = derate.entries(fresh, aged, "ten-year-105C", "tt_025C_1v80")

    # One entry per aged entry, each fresh value and run from the fresh entry at the same point
    assert len(every) == 8
    for entry in every:
        i, j = FINE_SLEWS.index(entry.slew), FINE_LOADS.index(entry.load)
        assert entry.fresh == FINE[i][j]
        assert entry.fresh_run == f"fA{i}{j}".ljust(64, "0")
    chosen = by_edge(derate.derates(fresh, aged, "ten-year-105C", "tt_025C_1v80"))["fall"].chosen
    assert (chosen.slew, chosen.load) == (SLEWS[worst[0]], LOADS[worst[1]])
    assert chosen.ratio == pytest.approx(1.3)
    assert chosen.aged_run == f"aA{worst[0]}{worst[1]}".ljust(64, "0")
    assert chosen.fresh_run == f"fA{2 * worst[0]}{2 * worst[1]}".ljust(64, "0")


def test_an_aged_grid_finer_than_the_fresh_grid_fails_naming_cell_profile_and_command():
    fresh = cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)])
    aged = cell("arbti_inv_01v8", [arc("A", FINE, FINE, slews=FINE_SLEWS, loads=FINE_LOADS)], "a")
    with pytest.raises(derate.DerateError) as error:
        derate.derates(fresh, aged, "ten-year-105C", "tt_025C_1v80")
    assert str(error.value) == ("arbti_inv_01v8 arc A: the fresh and aged grids differ, as the aged grid under profile"
                                " ten-year-105C holds slews 0.055 ns and loads 0.0055 pF that the fresh grid lacks; "
                                + JOIN)


@pytest.mark.parametrize("slews, loads, held", [
    ([0.01, 0.2], LOADS, "slews 0.2 ns"),
    (SLEWS, [0.001, 0.02], "loads 0.02 pF"),
    ([0.01, 0.1000001], LOADS, "slews 0.1000001 ns"),       # just past an equal index value
])
def test_an_aged_grid_beside_a_finer_fresh_grid_fails(slews, loads, held):
    fresh = cell("arbti_inv_01v8", [arc("A", FINE, FINE, slews=FINE_SLEWS, loads=FINE_LOADS)])
    aged = cell("arbti_inv_01v8", [arc("A", FRESH, FRESH, slews=slews, loads=loads)], "a")
    with pytest.raises(derate.DerateError, match=f"holds {held} that the fresh grid lacks; {JOIN}"):
        derate.derates(fresh, aged, "ten-year-105C", "tt_025C_1v80")


# What each table must be: its cell, corner and shifts

SHIFTS = {"mp_a": {"value": 0.165, "pin": "A", "comment": "made up"}}


def written(tmp_path, content, name="arbti_inv_01v8.json"):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


def test_a_table_of_the_expected_cell_corner_and_shifts_reads(tmp_path):
    content = dict(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)], "a"), shifts=SHIFTS,
                   corner="tt_025C_1v80_nbti10y")
    path = written(tmp_path, content)
    found = derate.read_tables(path, "arbti_inv_01v8", "tt_025C_1v80_nbti10y", aged=True, shifts={"mp_a": 0.165})
    assert found["shifts"] == SHIFTS


def test_a_fresh_table_read_as_aged_fails_naming_the_file_and_its_corner(tmp_path):
    path = written(tmp_path, dict(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)]), shifts=None))
    with pytest.raises(derate.DerateError, match=rf"{path}: .*corner tt_025C_1v80, not tt_025C_1v80_nbti10y"):
        derate.read_tables(path, "arbti_inv_01v8", "tt_025C_1v80_nbti10y", aged=True)


def test_a_table_of_another_cell_fails_naming_the_file(tmp_path):
    path = written(tmp_path, dict(cell("arbti_nor2_01v8", [arc("A", FRESH, FRESH)]), shifts=None))
    with pytest.raises(derate.DerateError, match=rf"{path}: .*cell arbti_nor2_01v8, not arbti_inv_01v8"):
        derate.read_tables(path, "arbti_inv_01v8", "tt_025C_1v80", aged=False)


@pytest.mark.parametrize("shifts, aged, message", [
    (None, True, "records no shifts"),
    ({}, True, "records no shifts"),
    ({"mp_a": {"pin": "A"}}, True, "shift of mp_a"),
    (SHIFTS, False, "a fresh table records shifts"),
])
def test_shifts_must_match_the_variant(tmp_path, shifts, aged, message):
    content = dict(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)]), shifts=shifts)
    content["corner"] = "tt_025C_1v80_nbti10y" if aged else "tt_025C_1v80"
    path = written(tmp_path, content)
    with pytest.raises(derate.DerateError, match=message):
        derate.read_tables(path, "arbti_inv_01v8", content["corner"], aged=aged)


@pytest.mark.parametrize("recorded, netlist, passes", [
    (0.165, 0.165, True), (0.16503912345, 0.1650391, True), (0.165, 0.1650001, False), (0.1650001, 0.165, False)])
def test_aged_shifts_must_equal_those_of_the_aged_netlist(tmp_path, recorded, netlist, passes):
    # The netlist holds each shift at seven significant digits, so that is where they must agree
    shifts = {"mp_a": dict(SHIFTS["mp_a"], value=recorded)}
    content = dict(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)], "a"), shifts=shifts,
                   corner="tt_025C_1v80_nbti10y")
    path = written(tmp_path, content)
    expected = {"mp_a": netlist}
    if passes:
        assert derate.read_tables(path, "arbti_inv_01v8", "tt_025C_1v80_nbti10y", aged=True, shifts=expected)
    else:
        with pytest.raises(derate.DerateError, match=f"shift of mp_a is {recorded:.7g} V in the table and"
                                                     f" {netlist:.7g} V in the aged netlist"):
            derate.read_tables(path, "arbti_inv_01v8", "tt_025C_1v80_nbti10y", aged=True, shifts=expected)


def test_a_device_missing_from_the_table_or_the_netlist_fails(tmp_path):
    content = dict(cell("arbti_nand2_01v8", [arc("A", FRESH, FRESH)], "a"), shifts=SHIFTS,
                   corner="tt_025C_1v80_nbti10y")
    path = written(tmp_path, content, "arbti_nand2_01v8.json")
    with pytest.raises(derate.DerateError, match="mp_b"):
        derate.read_tables(path, "arbti_nand2_01v8", "tt_025C_1v80_nbti10y", aged=True,
                           shifts={"mp_a": 0.165, "mp_b": 0.165})


def test_the_shifts_of_an_aged_netlist_are_read_from_its_param_lines(tmp_path):
    path = tmp_path / "arbti_nand2_01v8.sp"
    path.write_text("* title\n* mp_a (gate A): made up\n.param dvth_mp_a = 0.1650391\n"
                    ".param dvth_mp_b = 0.12\n.subckt x A\n.ends\n")
    assert derate.netlist_shifts(path) == {"mp_a": 0.1650391, "mp_b": 0.12}
    path.write_text(".param dvth_mp_a = 0.1x\n")
    with pytest.raises(derate.DerateError, match=f"{path}:1"):
        derate.netlist_shifts(path)
    with pytest.raises(derate.DerateError, match="missing"):
        derate.netlist_shifts(tmp_path / "none.sp")


# Garbled tables name the file and the place

def test_a_table_row_one_entry_short_fails_naming_file_arc_table_and_row(tmp_path):
    short = [[0.020, 0.050], [0.120]]
    fresh = written(tmp_path, cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)]), "fresh.json")
    aged = written(tmp_path, cell("arbti_inv_01v8", [arc("A", short, FRESH)], "a"), "aged.json")
    with pytest.raises(derate.DerateError, match=rf"{aged}: arc A cell_rise values row 1 has 1 entries"):
        derate.derates(derate.read_tables(fresh), derate.read_tables(aged))


def test_a_side_row_one_entry_short_fails_naming_the_place(tmp_path):
    content = cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)])
    content["arcs"][0]["sides"]["cell_fall"][0].pop()
    path = written(tmp_path, content)
    with pytest.raises(derate.DerateError, match=rf"{path}: arc A sides of cell_fall row 0 has 1 entries"):
        derate.check_sides(derate.read_tables(path), path)
    with pytest.raises(derate.DerateError, match=r"arc A cell_fall\[0\]\[1\]: the fresh tables hold no side state"):
        derate.derates(content, cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)], "a"))


@pytest.mark.parametrize("edit, message", [
    (lambda content: content.update(arcs={}), "'arcs' is dict, not a list"),
    (lambda content: content.update(runs=[]), "'runs' is list, not an object"),
    (lambda content: content["arcs"].append("A"), r"'arcs\[1\]' is str, not an object"),
    (lambda content: content["arcs"][0].update(index_1=[0.1, 0.01]), "not strictly increasing"),
    (lambda content: content["arcs"][0]["cell_rise"][0].__setitem__(1, "x"), r"cell_rise values\[0\]\[1\]"),
    (lambda content: content.update(cell=3), "'cell' is int, not a string"),
])
def test_a_table_of_the_wrong_shape_fails_naming_the_place(tmp_path, edit, message):
    content = copy.deepcopy(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)]))
    edit(content)
    path = written(tmp_path, content)
    with pytest.raises(derate.DerateError, match=message):
        derate.read_tables(path)


def test_a_cut_table_names_the_line_and_column(tmp_path):
    path = tmp_path / "arbti_inv_01v8.json"
    path.write_text(json.dumps(cell("arbti_inv_01v8", [arc("A", FRESH, FRESH)]), indent=1)[:300])
    with pytest.raises(derate.DerateError, match=rf"{path}: line \d+ column \d+"):
        derate.read_tables(path)


# Every derate names both of its runs

def test_a_missing_run_key_of_an_entry_fails_naming_cell_arc_and_entry():
    fresh, aged = pair([arc("A", FRESH, FRESH)], [arc("A", [[0.024, 0.060], [0.144, 0.180]], FRESH)],
                       "arbti_inv_01v8")
    del aged["runs"]["A - 0.01 0.001"]
    with pytest.raises(derate.DerateError, match=r"arbti_inv_01v8 arc A cell_rise\[0\]\[0\] at slew 0.01 ns,"
                                                 r" load 0.001 pF: the aged tables name no run"):
        derate.sdc_text("lib", "aged", derate.derates(fresh, aged))


def test_an_empty_run_key_fails_too():
    fresh, aged = pair([arc("A", FRESH, FRESH)], [arc("A", FRESH, FRESH)], "arbti_inv_01v8")
    fresh["runs"]["A - 0.1 0.01"] = ""
    with pytest.raises(derate.DerateError, match=r"cell_rise\[1\]\[1\] .*the fresh tables name no run"):
        derate.derates(fresh, aged)


def test_a_derate_without_its_runs_is_never_written():
    found = derate.derates(*pair([arc("A", FRESH, FRESH)], [arc("A", FRESH, FRESH)], "arbti_inv_01v8"))
    bare = derate.Derate(found[0].cell, found[0].input_edge,
                         dataclasses.replace(found[0].chosen, aged_run=""), None, 1, 1)
    with pytest.raises(derate.DerateError, match="names no aged run"):
        derate.lines_of(bare, "lib")
