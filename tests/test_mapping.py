import copy
import json
import re
from pathlib import Path

import pytest

from arbti import config, liberty, mapping

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The made-up inverter and NAND2, and a NOR2 made from the NAND2, written as a fresh library.

    ABC refuses a library of fewer than three cell classes, so the NOR2 is added with the NAND2's
    tables, which the mapping does not read.
    """
    folder = tmp_path_factory.mktemp("map")
    header = liberty.kit_header(liberty.kit_path("sky130_fd_sc_hd__tt_025C_1v80.lib"))
    tables = json.loads((CASES / "liberty" / "made_up_cells.json").read_text())
    nand = next(cell for cell in tables if cell["cell"] == "arbti_nand2_01v8")
    tables.append(dict(copy.deepcopy(nand), cell="arbti_nor2_01v8", function="!(A|B)"))
    return liberty.write_library(tables, header, folder / "made_up.lib", "arbti_01v8__tt_025C_1v80",
                                 config.corner("tt_025C_1v80"))


def test_the_design_maps_onto_the_library_cells(library, tmp_path):
    counts = mapping.map_library(library, tmp_path / "run")
    assert set(counts) <= {"arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8"}
    assert sum(counts.values()) > 20
    assert json.loads((tmp_path / "run" / "stat.json").read_text())


def test_a_library_without_functions_fails(library, tmp_path):
    planted = tmp_path / "no_function.lib"
    text = library.read_text()
    assert "function" in text
    planted.write_text(re.sub(r"^\s*function : .*$\n", "", text, flags=re.MULTILINE))
    with pytest.raises(mapping.MappingError, match="no_function.lib"):
        mapping.map_library(planted, tmp_path / "run")


def test_a_library_that_does_not_parse_fails(library, tmp_path):
    planted = tmp_path / "cut.lib"
    text = library.read_text()
    planted.write_text(text[: len(text) // 2])
    with pytest.raises(mapping.MappingError, match="cut.lib: yosys failed"):
        mapping.map_library(planted, tmp_path / "run")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="missing"):
        mapping.map_library(tmp_path / "absent.lib", tmp_path / "run")


def test_a_design_with_a_flip_flop_leaves_a_generic_cell(library, tmp_path):
    design = tmp_path / "small_design.v"
    design.write_text("module small_design (input clock, input d, output reg q);\n"
                      "    always @(posedge clock) q <= ~d;\nendmodule\n")
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.map_library(library, tmp_path / "run", design)


def test_a_yosys_warning_fails(library, tmp_path):
    design = tmp_path / "small_design.v"
    design.write_text("module small_design (input a, output y);\n"
                      "    assign y = ~(a & undeclared);\nendmodule\n")
    with pytest.raises(mapping.MappingError, match="implicitly declared"):
        mapping.map_library(library, tmp_path / "run", design)


def test_missing_yosys_fails(library, tmp_path, monkeypatch):
    monkeypatch.setenv("ARBTI_YOSYS", str(tmp_path / "no-yosys"))
    with pytest.raises(mapping.MappingError, match="not on PATH"):
        mapping.map_library(library, tmp_path / "run")


def test_map_all_keeps_each_library_apart(library, tmp_path):
    counts, failures = mapping.map_all([library, tmp_path / "absent.lib"], tmp_path / "runs")
    assert list(counts) == ["made_up"] and list(failures) == ["absent"]


def test_abc_remarks_other_than_the_known_one_fail(library, tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "ABC_REMARKS", ())
    with pytest.raises(mapping.MappingError, match="network is combinational"):
        mapping.map_library(library, tmp_path / "run")
