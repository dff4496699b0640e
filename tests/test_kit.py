import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from arbti import cells, characterise, cli, config, flow, kit, liberty, table
from arbti.characterise import CellJob, Variant
from test_cli import build  # noqa: F401  the output folders of a test's own

KIT_TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.8
CORNER = {"name": "tt_025C_1v80", "vdd": VDD}
LIMITS = characterise.thresholds({
    "slew_derate_from_library": 1.0,
    **{f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")},
    **{f"slew_{bound}_threshold_pct_{edge}": value for bound, value in (("lower", 20.0), ("upper", 80.0))
       for edge in ("rise", "fall")},
})
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


@pytest.fixture(scope="module")
def mux():
    return kit.spec("sky130_fd_sc_hd__mux2i_1", KIT_TT)


# Reading kit cells

def test_kit_cells_read_their_pins_logic_ports_and_area():
    mux = kit.spec("sky130_fd_sc_hd__mux2i_1", KIT_TT)
    assert (mux.inputs, mux.output, mux.drive) == (("A0", "A1", "S"), "Y", 1)
    assert mux.ports == ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cells.evaluate(mux.function, {"A0": 1, "A1": 0, "S": 1}) == 1
    buffer = kit.spec("sky130_fd_sc_hd__clkbuf_8", KIT_TT)
    assert (buffer.output, buffer.drive, buffer.ports[-1]) == ("X", 8, "X")
    # 1.38 um by 2.72 um in the LEF
    assert kit.spec("sky130_fd_sc_hd__inv_2", KIT_TT).area == pytest.approx(3.7536)


def test_a_cell_the_kit_lacks_fails_with_its_name():
    with pytest.raises(kit.KitError, match="no cell 'sky130_fd_sc_hd__nokit_1'"):
        kit.spec("sky130_fd_sc_hd__nokit_1", KIT_TT)


def test_a_kit_that_is_not_here_fails_with_its_name():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not on this machine"):
        kit.spec("nokit__inv_2", KIT_TT)


@pytest.mark.parametrize("function", ["(!A0&!S) | (!A1&", "(!A0 ^ S)", "!A0 & nokit"])
def test_a_garbled_function_fails(monkeypatch, function):
    monkeypatch.setattr(kit, "liberty_pins", lambda cell, path: (
        [("A0", "input"), ("A1", "input"), ("S", "input"), ("Y", "output")], {"Y": function}))
    with pytest.raises(cells.CellError):
        kit.spec("sky130_fd_sc_hd__mux2i_1", KIT_TT)


# Arcs of a non-unate cell

def made_up_job(spec: cells.Kind, slow: dict[str, str]) -> CellJob:
    """Delays that grow with slew and load; the side state slow[pin] is 5 ps slower on that pin."""
    variant = Variant("fresh", "tt_025C_1v80", Path("kit.spice"))
    variant.leakage = {cells.when(state): 1e-11 for state in cells.states(spec.inputs)}
    for pin in spec.inputs:
        for side in cells.sensitising(spec, pin):
            label = characterise.side_label(side)
            rises = cells.sense(spec, pin, side) == "positive_unate"
            extra = 5e-12 if slow.get(pin) == label else 0.0
            for slew in SLEWS:
                for load in LOADS:
                    seconds = (0.02 + 0.3 * slew + 4 * load) * 1e-9 + extra
                    variant.measured[(pin, label, slew, load)] = {
                        "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "h_r": -4e-15, "y_r": VDD if rises else 0.0,
                        "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "h_f": 4e-15, "y_f": 0.0 if rises else VDD,
                    }
    return CellJob(spec.name, spec, "sky130_fd_sc_hd", list(SLEWS), list(LOADS), [variant])


def test_a_non_unate_arc_keeps_both_senses(mux):
    job = made_up_job(mux, {})
    content = characterise.tables_of(job, job.variants[0], CORNER, LIMITS)
    select = [(arc["timing_sense"], arc["side_states"]) for arc in content["arcs"] if arc["related_pin"] == "S"]
    assert select == [("negative_unate", ["!A0&A1"]), ("positive_unate", ["A0&!A1"])]
    assert content["output"] == "Y" and content["kind"] == "sky130_fd_sc_hd__mux2i_1"


@pytest.mark.parametrize("slow_state", ["!A1&!S", "A1&!S"])
def test_each_mux_entry_takes_its_slowest_side_state(mux, slow_state):
    job = made_up_job(mux, {"A0": slow_state})
    content = characterise.tables_of(job, job.variants[0], CORNER, LIMITS)
    arc = next(arc for arc in content["arcs"] if arc["related_pin"] == "A0")
    assert arc["side_states"] == ["!A1&!S", "A1&!S"]
    assert arc["cell_rise"][2][1] == pytest.approx(0.02 + 0.3 * SLEWS[2] + 4 * LOADS[1] + 0.005, rel=1e-9)
    assert arc["sides"]["cell_rise"][2][1] == slow_state


@pytest.mark.parametrize("order", [("!A1&!S", "A1&!S"), ("A1&!S", "!A1&!S")])
def test_the_slowest_of_unequal_side_tables_in_either_order(order):
    # Each state is the slower one at some entries; the corners all differ
    tables = {"!A1&!S": [[0.010, 0.032], [0.050, 0.081]], "A1&!S": [[0.012, 0.030], [0.052, 0.079]]}
    worst, labels = table.slowest({label: tables[label] for label in order})
    assert worst == [[0.012, 0.032], [0.052, 0.081]]
    assert labels == [["A1&!S", "!A1&!S"], ["A1&!S", "!A1&!S"]]


def test_a_buffer_is_positive_unate_on_its_own_output_pin():
    buffer = kit.spec("sky130_fd_sc_hd__clkbuf_8", KIT_TT)
    job = made_up_job(buffer, {})
    content = characterise.tables_of(job, job.variants[0], CORNER, LIMITS)
    assert [(arc["related_pin"], arc["timing_sense"]) for arc in content["arcs"]] == [("A", "positive_unate")]
    assert content["output"] == "X"


# The written Liberty of a non-unate cell

def test_the_liberty_holds_both_senses_and_one_energy_group_per_pin(mux, tmp_path):
    job = made_up_job(mux, {})
    content = characterise.tables_of(job, job.variants[0], CORNER, LIMITS)
    header = liberty.kit_header(liberty.kit_path(KIT_TT))
    path = liberty.write_library([content], header, tmp_path / "kit.lib", "arbti_sky130_fd_sc_hd__tt_025C_1v80",
                                 config.corner("tt_025C_1v80"))
    text = path.read_text()
    assert "/* size of the kit's LEF macro */" in text
    output = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[-1]
    senses = sorted(str(group["timing_sense"]).strip('"') for group in output.get_groups("timing")
                    if str(group["related_pin"]).strip('"') == "S")
    assert senses == ["negative_unate", "positive_unate"]
    powers = [str(group["related_pin"]).strip('"') for group in output.get_groups("internal_power")]
    assert powers == ["A0", "A1", "S"]
    # Templates are our own, never the kit's
    assert set(re.findall(r"(?:lu_table|power_lut)_template \(\"(\w+)\"\)", text)) == {"arbti_delay_3x3",
                                                                                     "arbti_energy_3x3"}


# Kinds that characterise does not build yet

@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__einvp_1", "output Z is three-state, and three-state outputs are not supported"),
    ("sky130_fd_sc_hd__einvn_0", "output Z is three-state, and three-state outputs are not supported"),
    ("sky130_fd_sc_hd__ebufn_2", "output Z is three-state, and three-state outputs are not supported"),
    ("sky130_fd_sc_hd__dfxtp_1", "sequential (it has an ff group), and sequential cells (an ff, latch or"
                                 " statetable group) are not supported"),
    ("sky130_fd_sc_hd__dlxtp_1", "sequential (it has a latch group)"),
    ("sky130_fd_sc_hd__dlclkp_1", "sequential (it has a statetable group)"),
    ("sky130_fd_sc_hd__fa_1", "has 2 outputs (COUT, SUM), and cells with two outputs or none are not supported"),
    ("sky130_fd_sc_hd__decap_3", "has no output, and cells with two outputs or none are not supported"),
    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "has extra supply pins KAPWR"),
    ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1", "has extra supply pins VPWRIN"),
    ("sky130_fd_sc_hd__macro_sparecell", "output LO is the constant 0, and constant outputs are not supported"),
])
def test_a_kind_not_built_yet_is_refused_by_name(cell, message):
    with pytest.raises(kit.KitError) as error:
        kit.spec(cell, KIT_TT)
    assert f"'{cell}'" in str(error.value) and message in str(error.value)


def test_a_subcircuit_line_that_runs_on_keeps_its_last_ports():
    assert kit.subckt_ports("sky130_fd_sc_hd__sdfbbn_1")[-2:] == ("Q", "Q_N")


def liberty_cells(name: str) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', liberty.kit_path(name).read_text(), re.MULTILINE)


def test_a_scan_of_the_tt_liberty_accepts_the_one_output_logic_cells():
    accepted, refused = {}, {}
    for cell in liberty_cells(KIT_TT):
        try:
            accepted[cell] = kit.spec(cell, KIT_TT).drive
        except (kit.KitError, cells.CellError) as error:
            refused[cell] = str(error)
    assert len(accepted) + len(refused) == 428

    # 299 take their drive from the name, six _0 cells from their netlist
    named = [cell for cell, drive in accepted.items() if not cell.endswith("_0")]
    assert len(named) == 299
    assert all(accepted[cell] == int(cell.rsplit("_", 1)[1]) for cell in named)
    zero = {cell.partition("__")[2]: drive for cell, drive in accepted.items() if cell.endswith("_0")}
    assert sorted(zero) == ["a2111oi_0", "a21boi_0", "and2_0", "o21ai_0", "o311ai_0", "or2_0"]
    assert all(0 < drive < 1 for drive in zero.values())

    # Three-state cells by name, sequential cells by their groups in the Liberty text
    three_state = [cell for cell in refused if re.search(r"__e(bufn|invn|invp)_\d+$", cell)]
    assert len(three_state) == 13
    assert all("three-state outputs are not supported" in refused[cell] for cell in three_state)
    path = liberty.kit_path(KIT_TT)
    sequential = [cell for cell in liberty_cells(KIT_TT)
                  if re.search(r"^\s*(ff|latch|statetable)\s*\(", kit.cell_group(cell, path),
                               re.MULTILINE)]
    assert len(sequential) == 69
    assert all("sequential cells (an ff, latch or statetable group) are not supported" in refused.get(cell, "")
               for cell in sequential)


# Drive of a _0 cell

def test_a_zero_cell_takes_its_drive_from_its_output_devices_against_its_one_cell():
    # and2_0 has 0.42 um and 0.64 um on X, and2_1 has 0.65 um and 1.0 um
    spec = kit.spec("sky130_fd_sc_hd__and2_0", KIT_TT)
    assert spec.drive == pytest.approx(0.642)
    slews, loads = characterise.base_axes(spec.drive)
    assert loads[0] == pytest.approx(0.0005 * 0.642) and loads[-1] == pytest.approx(0.1 * 0.642)


@pytest.fixture
def made_up_netlist(monkeypatch):
    path = Path(__file__).parent / "cases" / "kit" / "made_up.spice"
    monkeypatch.setattr(kit, "netlist_path", lambda name: path)
    return path


def test_a_zero_cell_without_a_one_cell_is_held_to_inv_1(made_up_netlist):
    # 0.42 um and 0.64 um on Y against 0.5 um and 1.5 um of the made-up inv_1
    assert kit.drive("sky130_fd_sc_hd__nokit_0", "Y") == pytest.approx(0.53)
    assert kit.subckt_ports("sky130_fd_sc_hd__nokit_0")[-1] == "Y"


def test_a_zero_cell_is_held_to_its_own_one_cell_before_inv_1(made_up_netlist):
    # 0.8 um against 1.6 um; inv_1 would give 0.4
    assert kit.drive("sky130_fd_sc_hd__nokitpair_0", "Y") == pytest.approx(0.5)


@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__nokitwidth_0", "device X0 of 'sky130_fd_sc_hd__nokitwidth_0' has no width we can read"),
    ("sky130_fd_sc_hd__nokitgarbled_0", "device X0 of 'sky130_fd_sc_hd__nokitgarbled_0' has no width we can read"),
    ("sky130_fd_sc_hd__nokitzero_0", "device X0 of 'sky130_fd_sc_hd__nokitzero_0' has width 0u"),
    ("sky130_fd_sc_hd__nokitopen_0", "'sky130_fd_sc_hd__nokitopen_0' has no transistor on its output Y"),
    ("sky130_fd_sc_hd__nokitcut_0", "the subcircuit of 'sky130_fd_sc_hd__nokitcut_0' has no .ends"),
    ("sky130_fd_sc_hd__nokitmissing_0", "no cell 'sky130_fd_sc_hd__nokitmissing_0' in its netlist"),
])
def test_a_zero_cell_whose_netlist_gives_no_drive_fails(made_up_netlist, cell, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.drive(cell, "Y")


@pytest.mark.parametrize("drive", [0, -0.1, 0.0, float("nan"), float("inf"), None, "1"])
def test_the_load_axis_refuses_a_drive_that_is_not_positive(drive):
    with pytest.raises(characterise.CharacteriseError, match="sky130_fd_sc_hd__and2_0: drive .* is not a positive"):
        characterise.base_axes(drive, "sky130_fd_sc_hd__and2_0")


def test_the_load_axis_takes_a_small_positive_drive():
    assert characterise.base_axes(1e-3)[1][0] == pytest.approx(0.0005e-3)


@pytest.mark.parametrize("first, last, count", [(0.0, 0.1, 7), (0.1, 0.0, 7), (-0.1, 0.1, 7), (0.1, 1.0, 1)])
def test_a_geometric_axis_needs_positive_ends_and_two_points(first, last, count):
    with pytest.raises(characterise.CharacteriseError, match="geometric axis"):
        characterise.geometric(first, last, count)


# characterise checks every named kit cell before it touches an output

@pytest.fixture
def planted(build, monkeypatch):
    """A report, a table and a library of an earlier run in the test's folders; no simulation."""
    def no_simulation(*arguments, **named):
        raise AssertionError("simulated before every cell was checked")

    monkeypatch.setattr(characterise, "characterise", no_simulation)
    monkeypatch.setenv("ARBTI_JOBS", "2")
    found = [flow.REPORTS / "characterise-tt_025C_1v80.json",
             characterise.TABLES / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2.json",
             flow.library_path("sky130_fd_sc_hd", "tt_025C_1v80")]
    for path in found:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"planted {path.name}\n")

    # A report that reads as an earlier run's, so that nothing stops at it
    found[0].write_text(json.dumps({"corner": "tt_025C_1v80", "profile": "ten-year-105C", "parameter_set": "planted",
                                    "cells": [], "misses": {}, "between": {}, "tables": {}, "libraries": [],
                                    "runs": {}}))
    return build


@pytest.mark.parametrize("bad, message", [
    ("sky130_fd_sc_hd__einvp_1", "three-state outputs are not supported"),
    ("sky130_fd_sc_hd__dfxtp_1", "sequential cells (an ff, latch or statetable group) are not supported"),
    ("sky130_fd_sc_hd__and2_0", "sky130_fd_sc_hd__and2_0: drive 0 is not a positive number"),
])
def test_one_bad_kit_cell_in_a_list_stops_characterise_before_it_touches_anything(planted, monkeypatch, capsys,
                                                                                  bad, message):
    if bad.endswith("_0"):
        # The drive that the name's _0 gave before
        named = kit.drive
        monkeypatch.setattr(kit, "drive", lambda cell, *rest: 0 if cell == bad else named(cell, *rest))
    before = {path: path.read_bytes() for path in planted.rglob("*") if path.is_file()}
    assert cli.main(["characterise", "--cells", f"sky130_fd_sc_hd__inv_2,{bad}"]) == 2
    err = capsys.readouterr().err
    assert message in err and len(err.strip().splitlines()) == 1
    assert {path: path.read_bytes() for path in planted.rglob("*") if path.is_file()} == before


# Reading a cell group

def test_the_outline_of_a_group_keeps_pin_attributes_and_state_groups():
    group = ('cell ("c") {\n  area : 1;\n  ff ("IQ", "IQ_N") { next_state : "D"; }\n'
             '  pin ("Q") {\n    direction : "output";\n    timing () {\n      cell_rise ("t") { values ("1, 2"); }\n'
             '    }\n    function : "IQ";\n  }\n}')
    assert kit.outline(group) == ('cell ("c") {\n  area : 1;\n  ff ("IQ", "IQ_N") { next_state : "D"; }\n'
                                  '  pin ("Q") {\n    direction : "output";\n    function : "IQ";\n  }\n}')


def test_a_cell_group_that_does_not_close_fails_with_the_file(tmp_path, monkeypatch):
    path = tmp_path / "nokit_cut.lib"
    text = kit.cell_group("sky130_fd_sc_hd__mux2i_1", liberty.kit_path(KIT_TT))
    path.write_text("library (nokit) {\n" + text[: len(text) // 2])
    monkeypatch.setattr(kit.liberty, "kit_path", lambda name: path)
    with pytest.raises(kit.KitError, match="nokit_cut.lib: the group of 'sky130_fd_sc_hd__mux2i_1' does not close"):
        kit.spec("sky130_fd_sc_hd__mux2i_1", "nokit_cut.lib")
