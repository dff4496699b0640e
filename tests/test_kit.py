import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from arbti import cells, characterise, config, kit, liberty, table
from arbti.characterise import CellJob, Variant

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
                        "d_r": seconds, "t_r": seconds, "q_r": -3e-15, "c_r": -4e-15, "y_r": VDD if rises else 0.0,
                        "d_f": seconds, "t_f": seconds, "q_f": -2e-14, "c_f": 4e-15, "y_f": 0.0 if rises else VDD,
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


# Drive of a _0 cell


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
