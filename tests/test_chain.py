"""The timed chain: its netlist, the met1 wires and their SPEF, the transistor deck and OpenSTA's sessions."""

import re
from pathlib import Path

import pytest

from arbti import cells, cli, paths, pending, spice

CASES = Path(__file__).parent / "cases" / "chain"
CHAIN = CASES / "chain.v"
MADE_UP = CASES / "made_up_cells.lib"
MADE_UP_SDC = CASES / "made_up_cells.sdc"


def chain():
    return paths.read_chain(CHAIN)


def spef(folder: Path) -> Path:
    path = folder / "wires.spef"
    paths.write_spef(chain(), paths.read_metal(paths.techlef_path()), paths.WIRE_LENGTHS, path)
    return path


def changed(folder: Path, source: Path, old: str, new: str, name: str | None = None) -> Path:
    text = source.read_text()
    assert old in text
    path = folder / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


# The chain's netlist

def test_the_chain_case_reads_as_six_cells_from_input_to_output():
    found = chain()
    assert found.top == "arbti_chain" and (found.input, found.output) == ("in", "out")
    assert [stage.cell for stage in found.stages] == [
        "arbti_inv_01v8", "arbti_nand2_01v8_lvt", "arbti_nor2_01v8_hvt",
        "arbti_inv_01v8_hvt", "arbti_nand2_01v8", "arbti_nor2_01v8_lvt"]
    assert [(stage.input_net, stage.output_net) for stage in found.stages] == [
        ("in", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "n5"), ("n5", "out")]
    assert [stage.sides for stage in found.stages] == [{}, {"B": 1}, {"A": 0}, {}, {"A": 1}, {"B": 0}]


def test_a_controlling_side_level_fails_naming_the_file(tmp_path):
    path = changed(tmp_path, CHAIN, ".B(1'b1)", ".B(1'b0)")
    with pytest.raises(paths.PathError, match=r"chain\.v line 8: u2 \(arbti_nand2_01v8_lvt\) holds B at 0"):
        paths.read_chain(path)


def test_a_garbled_instance_fails_naming_the_file_and_line(tmp_path):
    path = changed(tmp_path, CHAIN, "u4 (.A(n3), .Y(n4));", "u4 (.A(n3) .Y(n4));")
    with pytest.raises(paths.PathError, match=r"chain\.v line 10"):
        paths.read_chain(path)


def test_a_missing_chain_netlist_fails(tmp_path):
    with pytest.raises(paths.PathError, match="absent.v is missing"):
        paths.read_chain(tmp_path / "absent.v")


# The kit's met1

def test_the_met1_numbers_come_from_the_technology_lef():
    metal = paths.read_metal(paths.techlef_path())
    assert (metal.layer, metal.width, metal.rpersq) == ("met1", 0.14, 0.125)
    assert metal.cpersqdist == pytest.approx(25.7784e-6, rel=1e-9)
    assert metal.edgecap == pytest.approx(40.567e-6, rel=1e-9)


def test_a_technology_lef_without_edge_capacitance_fails_naming_it(tmp_path):
    text = paths.techlef_path().read_text()
    start = text.index("LAYER met1")
    cut = text[:start] + re.sub(r"\n\s*EDGECAPACITANCE[^;]*;", "", text[start:], count=1)
    path = tmp_path / "nokit.tlef"
    path.write_text(cut)
    with pytest.raises(paths.PathError, match=r"nokit\.tlef: layer met1 gives no EDGECAPACITANCE"):
        paths.read_metal(path)


def test_a_missing_technology_lef_fails(tmp_path):
    with pytest.raises(paths.PathError, match="absent.tlef is missing"):
        paths.read_metal(tmp_path / "absent.tlef")


# The wires

def test_each_wire_has_its_own_length_from_50_to_400_um():
    lengths = paths.WIRE_LENGTHS
    assert sorted(lengths) == ["n1", "n2", "n3", "n4", "n5", "out"]
    assert len(set(lengths.values())) == 6
    assert min(lengths.values()) == 50 and max(lengths.values()) == 400


def test_the_400_um_wire_totals_match_a_hand_calculation(tmp_path):
    wires = paths.read_spef(spef(tmp_path), chain())
    longest = max(paths.WIRE_LENGTHS, key=paths.WIRE_LENGTHS.get)
    assert paths.WIRE_LENGTHS[longest] == 400

    # met1 of sky130_fd_sc_hd__nom.tlef: 0.125 ohm per square at 0.14 um, so 400 / 0.14 squares;
    # area 25.7784e-6 pF/um^2 over 0.14 um x 400 um, edge 40.567e-6 pF/um along both sides and ends
    resistance = 0.125 * 400 / 0.14
    capacitance = 25.7784e-6 * 0.14 * 400 + 40.567e-6 * 2 * (400 + 0.14)
    assert resistance == pytest.approx(357.142857, rel=1e-8)
    assert capacitance == pytest.approx(0.03390855, rel=1e-6)

    wire = wires[longest]
    assert sum(ohms for _, _, ohms in wire.resistors) == pytest.approx(resistance, rel=1e-6)
    assert sum(wire.caps.values()) == pytest.approx(capacitance, rel=1e-6)
    assert wire.total == pytest.approx(capacitance, rel=1e-6)
    assert len(wire.resistors) == paths.WIRE_SEGMENTS


def test_a_missing_spef_fails_naming_it(tmp_path):
    with pytest.raises(paths.PathError, match=r"absent\.spef is missing"):
        paths.read_spef(tmp_path / "absent.spef", chain())


def test_a_garbled_spef_line_fails_naming_the_file_and_line(tmp_path):
    good = spef(tmp_path)
    lines = good.read_text().splitlines()
    number = next(k for k, line in enumerate(lines, 1) if line.startswith("2 n1:1 "))
    lines[number - 1] = "2 n1:1 0.00x1"
    bad = tmp_path / "garbled.spef"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(paths.PathError, match=rf"garbled\.spef line {number}: .*2 n1:1 0\.00x1"):
        paths.read_spef(bad, chain())


def test_a_spef_net_that_the_verilog_lacks_fails_naming_the_file(tmp_path):
    bad = changed(tmp_path, spef(tmp_path), "*D_NET n4 ", "*D_NET n9 ", "strange.spef")
    with pytest.raises(paths.PathError, match=r"strange\.spef line \d+: net n9 is not a net of arbti_chain"):
        paths.read_spef(bad, chain())


def test_a_spef_pin_on_the_wrong_net_fails_naming_the_file(tmp_path):
    bad = changed(tmp_path, spef(tmp_path), "*I u2:A I", "*I u3:B I", "moved.spef")
    with pytest.raises(paths.PathError, match=r"moved\.spef line \d+: u3:B is not on net n1"):
        paths.read_spef(bad, chain())


def test_a_spef_total_that_its_caps_do_not_make_fails(tmp_path):
    text = spef(tmp_path).read_text()
    total = re.search(r"^\*D_NET n2 (\S+)$", text, re.MULTILINE).group(1)
    bad = changed(tmp_path, tmp_path / "wires.spef", f"*D_NET n2 {total}", f"*D_NET n2 {float(total) * 1.01:.6g}",
                  "total.spef")
    with pytest.raises(paths.PathError, match=r"total\.spef line \d+: net n2 totals .* but its caps add up"):
        paths.read_spef(bad, chain())


# The transistor chain

def resistors_and_caps(header: str) -> tuple[list, list]:
    resistors = sorted((line.split()[1:4]) for line in header.splitlines() if line.startswith("Rwire"))
    caps = sorted((line.split()[1:4]) for line in header.splitlines() if line.startswith("Cwire"))
    return resistors, caps


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    """Stand-in netlist files of the chain's cells at both corners, in a folder of the test's own."""
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    for corner in ("tt_025C_1v80", "tt_025C_1v80_nbti10y"):
        for stage in chain().stages:
            path = cells.netlist_path(corner, stage.cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* {stage.cell} at {corner}, a stand-in whose content the deck does not read\n")


def test_the_wired_deck_carries_exactly_the_segments_of_the_spef(tmp_path, netlists):
    found = chain()
    wires = paths.read_spef(spef(tmp_path), found)
    header = paths.chain_header(found, paths.corner_of(found, "tt_025C_1v80"), "tt_025C_1v80_nbti10y", wires)
    resistors, caps = resistors_and_caps(header)
    expected_resistors = sorted([paths.spice_node(a), paths.spice_node(b), f"{ohms:.9g}"]
                                for wire in wires.values() for a, b, ohms in wire.resistors)
    expected_caps = sorted([paths.spice_node(node), "0", f"{farads:.9g}p"]
                           for wire in wires.values() for node, farads in wire.caps.items())
    assert resistors == expected_resistors and len(resistors) == 6 * paths.WIRE_SEGMENTS
    assert caps == expected_caps
    assert "Xu6 u6_A 0 0 0 vpwr vpwr u6_Y arbti_nor2_01v8_lvt" in header
    assert "tt_025C_1v80_nbti10y/arbti_nor2_01v8_lvt.sp" in header


def test_the_direct_deck_joins_the_pins_of_each_net(netlists):
    found = chain()
    header = paths.chain_header(found, paths.corner_of(found, "tt_025C_1v80"), "tt_025C_1v80", None)
    assert resistors_and_caps(header) == ([], [])
    assert "Xu2 n1 vpwr 0 0 vpwr vpwr n2 arbti_nand2_01v8_lvt" in header
    assert "Xu3 0 n2 0 0 vpwr vpwr n3 arbti_nor2_01v8_hvt" in header
    assert "Cload out 0 0.02p" in header


def simulated(values: dict) -> spice.SweepResult:
    result = spice.SweepResult("chain")
    result.values = {f"s{k}": dict(values) for k in range(len(paths.CHAIN_SLEWS))}
    return result


def test_the_chain_delays_come_per_input_edge_in_ns():
    found = paths.chain_delays(chain(), "wired", simulated({"d_r": 4.1e-10, "d_f": 3.2e-10, "y_r": 1.8, "y_f": 0.0}),
                               1.8, paths.CHAIN_SLEWS)
    assert found[(paths.CHAIN_SLEWS[0], "rise")] == pytest.approx(0.41)
    assert found[(paths.CHAIN_SLEWS[1], "fall")] == pytest.approx(0.32)


def test_an_unsettled_chain_output_fails_naming_the_chain_variant_and_slew():
    result = simulated({"d_r": 4.1e-10, "d_f": 3.2e-10, "y_r": 1.7, "y_f": 0.0})
    with pytest.raises(paths.PathError, match=rf"arbti_chain wired at {paths.CHAIN_SLEWS[0]} ns: the output did not"
                                              " settle after the input rise"):
        paths.chain_delays(chain(), "wired", result, 1.8, paths.CHAIN_SLEWS)


def test_a_failed_chain_point_fails_with_ngspice_words():
    result = simulated({"d_r": 4.1e-10, "d_f": 3.2e-10, "y_r": 1.8, "y_f": 0.0})
    result.errors["s1"] = "deck.sp, point s1: no value for d_f"
    del result.values["s1"]
    with pytest.raises(paths.PathError, match="no value for d_f"):
        paths.chain_delays(chain(), "direct", result, 1.8, paths.CHAIN_SLEWS)


# OpenSTA on the chain

def made_up(name: str, sdcs=(), sdf=False):
    return paths.Way(name, (MADE_UP,), tuple(sdcs), "tt_025C_1v80", gated=True, sdf=sdf)


def test_opensta_reads_the_spef_with_no_warning_and_the_wires_add_delay(tmp_path):
    wires = spef(tmp_path)
    direct = paths.sta_chain(made_up("aged"), CHAIN, chain(), None, (0.02,), 0.02, tmp_path / "direct")
    wired = paths.sta_chain(made_up("aged"), CHAIN, chain(), wires, (0.02,), 0.02, tmp_path / "wired")
    assert "read_spef" in (tmp_path / "wired" / "session.tcl").read_text()
    for edge in ("rise", "fall"):
        assert wired.paths[(0.02, edge)].arrival > direct.paths[(0.02, edge)].arrival + 0.005


def test_the_path_delay_is_the_sum_of_the_arcs_that_report_checks_lists(tmp_path):
    timed = paths.sta_chain(made_up("aged"), CHAIN, chain(), spef(tmp_path), (0.02,), 0.02, tmp_path / "run")
    path = timed.paths[(0.02, "rise")]
    assert [pin for pin, _, _ in path.arcs] == ["in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/B", "u3/Y", "u4/A",
                                                 "u4/Y", "u5/B", "u5/Y", "u6/A", "u6/Y", "out"]
    assert [edge for _, edge, _ in path.arcs][::2] == ["rise", "fall", "rise", "fall", "rise", "fall", "rise"]
    assert path.arrival == pytest.approx(sum(delay for _, _, delay in path.arcs), abs=len(path.arcs) * 0.5e-6)
    assert path.arrival > 0.3


def test_the_sdf_of_a_timed_chain_reads_back_to_its_delay(tmp_path):
    way = made_up("aged", sdf=True)
    timed = paths.sta_chain(way, CHAIN, chain(), spef(tmp_path), (0.02, 0.04), 0.02, tmp_path / "run")
    assert sorted(timed.sdfs) == [0.02, 0.04]
    for slew, sdf in timed.sdfs.items():
        assert "(INTERCONNECT u6/Y out" in sdf.read_text()
        back = paths.read_back_sdf(way, CHAIN, chain(), sdf, slew, 0.02, tmp_path / f"back_{slew}")
        for edge in ("rise", "fall"):
            assert paths.sdf_agrees(back[edge], timed.paths[(slew, edge)])


def test_an_sdf_delay_that_differs_beyond_its_digits_does_not_agree():
    timed = paths.TimedPath(0.500000, [("in", "rise", 0.0), ("out", "rise", 0.5)])
    assert paths.sdf_agrees(paths.TimedPath(0.500001, timed.arcs), timed)
    assert not paths.sdf_agrees(paths.TimedPath(0.500003, timed.arcs), timed)


def test_a_missing_sdf_fails_naming_it(tmp_path):
    with pytest.raises(paths.PathError, match=r"absent\.sdf is missing"):
        paths.read_back_sdf(made_up("aged"), CHAIN, chain(), tmp_path / "absent.sdf", 0.02, 0.02, tmp_path)


def test_the_derates_of_the_sdc_lengthen_only_their_edge(tmp_path):
    plain = paths.sta_chain(made_up("fresh"), CHAIN, chain(), None, (0.02,), 0.02, tmp_path / "plain")
    derated = paths.sta_chain(made_up("derated", [MADE_UP_SDC]), CHAIN, chain(), None, (0.02,), 0.02,
                              tmp_path / "derated")
    # u6 is entered on a falling input when the chain's input rises: its rising output carries -fall 1.5
    rise = plain.paths[(0.02, "rise")]
    last = dict(((pin, edge), delay) for pin, edge, delay in rise.arcs)[("u6/Y", "rise")]
    assert derated.paths[(0.02, "rise")].arrival == pytest.approx(rise.arrival + 0.5 * last, abs=1e-5)
    assert derated.paths[(0.02, "fall")].arrival == pytest.approx(plain.paths[(0.02, "fall")].arrival, abs=1e-6)


@pytest.mark.parametrize("missing", ["liberty", "sdc"])
def test_a_missing_liberty_or_sdc_of_the_chain_fails(tmp_path, missing):
    way = paths.Way("derated", (tmp_path / "absent.lib",) if missing == "liberty" else (MADE_UP,),
                    (tmp_path / "absent.sdc",) if missing == "sdc" else (MADE_UP_SDC,), "tt_025C_1v80", True, False)
    with pytest.raises(paths.PathError, match=rf"absent\.{'lib' if missing == 'liberty' else 'sdc'} is missing"):
        paths.sta_chain(way, CHAIN, chain(), None, (0.02,), 0.02, tmp_path / "run")


# The bound and the worst

def comparison(timed: float, simulated: float = 100.0, way="aged", variant="direct", edge="rise", slew=0.012):
    return paths.ChainComparison("arbti_chain", way, variant, edge, slew, timed, simulated, way != "fresh")


@pytest.mark.parametrize("timed, within", [(110.0, True), (90.0, True), (110.01, False), (89.99, False)])
def test_the_chain_bound_is_ten_percent_either_way(timed, within):
    assert comparison(timed).within is within


def test_the_worst_chain_is_picked_in_either_order():
    small, large = comparison(103.0, variant="direct"), comparison(92.5, variant="wired", edge="fall")
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large


def test_a_miss_names_the_chain_variant_edge_and_slew():
    found = paths.chain_misses([comparison(0.104, 0.1), comparison(0.1125, 0.1, variant="wired", slew=0.022),
                                comparison(0.07, 0.1, way="fresh")])
    assert found == ["arbti_chain wired, aged Liberty against the aged chain, input rise at 0.022 ns:"
                     " OpenSTA 112.50 ps, ngspice 100.00 ps, +12.50 % (misses 10 %)"]


# OpenSTA's reports

REPORT = """arbti_path 0.02 rise
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ in (in)
   0.000000    0.000000 ^ u1/A (arbti_inv_01v8)
   0.050000    0.050000 v u1/Y (arbti_inv_01v8)
   0.000000    0.050000 v u2/A (arbti_nand2_01v8_lvt)
   0.070000    0.120000 ^ u2/Y (arbti_nand2_01v8_lvt)
   0.010000    0.130000 ^ out (out)
               0.130000   data arrival time
"""


def test_a_report_whose_arcs_add_up_to_its_arrival_reads():
    found = paths.timed_paths(REPORT, chain(), Path("session.tcl"))
    assert found[(0.02, "rise")].arrival == pytest.approx(0.13)


def test_a_report_whose_arcs_do_not_add_up_to_its_arrival_fails():
    with pytest.raises(paths.PathError, match=r"session\.tcl: the input rise at 0\.02 ns: its arcs add up to 0\.130000"
                                              r" ns, not its arrival 0\.130100 ns"):
        paths.timed_paths(REPORT.replace("0.130000   data", "0.130100   data"), chain(), Path("session.tcl"))


def test_a_report_with_no_path_fails():
    with pytest.raises(paths.PathError, match="has no reported path"):
        paths.timed_paths("arbti_path 0.02 rise\nNo paths found.\n", chain(), Path("session.tcl"))


def test_a_report_of_another_path_fails():
    with pytest.raises(paths.PathError, match="not from in rise to out"):
        paths.timed_paths(REPORT.replace(" (out)", " (n2)").replace("^ out", "^ n2"), chain(), Path("session.tcl"))


def test_a_technology_lef_in_other_units_fails(tmp_path):
    path = changed(tmp_path, paths.techlef_path(), "CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;",
                   "nokit.tlef")
    with pytest.raises(paths.PathError, match=r"nokit\.tlef: units 'CAPACITANCE PICOFARADS 10'"):
        paths.read_metal(path)


# The command

def test_an_unknown_part_of_the_paths_check_fails_before_anything_runs(capsys):
    assert cli.main(["paths", "--parts", "chain,nokit"]) == 2
    assert "--parts names nokit; the parts are inverters, chain" in capsys.readouterr().err


def test_the_chain_no_longer_stands_on_the_pending_list():
    assert not [key for key in pending.read() if key.startswith("unbuilt:paths")]


@pytest.mark.parametrize("value", ["1e400", "nan", "inf"])
def test_a_sheet_resistance_that_is_not_finite_fails_naming_the_lef(tmp_path, value):
    path = changed(tmp_path, paths.techlef_path(), "RESISTANCE RPERSQ 0.125 ;", f"RESISTANCE RPERSQ {value} ;",
                   "nokit.tlef")
    with pytest.raises(paths.PathError, match=rf"nokit\.tlef: layer met1 gives RPERSQ {value}, not a positive finite"):
        paths.read_metal(path)
