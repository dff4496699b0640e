"""Reports that commands share: kept until every input is checked, kept for the parts a run does not make,
kept whole when runs go side by side, and output folders checked before anything goes."""

import argparse
import json

import pytest

from arbti import cells, characterise, cli, derate, files, fit, flow, mapping, paths, spice
from test_cli import FLAVOUR_01V8, FRESH, AGED, build, fake, files_of, report  # noqa: F401

CHAIN_CELLS = ["arbti_inv_01v8", "arbti_nand2_01v8_lvt", "arbti_nor2_01v8_hvt", "arbti_inv_01v8_hvt",
               "arbti_nand2_01v8", "arbti_nor2_01v8_lvt"]
ONE_POINT_EIGHT = [cells.cell_name(kind, flavour) for flavour in ("01v8", "01v8_lvt", "01v8_hvt")
                   for kind in cells.KINDS]
PLANTED = '{"corner": "tt_025C_1v80", "profile": "ten-year-105C", "planted": true}\n'
_EDGE = {"model": {"k": 1.0, "cp": 0.001, "vth0": 0.5, "alpha": 1.3, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8}, "published": True}
FIT_SUMMARY = json.dumps({"corner": "tt_025C_1v80", "failures": {}, "flavours": {
    flavour: {"corner": "tt_025C_1v80", "run": "r1", "edges": {"rise": _EDGE, "fall": _EDGE}}
    for flavour in ("01v8", "01v8_lvt", "01v8_hvt")}}) + "\n"


@pytest.fixture
def derated(fake, monkeypatch):
    """The nine 1.8 V cells characterised and derated without ngspice; no simulation after that."""
    monkeypatch.setattr(paths, "RUNS", fake / "paths")
    monkeypatch.setattr(mapping, "RUNS", fake / "map")
    assert cli.main(["characterise", "--cells", ",".join(ONE_POINT_EIGHT)]) == 0
    assert cli.main(["derate", "--flavours", "01v8,01v8_lvt,01v8_hvt"]) == 0

    def no_simulation(*arguments, **named):
        raise AssertionError("simulated before every input was checked")

    monkeypatch.setattr(spice, "simulate", no_simulation)
    monkeypatch.setattr(spice.Runner, "simulate", no_simulation)
    return fake


def planted(name):
    path = flow.REPORTS / name
    path.write_text(PLANTED)
    return path


# A report removed before an input is refused

def test_a_missing_aged_liberty_stops_the_chain_before_its_report_goes(derated, capsys):
    path = planted(f"paths-{FRESH}.json")
    flow.library_path("01v8_lvt", AGED).unlink()
    assert cli.main(["paths", "--parts", "chain"]) == 2
    assert f"arbti_01v8_lvt__{AGED}.lib is missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED


def test_a_missing_aged_liberty_stops_the_fanout_before_its_report_goes(derated, capsys):
    path = planted(f"paths-{FRESH}.json")
    flow.library_path("01v8", AGED).unlink()
    assert cli.main(["paths", "--parts", "fanout", "--flavours", "01v8"]) == 2
    assert f"arbti_01v8__{AGED}.lib is missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED


def test_a_kit_library_never_written_stops_the_fanout_before_its_report_goes(derated, capsys):
    path = planted(f"paths-{FRESH}.json")
    assert cli.main(["paths", "--parts", "fanout", "--flavours", "01v8,sky130_fd_sc_hd"]) == 2
    assert f"arbti_sky130_fd_sc_hd__{FRESH}.lib is missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".A(n1)", ".A(n9)", 1), "net n1 enters 0 cells"),
    (lambda text: text.replace("arbti_nor2_01v8_hvt", "arbti_nor2_nokit", 1), "nokit"),
    (lambda text: text[:len(text) // 2], "chain.v"),
])
def test_a_bad_chain_stops_before_the_report_goes(derated, monkeypatch, tmp_path, capsys, change, message):
    verilog = tmp_path / "chain.v"
    verilog.write_text(change(paths.CHAIN.read_text()))
    monkeypatch.setattr(paths, "CHAIN", verilog)
    path = planted(f"paths-{FRESH}.json")
    assert cli.main(["paths", "--parts", "chain"]) == 2
    assert message in capsys.readouterr().err
    assert path.read_text() == PLANTED


def test_a_missing_sdc_stops_the_inverters_before_the_report_goes(derated, capsys):
    path = planted(f"paths-{FRESH}.json")
    sdc = derate.sdc_path(FRESH, "01v8_hvt", AGED)
    sdc.unlink()
    assert cli.main(["paths", "--parts", "inverters", "--flavours", "01v8,01v8_hvt"]) == 2
    assert f"{sdc} is missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED


def test_a_missing_aged_netlist_stops_the_audit_before_it_writes_anything(derated, capsys):
    fit.summary_path(flow.REPORTS, FRESH).write_text(FIT_SUMMARY)
    path = planted(f"audit-{FRESH}.json")
    cells.netlist_path(AGED, "arbti_nand2_01v8").unlink()
    before = files_of(cells.NETLISTS)
    assert cli.main(["audit", "--cells", "arbti_inv_01v8,arbti_nand2_01v8"]) == 2
    assert f"netlists/{AGED}/arbti_nand2_01v8.sp is missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED
    assert files_of(cells.NETLISTS) == before


# A part run keeps the other parts' entries

def test_a_run_of_the_inverters_keeps_the_chain_entry(derated, monkeypatch):
    path = flow.REPORTS / f"paths-{FRESH}.json"
    chain = {"top": "chain", "comparisons": []}
    path.write_text(json.dumps({"corner": FRESH, "profile": "ten-year-105C", "bound_percent": 10.0, "chain": chain}))
    found = [paths.Comparison("arbti_inv_01v8", edge, 0.02, 0.004, 0.0101, 0.01) for edge in ("rise", "fall")]
    monkeypatch.setattr(paths, "check_inverters", lambda requests, workers=None: found)
    assert cli.main(["paths", "--parts", "inverters", "--flavours", "01v8"]) == 0
    content = json.loads(path.read_text())
    assert list(content) == ["corner", "profile", "bound_percent", "inverters", "chain"]
    assert content["chain"] == chain
    assert [row["output_edge"] for row in content["inverters"]] == ["rise", "fall"]


def test_a_part_made_under_another_profile_is_not_kept(derated, monkeypatch, capsys):
    path = flow.REPORTS / f"paths-{FRESH}.json"
    path.write_text(json.dumps({"corner": FRESH, "profile": "ten-year-105C-p20", "chain": {"top": "chain"}}))
    monkeypatch.setattr(paths, "check_inverters", lambda requests, workers=None: [])
    assert cli.main(["paths", "--parts", "inverters", "--flavours", "01v8"]) == 0
    assert "made under profile ten-year-105C-p20, so its other entries go" in capsys.readouterr().out
    assert "chain" not in json.loads(path.read_text())


def test_a_garbled_paths_report_stops_the_run(derated, capsys):
    path = flow.REPORTS / f"paths-{FRESH}.json"
    path.write_text('{"corner": ')
    assert cli.main(["paths", "--parts", "inverters", "--flavours", "01v8"]) == 2
    assert f"{path}: line 1" in capsys.readouterr().err
    assert path.read_text() == '{"corner": '


def test_a_derate_of_one_flavour_keeps_the_other_libraries(derated):
    path = flow.REPORTS / f"derate-{FRESH}.json"
    assert cli.main(["derate", "--flavours", "01v8_hvt"]) == 0
    libraries = json.loads(path.read_text())["libraries"]
    assert sorted(libraries) == sorted(f"arbti_{flavour}__{FRESH}" for flavour in ("01v8", "01v8_lvt", "01v8_hvt"))


def test_a_failed_derate_of_one_flavour_leaves_every_sdc_and_the_report(derated, capsys):
    # A table found missing is an input that fails before any output is touched
    path = flow.REPORTS / f"derate-{FRESH}.json"
    before = {each: each.read_bytes() for each in [path, *(derate.sdc_path(FRESH, flavour, AGED)
                                                         for flavour in ("01v8", "01v8_lvt", "01v8_hvt"))]}
    (characterise.TABLES / AGED / "arbti_inv_01v8_lvt.json").unlink()
    assert cli.main(["derate", "--flavours", "01v8_lvt"]) == 2
    assert "arbti_inv_01v8_lvt.json" in capsys.readouterr().err
    assert {each: each.read_bytes() for each in before} == before


def test_an_unknown_corner_fails_the_derate_as_unknown(derated, capsys):
    assert cli.main(["derate", "--corner", "nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_a_map_of_one_flavour_maps_only_its_libraries_and_keeps_the_others(derated, monkeypatch):
    mapped = []

    def map_all(libraries):
        mapped.extend(path.name for path in libraries)
        return {path.stem: {"arbti_inv_01v8": 3} for path in libraries}, {}

    monkeypatch.setattr(mapping, "map_all", map_all)
    assert cli.main(["map", "--flavours", "01v8_lvt"]) == 0
    assert cli.main(["map", "--flavours", "01v8"]) == 0
    assert mapped == [f"arbti_01v8_lvt__{FRESH}.lib", f"arbti_01v8_lvt__{AGED}.lib",
                      f"arbti_01v8__{FRESH}.lib", f"arbti_01v8__{AGED}.lib"]
    counts = json.loads((flow.REPORTS / f"map-{FRESH}.json").read_text())["counts"]
    assert sorted(counts) == sorted(path.removesuffix(".lib") for path in mapped)


def test_a_map_of_a_library_never_written_fails_before_its_report_goes(derated, capsys):
    path = planted(f"map-{FRESH}.json")
    assert cli.main(["map", "--flavours", "01v8,sky130_fd_sc_hd"]) == 2
    assert f"arbti_sky130_fd_sc_hd__{FRESH}.lib missing" in capsys.readouterr().err
    assert path.read_text() == PLANTED


# Runs side by side

def arguments(names):
    return argparse.Namespace(cells=",".join(names), corner=FRESH, profile="ten-year-105C", set="rd-predictive",
                              jobs=None, check="predicted")


def test_a_run_that_ends_while_another_goes_on_loses_no_record(fake, monkeypatch):
    # The first run's sweeps are where the second starts and finishes, so the first ends last
    first_sweeps = characterise.characterise

    def second_run_meanwhile(jobs, *rest, **named):
        if jobs[0].cell == "arbti_inv_01v8_hvt":
            monkeypatch.setattr(characterise, "characterise", first_sweeps)
            assert cli.run_characterise(arguments(["arbti_nand2_01v8"])) == 0
        return first_sweeps(jobs, *rest, **named)

    monkeypatch.setattr(characterise, "characterise", second_run_meanwhile)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8_hvt"]) == 0
    figures = report()
    for cell in ("arbti_inv_01v8_hvt", "arbti_nand2_01v8"):
        for corner in (FRESH, AGED):
            made = json.loads((characterise.TABLES / corner / f"{cell}.json").read_text())["made"]["run"]
            assert figures["tables"][f"{cell}/{corner}"] == made
            assert f"{cell}/{corner}" not in figures["misses"]
        assert cell in figures["cells"]
    assert len(set(figures["runs"])) == 2
    assert cli.main(["derate", "--flavours", "01v8_hvt"]) == 0


def test_the_report_lock_is_held_by_one_holder_at_a_time(tmp_path):
    import fcntl
    path = tmp_path / "characterise.json"
    with files.locked(path):
        with open(tmp_path / ".characterise.json.lock", "a") as other:
            with pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    with open(tmp_path / ".characterise.json.lock", "a") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


# Output folders that cannot be written

COMMANDS = [
    ["characterise", "--cells", "arbti_inv_01v8"],
    ["netlists", "--cells", "arbti_inv_01v8"],
    ["derate", "--flavours", "01v8"],
    ["sdc", "--flavours", "01v8"],
    ["paths", "--flavours", "01v8", "--parts", "inverters"],
    ["map", "--flavours", "01v8"],
    ["audit", "--cells", "arbti_inv_01v8"],
    ["fit", "--flavours", "01v8"],
    ["shift", "--flavours", "01v8"],
]


@pytest.mark.parametrize("argv", COMMANDS, ids=[argv[0] for argv in COMMANDS])
def test_a_folder_that_refuses_files_fails_each_command_in_one_line(derated, monkeypatch, capsys, argv):
    fit.summary_path(flow.REPORTS, FRESH).write_text(FIT_SUMMARY)
    before = files_of(derated)

    # The tests run as root, for whom a folder's mode refuses nothing, so the refusal is made here
    def refuse(prefix, dir):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(files.tempfile, "mkstemp", refuse)
    for name in ("aged_shifts", "write_netlists"):
        monkeypatch.setattr(flow, name, lambda *rest, **named: pytest.fail("went on past a folder it cannot write"))
    monkeypatch.setattr(cli.nbti, "device_shift", lambda *rest: pytest.fail("simulated a shift"))
    monkeypatch.setattr(mapping, "map_all", lambda *rest: pytest.fail("mapped"))
    monkeypatch.setattr(cli.sta, "read_sdc", lambda *rest: pytest.fail("ran OpenSTA"))
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "cannot write there (Permission denied)" in error
    assert files_of(derated) == before


def test_one_sdc_folder_that_cannot_be_written_keeps_the_other_sdcs(derated, capsys):
    blocked = derate.sdc_path("tt_025C_3v30", "g5v0d10v5", "tt_025C_3v30_nbti10y").parent
    blocked.parent.mkdir(parents=True, exist_ok=True)
    blocked.write_text("a file where the folder of the 3.3 V SDC stands\n")
    before = files_of(derated)
    assert cli.main(["derate"]) == 2
    assert f"{blocked}: cannot write there" in capsys.readouterr().err
    assert files_of(derated) == before
    assert (flow.REPORTS / f"derate-{FRESH}.json").exists() and derate.sdc_path(FRESH, "01v8", AGED).exists()


def test_a_write_that_fails_after_the_checks_ends_in_one_line(derated, monkeypatch, capsys):
    def full(path, text):
        raise OSError(28, "No space left on device", str(path))

    monkeypatch.setattr(files, "replace_text", full)
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "No space left on device" in error
