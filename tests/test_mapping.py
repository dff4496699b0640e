import copy
import json
import re
import shutil
import tempfile
import uuid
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
    # Our own check reads the cell groups, so a cut group fails before Yosys runs
    planted = tmp_path / "cut.lib"
    text = library.read_text()
    planted.write_text(text[: len(text) // 2])
    with pytest.raises(mapping.MappingError, match="cut.lib: the group of cell arbti_nand2_01v8 does not close"):
        mapping.map_library(planted, tmp_path / "run")


def test_a_garbled_table_fails_in_yosys(library, tmp_path):
    # Our own check does not read the tables, so Yosys meets this one
    planted = tmp_path / "garbled.lib"
    text = library.read_text()
    assert "values (" in text
    planted.write_text(text.replace("values (", "values", 1))
    with pytest.raises(mapping.MappingError, match=r"(?s)garbled.lib: yosys failed \(exit 1\).*Syntax error"):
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


# A library without cells, and where ABC keeps its files

MAPPING_CASES = CASES / "mapping"


def test_a_library_without_cells_fails_before_yosys_runs(tmp_path, monkeypatch):
    def refuse(*arguments, **named):
        raise AssertionError("yosys was started")

    monkeypatch.setattr(mapping.subprocess, "run", refuse)
    with pytest.raises(mapping.MappingError, match=r"no_cell\.lib: the library holds no cell$"):
        mapping.map_library(MAPPING_CASES / "no_cell.lib", tmp_path / "run")


def test_cell_groups_in_comments_and_strings_do_not_count(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **named: pytest.fail("yosys was started"))
    text = (MAPPING_CASES / "no_cell.lib").read_text()
    planted = tmp_path / "hidden.lib"
    planted.write_text(text.replace('  delay_model : "table_lookup";',
                                    '  /* cell (arbti_inv_01v8) { } */\n  comment : "cell (arbti_inv_01v8)";\n'
                                    '  delay_model : "table_lookup";'))
    assert mapping.cell_count(planted.read_text()) == 0
    with pytest.raises(mapping.MappingError, match="hidden.lib: the library holds no cell"):
        mapping.map_library(planted, tmp_path / "run")


def test_cell_groups_are_counted(library):
    text = library.read_text()
    assert mapping.cell_count(text) == 3
    assert mapping.cell_count(text.replace("cell (", "cell(", 1)) == 3
    assert "cell_rise (" in text


def test_abc_keeps_its_files_in_a_short_folder_of_the_run_that_is_removed(library, tmp_path, monkeypatch):
    # A comment makes the library's content new, so its SCL cache file can come only from this run
    token = uuid.uuid4().hex
    own = tmp_path / "own.lib"
    own.write_text(library.read_text() + f"/* {token} */\n")
    record = tmp_path / "record.txt"
    monkeypatch.setenv("ARBTI_YOSYS", str(MAPPING_CASES / "recording_yosys.sh"))
    monkeypatch.setenv("ARBTI_RECORD", str(record))
    counts = mapping.map_library(own, tmp_path / "run")
    assert sum(counts.values()) > 20

    lines = record.read_text().splitlines()
    folder = Path(lines[0].removeprefix("TMPDIR="))
    assert folder.is_absolute() and folder.name.startswith("arbti-map-"), lines[0]
    assert len(str(folder)) <= mapping.TMPDIR_LIMIT
    assert not folder.exists()
    caches = [Path(line) for line in lines[1:] if re.search(r"/yosys-liberty-scl-cache-\d+/yosys_merged_\w+\.scl$", line)]
    assert len(caches) == 1 and caches[0].is_relative_to(folder), lines

    # The machine-wide cache folder holds no file of this run
    machine_wide = Path("/tmp") / caches[0].parent.name
    assert not (machine_wide / caches[0].name).exists()


@pytest.mark.parametrize("extra, maps", [(0, True), (1, False)], ids=["at-the-limit", "one-past"])
def test_the_abc_folder_stays_within_its_length_limit(library, tmp_path, monkeypatch, extra, maps):
    # ABC hung with TERM unset once TMPDIR reached 36 characters; the base is sized so that the
    # folder made in it is exactly at the limit, or one character past it
    monkeypatch.delenv("TERM", raising=False)
    # Both folders end in eight random characters: /tmp/<prefix>XXXXXXXX/arbti-map-XXXXXXXX
    prefix = "a" * (mapping.TMPDIR_LIMIT - len("/tmp/") - 8 - len("/arbti-map-") - 8 + extra)
    base = Path(tempfile.mkdtemp(prefix=prefix, dir="/tmp"))
    try:
        monkeypatch.setattr(mapping, "SCRATCH", base)
        if maps:
            assert sum(mapping.map_library(library, tmp_path / "run").values()) > 20
        else:
            with pytest.raises(mapping.MappingError, match=f"{mapping.TMPDIR_LIMIT + 1} characters"):
                mapping.map_library(library, tmp_path / "run")
        assert list(base.iterdir()) == []
    finally:
        shutil.rmtree(base)


# Libraries that ABC cannot map the design with, refused before Yosys runs

def made_up_library(folder, name, *cells):
    """A library of made-up cells, each given as (name, function) and built on the inverter's or
    the NAND2's tables by its count of inputs."""
    header = liberty.kit_header(liberty.kit_path("sky130_fd_sc_hd__tt_025C_1v80.lib"))
    tables = json.loads((CASES / "liberty" / "made_up_cells.json").read_text())
    bases = {1: next(cell for cell in tables if cell["cell"] == "arbti_inv_01v8"),
             2: next(cell for cell in tables if cell["cell"] == "arbti_nand2_01v8")}
    found = [dict(copy.deepcopy(bases[2 if "B" in function else 1]), cell=cell, function=function)
             for cell, function in cells]
    return liberty.write_library(found, header, folder / f"{name}.lib", "made_up", config.corner("tt_025C_1v80"))


INVERTER, NAND, NOR = ("arbti_inv_01v8", "!A"), ("arbti_nand2_01v8", "!(A&B)"), ("arbti_nor2_01v8", "!(A|B)")
AND, OR, BUFFER = ("made_up_and2", "(A&B)"), ("made_up_or2", "(A|B)"), ("made_up_buf", "A")
FEWER = "lacks 3 cell functions (the least ABC takes, against {} here)"
NO_INVERTER = "lacks an inverter (without one ABC maps the design into other logic)"


@pytest.mark.parametrize("cells, said", [
    ([INVERTER], FEWER.format(1) + " and cells that make every logic function together"),
    ([INVERTER, NAND], FEWER.format(2) + ". It gives"),
    ([NAND, INVERTER], FEWER.format(2) + ". It gives"),
    ([INVERTER, NAND, ("made_up_inv", "!A")], FEWER.format(2) + ". It gives"),
    ([NAND, NOR, AND], NO_INVERTER + ". It gives"),
    ([AND, OR, BUFFER], NO_INVERTER + " and cells that make every logic function together"),
], ids=["inverter", "inverter-nand2", "nand2-inverter", "two-inverters-nand2", "no-inverter", "monotone"])
def test_a_library_abc_cannot_map_with_fails_before_yosys_runs(tmp_path, monkeypatch, cells, said):
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **named: pytest.fail("yosys was started"))
    path = made_up_library(tmp_path, "short", *cells)
    given = ", ".join(f"{cell} ({function})" for cell, function in sorted(cells))
    with pytest.raises(mapping.MappingError) as raised:
        mapping.map_library(path, tmp_path / "run")
    assert str(raised.value).startswith(f"{path}: ABC cannot map the design with this library, which {said}")
    assert str(raised.value).endswith(f"It gives {given}")
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("cells", [[INVERTER, NAND, NOR], [INVERTER, AND, OR]], ids=["own", "and-or"])
def test_a_library_of_three_functions_with_an_inverter_maps(tmp_path, cells):
    path = made_up_library(tmp_path, "three", *cells)
    assert mapping.check_library(path) == dict(sorted(cells))
    counts = mapping.map_library(path, tmp_path / "run")
    assert set(counts) <= {cell for cell, _ in cells} and sum(counts.values()) > 20


@pytest.mark.parametrize("functions, whole", [
    (["!(A&B)"], True),
    (["!A", "(A&B)"], True),
    (["(A&B)", "(A|B)", "A"], False),
    (["!A", "(A&!B)|(!A&B)"], False),
    (["!A", "(A&B)|(A&C)|(B&C)"], False),
    (["!(A|B)", "A"], True),
])
def test_every_logic_function_needs_a_set_outside_each_closed_class(functions, whole):
    tables = [mapping.truth_table(function, tuple(name for name in "ABC" if name in function))
              for function in functions]
    assert mapping.complete(tables) is whole
    assert mapping.complete(tables[::-1]) is whole


def test_a_function_our_check_cannot_read_fails_naming_the_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **named: pytest.fail("yosys was started"))
    path = made_up_library(tmp_path, "unread", INVERTER, NAND, NOR)
    path.write_text(path.read_text().replace('function : "!(A|B)";', 'function : "!(A+B)";'))
    with pytest.raises(mapping.MappingError, match=re.escape(f"{path}: cell arbti_nor2_01v8: function '!(A+B)':"
                                                             " '+' is not supported")):
        mapping.map_library(path, tmp_path / "run")


def test_abc_on_a_missing_inverter_fails_the_mapping_when_our_check_is_passed_over(tmp_path, monkeypatch):
    # ABC remarks on it in a line that starts "Warnings", and maps the design into other logic
    monkeypatch.setattr(mapping, "check_library", lambda liberty: {})
    path = made_up_library(tmp_path, "no_inverter", NAND, NOR, AND)
    with pytest.raises(mapping.MappingError, match="cannot detect the invertor gate"):
        mapping.map_library(path, tmp_path / "run")
