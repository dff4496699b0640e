import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_table

from arbti import config, liberty, nbti
from arbti.table import interpolate

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FRESH = "arbti_01v8__tt_025C_1v80"
AGED = "arbti_01v8__tt_025C_1v80_nbti10y"
SUFFIX = nbti.load_profile("ten-year-105C").suffix


@pytest.fixture(scope="module")
def header():
    return liberty.kit_header(liberty.kit_path(KIT_TT))


@pytest.fixture
def cells():
    return json.loads((CASES / "made_up_cells.json").read_text())


@pytest.fixture(scope="module")
def written(header, tmp_path_factory):
    """The made-up cells written fresh and aged at tt, and at tt for the 3.3 V supply."""
    folder = tmp_path_factory.mktemp("liberty")
    tables = json.loads((CASES / "made_up_cells.json").read_text())
    return {
        "fresh": liberty.write_library(tables, header, folder / "fresh.lib", FRESH,
                                       config.corner("tt_025C_1v80")),
        "aged": liberty.write_library(tables, header, folder / "aged.lib", AGED,
                                      config.corner("tt_025C_1v80_nbti10y", suffix=SUFFIX),
                                      profile="ten-year-105C", parameter_set="rd-predictive"),
        "hv": liberty.write_library(tables, header, folder / "hv.lib",
                                    "arbti_g5v0d10v5__tt_025C_3v30",
                                    config.corner("tt_025C_3v30", "5v0")),
    }


def read_back(path):
    return parse_liberty(Path(path).read_text())


def run(command, cwd):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH; this check cannot run without it")
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    return output


def run_sta(script: str, folder: Path) -> str:
    path = folder / "read.tcl"
    path.write_text(script)
    return run(["sta", "-no_init", "-no_splash", "-exit", str(path)], folder)


# Kit header

def test_kit_header_of_the_tt_corner(header):
    assert header["time_unit"] == "1ns"
    assert header["voltage_unit"] == "1V"
    assert header["leakage_power_unit"] == "1nW"
    assert header["current_unit"] == "1mA"
    assert header["pulling_resistance_unit"] == "1kohm"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header["slew_derate_from_library"] == 1.0
    assert header["delay_model"] == "table_lookup"
    assert (header["nom_process"], header["nom_temperature"], header["nom_voltage"]) == (1.0, 25.0, 1.8)


def test_kit_header_missing_attribute_fails():
    with pytest.raises(liberty.LibertyError, match="lacks 'slew_derate_from_library'"):
        liberty.kit_header(CASES / "header_without_slew_derate.lib")


def test_kit_header_missing_file_fails():
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.kit_header(liberty.kit_path("nokit__tt_025C_1v80.lib"))


def test_kit_header_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("nokit") {\n  time_unit : "1ns";\n  capacitive_load_unit (1, "pf";\n'
                    '  cell ("nokit__inv_1") {\n')
    with pytest.raises(liberty.LibertyError, match="cannot parse"):
        liberty.kit_header(path)


def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(liberty.LibertyError, match="PDK_ROOT"):
        liberty.kit_path(KIT_TT)


# Written library, read back

def test_round_trip_of_a_table_value_and_an_index(written, cells):
    library = read_back(written["fresh"])
    nand = select_cell(library, "arbti_nand2_01v8")
    fall = select_timing_table(select_pin(nand, "Y"), "B", "cell_fall")
    arc = cells[1]["arcs"][1]
    assert fall.get_array("values").shape == (8, 7)
    assert fall.get_array("values")[5][3] == float(liberty.number(arc["cell_fall"][5][3]))
    assert fall.get_array("index_1")[0][7] == float(liberty.number(arc["index_1"][7]))
    assert fall.get_array("index_2")[0][4] == float(liberty.number(arc["index_2"][4]))

    inverter = select_cell(library, "arbti_inv_01v8")
    power = select_pin(inverter, "Y").get_group("internal_power").get_group("rise_power")
    assert power.args == ["arbti_energy_7x7"]
    assert power.get_array("values")[6][0] == float(liberty.number(cells[0]["arcs"][0]["rise_power"][6][0]))
    assert select_pin(inverter, "A")["rise_capacitance"] == 0.002402


def test_tables_keep_their_own_sizes(written):
    nand = select_cell(read_back(written["fresh"]), "arbti_nand2_01v8")
    output = select_pin(nand, "Y")
    assert select_timing_table(output, "A", "cell_rise").get_array("values").shape == (7, 7)
    assert select_timing_table(output, "B", "cell_rise").get_array("values").shape == (8, 7)


def test_library_header_and_conditions(written):
    library = read_back(written["aged"])
    assert library.args == [AGED]
    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["slew_derate_from_library"] == 1
    conditions = library.get_group("operating_conditions")
    assert conditions.args == ["tt_025C_1v80_nbti10y"]
    assert (conditions["process"], conditions["voltage"], conditions["temperature"]) == (1, 1.8, 25)
    assert library["default_operating_conditions"] == "tt_025C_1v80_nbti10y"
    maps = {entry[0].value: entry[1] for entry in library.get_attributes("voltage_map")}
    assert maps == {"VPWR": 1.8, "VGND": 0, "VPB": 1.8, "VNB": 0}

    assert ("/* Units and thresholds come from the header of sky130_fd_sc_hd__tt_025C_1v80.lib at 1.8 V,"
            " while these cells run at 3.3 V. */") in written["hv"].read_text()
    hv = read_back(written["hv"])
    assert hv.get_group("operating_conditions")["voltage"] == 3.3
    assert hv["nom_voltage"] == 3.3


def test_pg_pins_as_the_hd_cells_have_them(written):
    inverter = select_cell(read_back(written["fresh"]), "arbti_inv_01v8")
    kinds = {group.args[0].value: group["pg_type"] for group in inverter.get_groups("pg_pin")}
    assert kinds == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    for pin in ("A", "Y"):
        assert select_pin(inverter, pin)["related_power_pin"] == "VPWR"
        assert select_pin(inverter, pin)["related_ground_pin"] == "VGND"


def test_header_comment_names_generator_corner_ageing_and_ngspice(written):
    fresh = written["fresh"].read_text().splitlines()[0]
    aged = written["aged"].read_text().splitlines()[0]
    assert re.fullmatch(r"/\* arbti, corner tt_025C_1v80, fresh, ngspice-\d+ \*/", fresh)
    assert re.fullmatch(r"/\* arbti, corner tt_025C_1v80_nbti10y, ageing ten-year-105C with "
                        r"parameter set rd-predictive, ngspice-\d+ \*/", aged)


def test_area_says_it_is_an_estimate(written):
    line = next(line for line in written["fresh"].read_text().splitlines() if "area :" in line)
    assert line.strip() == ("area : 3.7536; /* estimate from the hd site (0.46 um x 2.72 um) "
                            "and the device count */")


def test_when_strings_are_the_exact_input_states(written):
    library = read_back(written["fresh"])
    states = {
        "arbti_inv_01v8": ["!A", "A"],
        "arbti_nand2_01v8": ["!A&!B", "!A&B", "A&!B", "A&B"],
    }
    for name, expected in states.items():
        groups = select_cell(library, name).get_groups("leakage_power")
        assert [group["when"].value for group in groups] == expected


def test_cells_come_out_sorted_by_name(header, cells, tmp_path):
    corner = config.corner("tt_025C_1v80")
    forward = liberty.write_library(cells, header, tmp_path / "forward.lib", FRESH, corner)
    backward = liberty.write_library(cells[::-1], header, tmp_path / "backward.lib", FRESH, corner)
    assert forward.read_text() == backward.read_text()
    assert [group.args[0] for group in read_back(forward).get_groups("cell")] == [
        "arbti_inv_01v8", "arbti_nand2_01v8"]


def test_numbers_have_seven_significant_digits(header, cells, tmp_path):
    cells[0]["arcs"][0]["cell_rise"][2][3] = 0.0974317265
    cells[0]["cell_leakage_power"] = 12.3456789
    text = liberty.write_library(cells, header, tmp_path / "digits.lib", FRESH,
                                 config.corner("tt_025C_1v80")).read_text()
    assert "0.09743173," in text
    assert "cell_leakage_power : 12.34568;" in text
    assert liberty.number(2.5e-05) == "2.5e-05"
    assert liberty.number(-0.0) == "0"


def test_nothing_comes_from_the_kit_library(written):
    text = written["fresh"].read_text()
    # Only the comment that names where the units come from may name the kit Liberty
    assert "sky130_fd_sc_hd" not in re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    assert "/* Units and thresholds come from the header of sky130_fd_sc_hd__tt_025C_1v80.lib. */" in text
    library = read_back(written["fresh"])
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == ["arbti_delay_7x7",
                                                                                   "arbti_delay_8x7"]
    assert [group.args[0] for group in library.get_groups("power_lut_template")] == ["arbti_energy_7x7",
                                                                                    "arbti_energy_8x7"]


def test_each_template_holds_indices_of_its_size(written, cells):
    library = read_back(written["fresh"])
    for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template"):
        rows, columns = (int(size) for size in str(group.args[0]).strip("\"").rsplit("_", 1)[1].split("x"))
        assert group.get_array("index_1").shape == (1, rows)
        assert group.get_array("index_2").shape == (1, columns)
    nand = select_cell(library, "arbti_nand2_01v8")
    assert select_timing_table(select_pin(nand, "Y"), "B", "cell_fall").args == ["arbti_delay_8x7"]


# OpenSTA and Yosys

@pytest.mark.parametrize("flavour", ["fresh", "aged", "hv"])
def test_opensta_reads_without_warning(written, flavour, tmp_path):
    output = run_sta(f"read_liberty {written[flavour]}\n"
                     "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n",
                     tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert re.findall(r"^cell (\S+)$", output, re.MULTILINE) == ["arbti_inv_01v8", "arbti_nand2_01v8"]


@pytest.mark.parametrize("flavour", ["fresh", "aged", "hv"])
def test_yosys_reads_without_warning(written, flavour, tmp_path):
    output = run(["yosys", "-p", f"read_liberty -lib {written[flavour]}"], tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert "Imported 2 cell types from liberty file." in output


@pytest.mark.parametrize("slew, load", [(0.7, 0.1), (3.0, 0.3), (0.005, 0.0002)])
def test_opensta_lookup_matches_interpolate(written, cells, tmp_path, slew, load):
    (tmp_path / "top.v").write_text(
        "module top (a, b, y);\n  input a, b;\n  output y;\n"
        "  arbti_nand2_01v8 u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    output = run_sta(
        f"read_liberty {written['fresh']}\n"
        "read_verilog top.v\nlink_design top\n"
        f"set_input_transition {slew} [get_ports b]\nset_load {load} [get_ports y]\n"
        "set edge [get_timing_edges -from u1/B -to u1/Y]\n"
        "puts \"fall [get_property $edge delay_max_fall]\"\n"
        "puts \"rise [get_property $edge delay_max_rise]\"\n",
        tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    arc = cells[1]["arcs"][1]
    for edge in ("fall", "rise"):
        reported = float(re.search(rf"^{edge} (\S+)$", output, re.MULTILINE).group(1))
        expected = interpolate(arc["index_1"], arc["index_2"], arc[f"cell_{edge}"], slew, load)
        # OpenSTA prints six decimals and works in single precision.
        assert reported == pytest.approx(expected, abs=1e-6)


# Writer errors

def write(cells, header, tmp_path, corner="tt_025C_1v80", **options):
    return liberty.write_library(cells, header, tmp_path / "bad.lib", FRESH,
                                 config.corner(corner, suffix=SUFFIX), **options)


def test_missing_leakage_state_fails(header, cells, tmp_path):
    del cells[1]["leakage"][2]
    with pytest.raises(liberty.LibertyError, match="each of the 4 input states"):
        write(cells, header, tmp_path)


def test_repeated_leakage_state_fails(header, cells, tmp_path):
    cells[1]["leakage"][2]["when"] = "B&!A"
    with pytest.raises(liberty.LibertyError, match="each of the 4 input states"):
        write(cells, header, tmp_path)


def test_partial_when_fails(header, cells, tmp_path):
    cells[1]["leakage"][0]["when"] = "!A"
    with pytest.raises(liberty.LibertyError, match="does not fix every input"):
        write(cells, header, tmp_path)


def test_function_of_an_unknown_pin_fails(header, cells, tmp_path):
    cells[0]["function"] = "!C"
    with pytest.raises(liberty.LibertyError, match="names C"):
        write(cells, header, tmp_path)


def test_table_of_the_wrong_shape_fails(header, cells, tmp_path):
    cells[1]["arcs"][1]["rise_power"] = cells[1]["arcs"][0]["rise_power"]
    with pytest.raises(liberty.LibertyError, match="rise_power values are 7 x 7"):
        write(cells, header, tmp_path)


def test_nan_in_a_table_fails(header, cells, tmp_path):
    cells[0]["arcs"][0]["fall_transition"][3][3] = float("nan")
    with pytest.raises(liberty.LibertyError, match="NaN"):
        write(cells, header, tmp_path)


def test_index_points_equal_at_seven_digits_fail(header, cells, tmp_path):
    arc = cells[0]["arcs"][0]
    arc["index_2"][1] = arc["index_2"][0] * (1 + 1e-9)
    with pytest.raises(liberty.LibertyError, match="coincide at 7 significant digits"):
        write(cells, header, tmp_path)


def test_repeated_cell_fails(header, cells, tmp_path):
    with pytest.raises(liberty.LibertyError, match="given twice"):
        write(cells + [copy.deepcopy(cells[0])], header, tmp_path)


def test_header_in_other_units_fails(header, cells, tmp_path):
    other = dict(header, time_unit="1ps")
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        write(cells, other, tmp_path)


def test_aged_corner_needs_its_profile(header, cells, tmp_path):
    with pytest.raises(liberty.LibertyError, match="is aged"):
        write(cells, header, tmp_path, corner="tt_025C_1v80_nbti10y")
    with pytest.raises(liberty.LibertyError, match="is fresh"):
        write(cells, header, tmp_path, profile="ten-year-105C", parameter_set="rd-predictive")


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_1v80_nbti10y"])
def test_corner_that_does_not_say_whether_it_is_aged_fails(header, cells, tmp_path, name):
    corner = config.corner(name, suffix=SUFFIX)
    del corner["aged"]
    with pytest.raises(liberty.LibertyError, match=f"corner {name} does not say whether it is aged"):
        liberty.write_library(cells, header, tmp_path / "bad.lib", FRESH, corner)
    corner["aged"] = "yes"
    with pytest.raises(liberty.LibertyError, match=f"corner {name}: 'aged' must be true or false"):
        liberty.write_library(cells, header, tmp_path / "bad.lib", FRESH, corner)


# A cell read back from its table file: every part of the wrong kind is named

@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell.update(arcs={}), "cell arbti_inv_01v8: arcs is dict, not a list"),
    (lambda cell: cell["arcs"].append("A"), r"cell arbti_inv_01v8: arcs\[1\] is str, not an object"),
    (lambda cell: cell.update(pins=[]), "cell arbti_inv_01v8: pins is list, not an object"),
    (lambda cell: cell["pins"].update(A=0.002), "cell arbti_inv_01v8 pin A: the entry is float, not an object"),
    (lambda cell: cell.update(leakage={}), "cell arbti_inv_01v8: leakage is dict, not a list"),
    (lambda cell: cell["arcs"][0].pop("index_2"), "cell arbti_inv_01v8 arc A: missing index_2"),
    (lambda cell: cell["arcs"][0]["cell_fall"][3].pop(), "cell arbti_inv_01v8 arc A: cell_fall values row 3 has"),
    (lambda cell: cell.update(output=None), "cell arbti_inv_01v8 pin: 'None' is not a plain Liberty name"),
])
def test_a_garbled_cell_fails_naming_the_place(cells, edit, message):
    cell = copy.deepcopy(cells[0])
    assert cell["cell"] == "arbti_inv_01v8"
    edit(cell)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.check_cell(cell)


def test_the_cells_of_a_library_read_back_and_a_cut_or_missing_one_fails(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text('library (two) {\n  cell ("a_1") { area : 1; }\n  cell (b_2) { area : 2; }\n}\n')
    assert liberty.cell_names(path) == ["a_1", "b_2"]
    path.write_text(path.read_text()[:40])
    with pytest.raises(liberty.LibertyError, match="cannot parse the library"):
        liberty.cell_names(path)
    with pytest.raises(liberty.LibertyError, match="Liberty not found"):
        liberty.cell_names(tmp_path / "none.lib")
