"""The command line: inputs checked first, runs of some cells or flavours that keep the others, no stale output."""

import json
import re
import shutil
from pathlib import Path

import pytest

from arbti import cells, characterise, cli, config, derate, files, fit, flow, paths, spice


# Cells left out of a library

def test_unlisted_miss_is_reported():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    assert flow.unlisted_misses(misses, {}) == ["arbti:liberty:arbti_nor2_01v8/tt_025C_1v80_nbti10y/present"]


def test_listed_miss_passes_by_name_and_a_pattern_covers_nothing():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    by_name = {"arbti:liberty:arbti_nor2_01v8/tt_025C_1v80_nbti10y/present": "misses by 3 ps"}
    by_pattern = {"arbti:liberty:arbti_nor2_01v8/*/present": "misses by 3 ps"}
    assert flow.unlisted_misses(misses, by_name) == []
    assert len(flow.unlisted_misses(misses, by_pattern)) == 1


def test_row_for_another_corner_does_not_cover():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    rows = {"arbti:liberty:arbti_nor2_01v8/tt_025C_1v80/present": "misses"}
    assert len(flow.unlisted_misses(misses, rows)) == 1


# Corners

def test_a_made_up_aged_corner_fails(capsys):
    assert cli.main(["shift", "--corner", "tt_025C_1v80_nbtinokit", "--flavours", "01v8"]) == 2
    assert "unknown corner 'tt_025C_1v80_nbtinokit'" in capsys.readouterr().err


# Outputs of an earlier run

@pytest.fixture
def build(tmp_path, monkeypatch):
    """Output folders of a test's own, and shifts that need no ngspice run."""
    monkeypatch.setattr(flow, "LIBRARIES", tmp_path / "lib")
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(characterise, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    shift = {"value": 0.165, "comment": "dvth 0.165 V (made up for the test)", "pin": "A"}
    monkeypatch.setattr(flow, "aged_shifts", lambda cell, *rest: {
        device: dict(shift, pin=pin) for device, pin in cells.KINDS[cells.split_name(cell)[0]].pmos.items()})
    return tmp_path


def stale_outputs(names, base="tt_025C_1v80"):
    found = flow.outputs(names, {cell: {"name": base} for cell in names}, "nbti10y")
    for path in found:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left by an earlier run\n")
    return found


def test_the_outputs_of_a_run_are_every_file_it_writes_but_its_report(build):
    # The report is rewritten instead, naming the run's cells as left out until it is through
    names = ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_inv_g5v0d10v5"]
    corner_of = {cell: config.corner_for("tt_025C_1v80", config.flavour(cells.split_name(cell)[1])["supply"])
                 for cell in names}
    found = flow.outputs(names, corner_of, "nbti10y")
    names = sorted(path.relative_to(build).as_posix() for path in found)
    assert names == [
        "lib/tt_025C_1v80/arbti_01v8__tt_025C_1v80.lib",
        "lib/tt_025C_1v80_nbti10y/arbti_01v8__tt_025C_1v80_nbti10y.lib",
        "lib/tt_025C_3v30/arbti_g5v0d10v5__tt_025C_3v30.lib",
        "lib/tt_025C_3v30_nbti10y/arbti_g5v0d10v5__tt_025C_3v30_nbti10y.lib",
        "netlists/tt_025C_1v80/arbti_inv_01v8.sp",
        "netlists/tt_025C_1v80/arbti_nand2_01v8.sp",
        "netlists/tt_025C_1v80_nbti10y/arbti_inv_01v8.sp",
        "netlists/tt_025C_1v80_nbti10y/arbti_nand2_01v8.sp",
        "netlists/tt_025C_3v30/arbti_inv_g5v0d10v5.sp",
        "netlists/tt_025C_3v30_nbti10y/arbti_inv_g5v0d10v5.sp",
        "tables/tt_025C_1v80/arbti_inv_01v8.json",
        "tables/tt_025C_1v80/arbti_nand2_01v8.json",
        "tables/tt_025C_1v80_nbti10y/arbti_inv_01v8.json",
        "tables/tt_025C_1v80_nbti10y/arbti_nand2_01v8.json",
        "tables/tt_025C_3v30/arbti_inv_g5v0d10v5.json",
        "tables/tt_025C_3v30_nbti10y/arbti_inv_g5v0d10v5.json",
    ]


def test_a_failed_run_leaves_no_earlier_liberty_or_table(build, monkeypatch, capsys):
    names = ["arbti_inv_01v8", "arbti_nand2_01v8"]
    stale = stale_outputs(names)

    def crash(*arguments, **named):
        raise spice.SpiceError("ngspice ended with -9")

    monkeypatch.setattr(characterise, "characterise", crash)
    assert cli.main(["characterise", "--cells", ",".join(names)]) == 2
    assert "ngspice ended with -9" in capsys.readouterr().err

    # The netlists of this run are written again before the sweeps; nothing else of it is left
    left = [path for path in stale if path.exists()]
    assert all(path.suffix == ".sp" for path in left)
    assert all("left by an earlier run" not in path.read_text() for path in left)


def test_a_cell_left_out_does_not_keep_its_earlier_tables(build, monkeypatch, capsys):
    names = ["arbti_inv_01v8"]
    stale_outputs(names)

    def every_run_fails(jobs, *arguments, **named):
        for job in jobs:
            job.failure = "point p0: no value for d_r"
        return {"loads": 0, "transients": 0, "analysis_s": 0.0, "sweep_wall_s": 0.0, "cached": 0,
                "points": 0, "failed": 0, "rejected": [], "wall_s": 0.0, "workers": 1}

    monkeypatch.setattr(characterise, "characterise", every_run_fails)
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 1
    assert "left out arbti_inv_01v8/tt_025C_1v80 (NOT LISTED)" in capsys.readouterr().out
    assert not (characterise.TABLES / "tt_025C_1v80" / "arbti_inv_01v8.json").exists()
    assert not flow.library_path("01v8", "tt_025C_1v80").exists()
    assert not flow.library_path("01v8", "tt_025C_1v80_nbti10y").exists()
    assert (flow.REPORTS / "characterise-tt_025C_1v80.json").exists()


def test_an_unknown_corner_removes_nothing(build):
    stale = stale_outputs(["arbti_inv_01v8"], "tt_025C_1v80_nbti10y")
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8", "--corner", "tt_025C_1v80_nbti10y"]) == 2
    assert all(path.exists() for path in stale)


# Writing through a temporary name

def test_a_write_that_fails_leaves_the_old_file_and_no_part(tmp_path, monkeypatch):
    target = tmp_path / "out" / "library.lib"
    files.replace_text(target, "old\n")

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        files.replace_text(target, "new\n")
    assert target.read_text() == "old\n"
    assert sorted(path.name for path in target.parent.iterdir()) == ["library.lib"]


# The fit's rows on the pending list

def test_a_fit_miss_must_stand_on_the_list():
    misses = {"fit:model:01v8_lvt/tt_025C_1v80/rise": "worst held-out error +0.0123"}
    assert flow.fit_rows(misses, {"01v8_lvt": FRESH}, {}) == (["fit:model:01v8_lvt/tt_025C_1v80/rise"], [])
    listed = {"fit:model:01v8_lvt/tt_025C_1v80/rise": "worst held-out error +0.0123"}
    assert flow.fit_rows(misses, {"01v8_lvt": FRESH}, listed) == ([], [])


def test_a_fit_row_that_now_passes_is_stale():
    rows = {"fit:model:01v8/tt_025C_1v80/fall": "worst held-out error +0.0110",
            "fit:model:g5v0d10v5/tt_025C_3v30/rise": "not run here"}
    assert flow.fit_rows({}, {"01v8": FRESH}, rows) == ([], ["fit:model:01v8/tt_025C_1v80/fall"])
    assert flow.fit_rows({}, {"01v8": FRESH, "g5v0d10v5": "tt_025C_3v30"}, rows) == (
        [], ["fit:model:01v8/tt_025C_1v80/fall", "fit:model:g5v0d10v5/tt_025C_3v30/rise"])


# A fake characterisation: tables made up from the grid, no ngspice run

GRID_SLEWS = [0.01, 0.1, 1.0]
GRID_LOADS = [0.0005, 0.005, 0.05]

# Aged over fresh on the rising output, per cell; every other cell ages by 1.25
AGEING = {}

STATS = {"loads": 0, "transients": 0, "analysis_s": 0.0, "sweep_wall_s": 0.0, "cached": 0,
         "points": 0, "failed": 0, "rejected": [], "wall_s": 0.0, "workers": 1}


def fake_characterise(jobs, corner_of, limits, workers=None, report=print, observe=None):
    for job in jobs:
        job.converged = True
        for variant in job.variants:
            job.worst[f"{variant.label} A - rise delay"] = (0.5, 0.1, 20.0, 0.055, 0.00275)
    return dict(STATS, rejected=[])


def grid(first, scale=1.0):
    return [[(first + 0.5 * slew + 5.0 * load) * scale for load in GRID_LOADS] for slew in GRID_SLEWS]


def fake_tables_of(job, variant, corner, limits):
    spec = cells.spec_of(job.kind)
    scale = AGEING.get(job.cell, 1.25) if variant.label == "aged" else 1.0
    sides = [["-"] * len(GRID_LOADS) for _ in GRID_SLEWS]
    arcs, runs = [], {}
    for pin in spec.inputs:
        arcs.append({"related_pin": pin, "timing_sense": "negative_unate", "index_1": GRID_SLEWS,
                     "index_2": GRID_LOADS, "cell_rise": grid(0.03, scale), "rise_transition": grid(0.02),
                     "cell_fall": grid(0.02), "fall_transition": grid(0.015), "rise_power": grid(0.001),
                     "fall_power": grid(0.001), "sides": {"cell_rise": sides, "cell_fall": sides},
                     "side_states": ["-"]})
        for slew in GRID_SLEWS:
            for load in GRID_LOADS:
                runs[f"{pin} - {slew} {load}"] = f"{variant.label}{pin}{slew}{load}".ljust(64, "0")
    leakage = [{"when": cells.when(state), "value": 0.01} for state in cells.states(spec.inputs)]
    return {"cell": job.cell, "flavour": job.flavour, "kind": spec.name or job.kind, "function": spec.function,
            "area": spec.area, "area_note": spec.area_note, "inputs": list(spec.inputs), "output": spec.output,
            "pins": {pin: {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
                     for pin in spec.inputs},
            "leakage": leakage, "cell_leakage_power": 0.01, "arcs": arcs, "corner": variant.corner,
            "netlist": str(variant.netlist), "runs": runs}


@pytest.fixture
def fake(build, monkeypatch):
    """Characterisation and derates over the test's folders, with made-up tables."""
    monkeypatch.setattr(derate, "SDC", build / "sdc")
    monkeypatch.setattr(characterise, "characterise", fake_characterise)
    monkeypatch.setattr(characterise, "tables_of", fake_tables_of)
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    monkeypatch.setenv("ARBTI_JOBS", "2")
    AGEING.clear()
    return build


FLAVOUR_01V8 = ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8"]
FRESH, AGED = "tt_025C_1v80", "tt_025C_1v80_nbti10y"


def library_cells(path):
    return sorted(re.findall(r'^  cell \("(\w+)"\)', path.read_text(), re.MULTILINE))


def table(corner, cell):
    return json.loads((characterise.TABLES / corner / f"{cell}.json").read_text())


def report(name=f"characterise-{FRESH}.json"):
    return json.loads((flow.REPORTS / name).read_text())


def files_of(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


# Inputs are checked before any output is removed or simulated

@pytest.mark.parametrize("setting", [{"ARBTI_JOBS": "abc"}, {"ARBTI_JOBS": "0"}, {"ARBTI_JOBS": "\u00b2"},
                                     {"--jobs": "0"}, {"--jobs": "-1"}])
def test_a_bad_job_count_removes_nothing(fake, monkeypatch, capsys, setting):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    before = files_of(fake)
    for name, value in setting.items():
        if name.startswith("--"):
            arguments = [name, value]
        else:
            monkeypatch.setenv(name, value)
            arguments = []
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8", *arguments]) == 2
    assert "positive" in capsys.readouterr().err
    assert files_of(fake) == before


@pytest.mark.parametrize("cells_given, message", [
    ("sky130_fd_sc_hd__nokit_1", "no cell 'sky130_fd_sc_hd__nokit_1'"),
    ("nokit__inv_1", "kit 'nokit' is not on this machine"),
    ("arbti_inv_nokit", "unknown flavour 'nokit'"),
    ("arbti_inv_01v8,arbti_inv_01v8", "arbti_inv_01v8 is given twice"),
    ("", "--cells names no cell"),
    ("arbti_inv_01v8,", "--cells has an empty name"),
    (",arbti_inv_01v8", "--cells has an empty name"),
])
def test_a_bad_cell_list_removes_and_simulates_nothing(fake, monkeypatch, capsys, cells_given, message):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8 + ["sky130_fd_sc_hd__inv_2"])]) == 0
    before = files_of(fake)

    def no_simulation(*arguments, **named):
        raise AssertionError("simulated before the cell list was checked")

    monkeypatch.setattr(characterise, "characterise", no_simulation)
    assert cli.main(["characterise", "--cells", cells_given]) == 2
    assert message in capsys.readouterr().err
    assert files_of(fake) == before


def test_a_bad_flavour_list_or_job_count_keeps_the_fit(build, monkeypatch, capsys):
    monkeypatch.setattr(fit, "FIT", build / "fit")
    monkeypatch.setattr(fit, "prepare", lambda item, folder=None: None)
    monkeypatch.setattr(cli.nbti, "device_shift", lambda *rest: type("Shift", (), {"volts": 0.165})())

    def no_simulation(*arguments, **named):
        raise AssertionError("simulated before the flavour list and job count were checked")

    monkeypatch.setattr(fit, "measure", no_simulation)
    kept = fit.summary_path(flow.REPORTS, FRESH)
    kept.parent.mkdir(parents=True)
    kept.write_text('{"flavours": {}, "failures": {}}\n')
    for argv, environment, message in (
            (["fit", "--flavours", "01v8"], {"ARBTI_JOBS": "0"}, "ARBTI_JOBS must be a positive count"),
            (["fit", "--flavours", "01v8", "--jobs", "0"], {}, "must be positive"),
            (["fit", "--flavours", "01v8,01v8"], {}, "01v8 is given twice"),
            (["fit", "--flavours", ""], {}, "--flavours names no flavour")):
        for name, value in environment.items():
            monkeypatch.setenv(name, value)
        assert cli.main(argv) == 2
        assert message in capsys.readouterr().err
        monkeypatch.delenv("ARBTI_JOBS", raising=False)
        assert kept.read_text() == '{"flavours": {}, "failures": {}}\n'


def test_netlists_checks_every_cell_before_writing_any(build, capsys):
    assert cli.main(["netlists", "--cells", "arbti_inv_01v8,sky130_fd_sc_hd__inv_2"]) == 2
    assert "kit cell" in capsys.readouterr().err
    assert not cells.netlist_path(FRESH, "arbti_inv_01v8").exists()
    assert cli.main(["netlists", "--cells", "arbti_inv_01v8,arbti_inv_01v8"]) == 2
    assert "given twice" in capsys.readouterr().err
    assert not cells.netlist_path(FRESH, "arbti_inv_01v8").exists()


def test_an_empty_audit_cell_list_fails(build, capsys):
    assert cli.main(["audit", "--cells", ""]) == 2
    assert "--cells names no cell" in capsys.readouterr().err


# A run of some cells keeps the other cells of each library

def test_a_run_of_one_cell_keeps_the_others_and_derate_still_works(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    first = report()["run"]
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 0
    second = report()["run"]
    assert second != first

    # Every library still holds its three cells, each table naming the run that made it
    for corner in (FRESH, AGED):
        assert library_cells(flow.library_path("01v8", corner)) == sorted(FLAVOUR_01V8)
        assert table(corner, "arbti_inv_01v8")["made"]["run"] == second
        assert table(corner, "arbti_nand2_01v8")["made"]["run"] == first
        assert table(corner, "arbti_nor2_01v8")["made"]["run"] == first
    figures = report()
    assert sorted(figures["cells"]) == sorted(FLAVOUR_01V8)
    assert figures["tables"][f"arbti_inv_01v8/{AGED}"] == second
    assert figures["tables"][f"arbti_nor2_01v8/{FRESH}"] == first

    # The derate covers all three
    assert cli.main(["derate", "--flavours", "01v8"]) == 0
    text = derate_text("01v8")
    assert all(f"{cell}]" in text for cell in FLAVOUR_01V8)


def derate_text(flavour):
    return derate.sdc_path(FRESH if flavour != "g5v0d10v5" else "tt_025C_3v30", flavour,
                           AGED if flavour != "g5v0d10v5" else "tt_025C_3v30_nbti10y").read_text()


def test_a_kit_cell_run_keeps_the_other_kit_cells(fake):
    kits = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"]
    assert cli.main(["characterise", "--cells", ",".join(kits)]) == 0
    assert cli.main(["characterise", "--cells", "sky130_fd_sc_hd__inv_2"]) == 0
    assert library_cells(flow.library_path("sky130_fd_sc_hd", FRESH)) == kits


def test_a_table_older_than_its_netlist_is_named_and_nothing_is_removed(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    netlist = cells.netlist_path(AGED, "arbti_nand2_01v8")
    netlist.write_text(netlist.read_text().replace(".param dvth_mp_a = 0.165", ".param dvth_mp_a = 0.17"))
    before = files_of(fake)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert "arbti_nand2_01v8" in error and f"{AGED}" in error and "netlist" in error
    assert files_of(fake) == before


def test_a_stale_table_fails_the_derate_too(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    netlist = cells.netlist_path(FRESH, "arbti_nor2_01v8")
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert "arbti_nor2_01v8" in error and "netlist" in error


def test_a_run_that_stops_marks_its_cells_for_the_derate(fake, monkeypatch, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0

    def crash(*arguments, **named):
        raise spice.SpiceError("ngspice ended with -9")

    monkeypatch.setattr(characterise, "characterise", crash)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    figures = report()
    assert "did not finish" in figures["misses"][f"arbti_inv_01v8/{FRESH}"]
    assert sorted(figures["cells"]) == sorted(FLAVOUR_01V8)
    capsys.readouterr()
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    assert "no derate for arbti_inv_01v8" in capsys.readouterr().err


def test_a_run_of_one_flavour_keeps_the_fit_of_the_others(build, monkeypatch):
    monkeypatch.setattr(fit, "FIT", build / "fit")
    monkeypatch.setattr(fit, "prepare", lambda item, folder=None: None)
    monkeypatch.setattr(cli.nbti, "device_shift", lambda *rest: type("Shift", (), {"volts": 0.165})())
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    monkeypatch.setenv("ARBTI_JOBS", "2")
    counts = {"loads": 0, "transients": 0, "analysis_s": 0.0, "cached": 0, "points": 0}
    monkeypatch.setattr(fit, "measure", lambda items, plans, *rest: ({name: ([], []) for name in items},
                                                                     {**{name: 0 for name in counts},
                                                                      "reruns": {name: 0 for name in items}}))
    monkeypatch.setattr(fit, "read_samples", lambda path: None)
    monkeypatch.setattr(fit, "pilot_plan", lambda item: [])
    monkeypatch.setattr(fit, "sample_plan", lambda item, region: [])
    monkeypatch.setattr(fit, "domain", lambda *rest: {"made": "up"})
    monkeypatch.setattr(fit, "plot_errors", lambda *rest: [])
    edge = {"model": {"alpha": 1.3, "vth0": 0.5, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8, "k": 1.0, "cp": 0.001},
            "proof": {"worst_error": 0.001, "worst_point": "heldout/000", "misses": 0, "points": 40,
                      "bound": 0.01},
             "corners": {"worst_error": 0.002, "worst_point": "corner/000", "misses": 0, "points": 4,
                      "bound": 0.01}, "published": True}
    monkeypatch.setattr(fit, "analyse", lambda item, frame, region: {"flavour": item.flavour,
                                                                     "corner": item.corner["name"],
                                                                     "edges": {"rise": edge, "fall": edge}})
    assert cli.main(["fit", "--flavours", "01v8,01v8_lvt"]) == 0
    first = json.loads(fit.summary_path(flow.REPORTS, FRESH).read_text())
    assert cli.main(["fit", "--flavours", "01v8"]) == 0
    second = json.loads(fit.summary_path(flow.REPORTS, FRESH).read_text())
    assert sorted(second["flavours"]) == ["01v8", "01v8_lvt"]
    assert second["flavours"]["01v8_lvt"]["run"] == first["run"]["id"]
    assert second["flavours"]["01v8"]["run"] == second["run"]["id"] != first["run"]["id"]
    assert sorted(second["runs"]) == sorted([first["run"]["id"], second["run"]["id"]])


# A derate reads and checks every input before it writes or removes a file

def derated(flavours, profile="ten-year-105C"):
    """Fake tables of every own cell of the flavours under a profile, and their derates."""
    names = [cells.cell_name(kind, flavour) for flavour in flavours for kind in cells.KINDS]
    assert cli.main(["characterise", "--cells", ",".join(names), "--profile", profile]) == 0
    assert cli.main(["derate", "--flavours", ",".join(flavours), "--profile", profile]) == 0


def derate_outputs(build):
    """Every SDC and report that a derate may write or remove, by content."""
    return {**files_of(build / "sdc"), **files_of(flow.REPORTS)}


def test_a_failed_check_leaves_every_sdc_asked_for_and_the_report(fake, capsys):
    derated(["01v8_lvt", "01v8_hvt"])
    assert "-fall 1.25 " in derate_text("01v8_hvt")
    before = derate_outputs(fake)

    # One aged lvt table goes and an hvt aged table changes
    (characterise.TABLES / AGED / "arbti_inv_01v8_lvt.json").unlink()
    edited = characterise.TABLES / AGED / "arbti_nand2_01v8_hvt.json"
    content = json.loads(edited.read_text())
    for arc in content["arcs"]:
        arc["cell_rise"] = [[value * 1.5 for value in row] for row in arc["cell_rise"]]
    edited.write_text(json.dumps(content))
    assert cli.main(["derate", "--flavours", "01v8_lvt,01v8_hvt"]) == 2
    assert "arbti_inv_01v8_lvt.json" in capsys.readouterr().err
    assert derate_outputs(fake) == before


@pytest.mark.parametrize("damage", ["cut table", "missing netlist"])
def test_inputs_of_the_second_flavour_that_fail_leave_the_first_flavours_sdc(fake, capsys, damage):
    derated(["01v8_lvt", "01v8_hvt"])
    before = derate_outputs(fake)
    table_path = characterise.TABLES / AGED / "arbti_nor2_01v8_hvt.json"
    netlist = cells.netlist_path(AGED, "arbti_nor2_01v8_hvt")
    if damage == "cut table":
        table_path.write_text(table_path.read_text()[:3000])
        said = f"{table_path}: line "
    else:
        netlist.unlink()
        said = f"{netlist}: the aged netlist is missing"
    assert cli.main(["derate", "--flavours", "01v8_lvt,01v8_hvt"]) == 2
    assert said in capsys.readouterr().err
    assert derate_outputs(fake) == before


@pytest.mark.parametrize("flavours", ["01v8", "01v8,01v8_lvt"])
def test_a_profile_without_tables_leaves_the_sdc_and_report_of_the_default_profile(fake, capsys, flavours):
    derated(["01v8", "01v8_lvt"])
    before = derate_outputs(fake)
    assert cli.main(["derate", "--flavours", flavours, "--profile", "ten-year-105C-p20"]) == 2
    assert f"{cells.netlist_path(f'{FRESH}_nbti10yp20', 'arbti_inv_01v8')}: the aged netlist is missing" \
        in capsys.readouterr().err
    assert derate_outputs(fake) == before


def failing_write(monkeypatch, target):
    """Writing the file given fails as a full disk would; every other write goes through."""
    write = files.replace_text

    def replace_text(path, text):
        if Path(path) == target:
            raise OSError(28, "No space left on device", str(path))
        return write(path, text)

    monkeypatch.setattr(files, "replace_text", replace_text)


LVT_HVT = ["01v8_lvt", "01v8_hvt"]


@pytest.mark.parametrize("earlier, left", [
    (["01v8", "01v8_lvt"], ["arbti_01v8__tt_025C_1v80"]),     # ours and another: the other's entry stays
    (["01v8"], None),                                          # none of ours: the report stays as it was
    (LVT_HVT, []),                                             # only ours: the report goes
])
def test_a_write_that_fails_removes_the_sdcs_of_the_run_and_no_other_file(fake, monkeypatch, capsys, earlier, left):
    derated(earlier)
    names = [cells.cell_name(kind, flavour) for flavour in LVT_HVT for kind in cells.KINDS]
    assert cli.main(["characterise", "--cells", ",".join(names)]) == 0
    report_path = flow.REPORTS / f"derate-{FRESH}.json"
    before = derate_outputs(fake)
    earlier_report = json.loads(before[report_path])

    # The hvt SDC is written after the lvt one
    failing_write(monkeypatch, derate.sdc_path(FRESH, "01v8_hvt", AGED))
    assert cli.main(["derate", "--flavours", ",".join(LVT_HVT)]) == 2
    assert "No space left on device" in capsys.readouterr().err
    ours = [derate.sdc_path(FRESH, flavour, AGED) for flavour in LVT_HVT]
    assert not any(path.exists() for path in ours)
    after = derate_outputs(fake)
    assert {path: text for path, text in after.items() if path != report_path} == \
        {path: text for path, text in before.items() if path not in ours and path != report_path}
    if left is None:
        assert after[report_path] == before[report_path]
    elif not left:
        assert not report_path.exists()
    else:
        kept = {name: earlier_report["libraries"][name] for name in left}
        assert json.loads(report_path.read_text()) == dict(earlier_report, libraries=kept)


def test_a_write_that_fails_under_one_profile_leaves_the_report_of_another(fake, monkeypatch, capsys):
    derated(LVT_HVT)
    before = derate_outputs(fake)
    names = [cells.cell_name(kind, flavour) for flavour in LVT_HVT for kind in cells.KINDS]
    assert cli.main(["characterise", "--cells", ",".join(names), "--profile", "ten-year-105C-p20"]) == 0
    before = {path: text for path, text in before.items() if path.name != f"characterise-{FRESH}.json"}
    aged = f"{FRESH}_nbti10yp20"
    failing_write(monkeypatch, derate.sdc_path(FRESH, "01v8_hvt", aged))
    assert cli.main(["derate", "--flavours", ",".join(LVT_HVT), "--profile", "ten-year-105C-p20"]) == 2
    assert "No space left on device" in capsys.readouterr().err
    assert not any(derate.sdc_path(FRESH, flavour, aged).exists() for flavour in LVT_HVT)
    after = {path: text for path, text in derate_outputs(fake).items() if path.name != f"characterise-{FRESH}.json"}
    assert after == before


# paths: OpenSTA reads every Liberty and SDC of the run before its report goes

@pytest.fixture
def timed(fake, monkeypatch):
    """The fake tables, Liberty and SDC of the 01v8 inverter, a run folder of the test's own, and no
    ngspice run."""
    monkeypatch.setattr(paths, "RUNS", fake / "paths")
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 0
    assert cli.main(["derate", "--flavours", "01v8"]) == 0

    def no_simulation(*arguments, **named):
        raise AssertionError("simulated after OpenSTA read the inputs")

    monkeypatch.setattr(spice, "simulate", no_simulation)
    return fake


def earlier_paths_report(parts) -> Path:
    path = flow.REPORTS / f"paths-{FRESH}.json"
    rows = [{"cell": "arbti_inv_01v8", "output_edge": "rise", "slew": 0.02, "load": 0.004, "sta_ns": 0.0512,
             "spice_ns": 0.0498, "error_percent": 2.81, "within": True}]
    content = {"corner": FRESH, "profile": "ten-year-105C", "bound_percent": paths.PATH_PERCENT,
               **{part: rows if part == "inverters" else {"top": "chain"} for part in parts}}
    path.write_text(json.dumps(content, indent=1))
    return path


@pytest.mark.parametrize("parts", [("inverters",), ("inverters", "chain")])
@pytest.mark.parametrize("damage", ["cut liberty", "open bracket", "no sta"])
def test_paths_keeps_its_earlier_report_when_opensta_cannot_read_the_inputs(timed, monkeypatch, capsys, parts,
                                                                            damage):
    report_path = earlier_paths_report(parts)
    before = report_path.read_bytes()
    if damage == "cut liberty":
        liberty_path = flow.library_path("01v8", FRESH)
        text = liberty_path.read_bytes()
        assert len(text) > 3000
        liberty_path.write_bytes(text[:3000])
        said = f"{liberty_path.name} line "
    elif damage == "open bracket":
        sdc = derate.sdc_path(FRESH, "01v8", AGED)
        sdc.write_text(sdc.read_text().replace("]\n", "\n", 1))
        said = f"{sdc.name} line 4 is not a late cell derate"
    else:
        monkeypatch.delenv("ARBTI_STA", raising=False)
        monkeypatch.setenv("PATH", str(timed / "no-tools"))
        said = "'sta' is not on PATH"
    assert cli.main(["paths", "--parts", "inverters", "--flavours", "01v8"]) == 2
    assert said in capsys.readouterr().err
    assert report_path.read_bytes() == before


def test_paths_goes_on_to_the_runs_when_opensta_reads_the_inputs_and_says_nothing(timed, capsys):
    report_path = earlier_paths_report(("inverters", "chain"))
    with pytest.raises(AssertionError, match="simulated after OpenSTA read the inputs"):
        cli.main(["paths", "--parts", "inverters", "--flavours", "01v8"])
    assert "paths: OpenSTA read 1 Liberty file(s), 1 with their SDC, and printed nothing else" \
        in capsys.readouterr().out
    assert "inverters" not in json.loads(report_path.read_text())


# Tables of the wrong corner, cell or shifts

def test_a_fresh_table_in_the_aged_folder_fails_the_derate(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    target = characterise.TABLES / AGED / "arbti_nand2_01v8.json"
    shutil.copy(characterise.TABLES / FRESH / "arbti_nand2_01v8.json", target)
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert str(target) in error and f"corner {FRESH}" in error


def test_a_table_of_another_cell_fails_the_derate(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    target = characterise.TABLES / FRESH / "arbti_nand2_01v8.json"
    shutil.copy(characterise.TABLES / FRESH / "arbti_nor2_01v8.json", target)
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert str(target) in error and "arbti_nor2_01v8" in error


def test_a_fresh_table_in_the_aged_folder_fails_the_library_too(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    target = characterise.TABLES / AGED / "arbti_nand2_01v8.json"
    shutil.copy(characterise.TABLES / FRESH / "arbti_nand2_01v8.json", target)
    before = files_of(fake)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert str(target) in error and f"corner {FRESH}" in error
    assert files_of(fake) == before


# Garbled inputs end as the command's error, naming the file and the place

def test_a_cut_characterise_report_fails_the_derate_with_its_name(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = flow.REPORTS / f"characterise-{FRESH}.json"
    path.write_text(path.read_text()[:200])
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "line " in error and "column " in error


def test_a_cut_characterise_report_stops_the_next_run_before_it_removes_anything(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = flow.REPORTS / f"characterise-{FRESH}.json"
    path.write_text(path.read_text()[:200])
    before = files_of(fake)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    assert str(path) in capsys.readouterr().err
    assert files_of(fake) == before


@pytest.mark.parametrize("key, value, message", [
    ("cells", "arbti_inv_01v8", "'cells' is str, not a list"),
    ("misses", [], "'misses' is list, not an object"),
    ("tables", None, "'tables' is NoneType, not an object"),
])
def test_a_characterise_report_with_a_wrong_field_fails_the_derate(fake, capsys, key, value, message):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = flow.REPORTS / f"characterise-{FRESH}.json"
    content = json.loads(path.read_text())
    content[key] = value
    path.write_text(json.dumps(content))
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and message in error


def test_a_table_row_one_entry_short_fails_the_derate_naming_the_place(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = characterise.TABLES / AGED / "arbti_nor2_01v8.json"
    content = json.loads(path.read_text())
    content["arcs"][1]["cell_rise"][2].pop()
    path.write_text(json.dumps(content))
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "arc B" in error and "cell_rise" in error and "row 2" in error


def test_a_table_row_one_entry_short_fails_the_library_naming_the_place(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = characterise.TABLES / FRESH / "arbti_nor2_01v8.json"
    content = json.loads(path.read_text())
    content["arcs"][0]["fall_transition"][1].pop()
    path.write_text(json.dumps(content))
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "arc A" in error and "fall_transition" in error and "row 1" in error


def test_a_cut_fit_summary_fails_the_audit_with_its_name(build, capsys):
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    path.write_text('{"flavours": {"01v8": {"edges": ')
    assert cli.main(["audit", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "line 1 column" in error


@pytest.mark.parametrize("content, message", [
    ('{"corner": "tt_025C_1v80", "failures": {}}', "'flavours' is missing"),
    ('{"corner": "tt_025C_1v80", "flavours": []}', "'flavours' is list, not an object"),
    ('{"corner": "tt_025C_1v80", "flavours": {"01v8": {"edges": {"rise": {"published": true, "model": {"k": 1,'
     ' "cp": 0.001, "vth0": 0.5, "alpha": "x", "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8}}}, "corner": "tt_025C_1v80", "run": "r1"}},'
     ' "failures": {}}', "flavours.01v8.edges.rise.model.alpha"),
])
def test_a_garbled_fit_summary_fails_the_audit_with_its_place(build, capsys, content, message):
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    path.write_text(content)
    assert cli.main(["audit", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and message in error


def test_a_cut_fit_summary_stops_the_fit_before_it_removes_anything(build, monkeypatch, capsys):
    monkeypatch.setattr(fit, "FIT", build / "fit")
    monkeypatch.setattr(fit, "prepare", lambda item, folder=None: None)
    monkeypatch.setattr(cli.nbti, "device_shift", lambda *rest: type("Shift", (), {"volts": 0.165})())

    def no_simulation(*arguments, **named):
        raise AssertionError("simulated before the fit summary was read")

    monkeypatch.setattr(fit, "measure", no_simulation)
    samples = fit.FIT / FRESH / "01v8" / "samples.csv"
    samples.parent.mkdir(parents=True)
    samples.write_text("kept\n")
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    path.write_text('{"flavours": {')
    assert cli.main(["fit", "--flavours", "01v8"]) == 2
    assert str(path) in capsys.readouterr().err
    assert samples.read_text() == "kept\n"


def test_a_stray_file_in_a_table_folder_is_named_and_nothing_is_removed(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    stray = characterise.TABLES / FRESH / "notes.json"
    stray.write_text("{}")
    before = files_of(fake)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    assert f"{stray}: not the tables of a cell we know" in capsys.readouterr().err
    assert files_of(fake) == before


def test_tables_of_another_ngspice_release_stay_out_of_a_library(fake, monkeypatch, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    monkeypatch.setattr(spice, "ngspice_version", lambda *rest: "ngspice-0")
    before = files_of(fake)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert "arbti_nand2_01v8" in error and "this run by ngspice-0" in error
    assert files_of(fake) == before


def test_a_table_whose_run_the_report_does_not_name_fails_the_derate(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = flow.REPORTS / f"characterise-{FRESH}.json"
    content = json.loads(path.read_text())
    content["tables"][f"arbti_nor2_01v8/{AGED}"] = "another-run"
    path.write_text(json.dumps(content))
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert "arbti_nor2_01v8.json: made by run" in error and "names run another-run for it" in error


def test_a_table_of_a_cell_the_report_does_not_name_fails_the_derate(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    path = flow.REPORTS / f"characterise-{FRESH}.json"
    content = json.loads(path.read_text())
    content["cells"].remove("arbti_nor2_01v8")
    path.write_text(json.dumps(content))
    assert cli.main(["derate", "--flavours", "01v8"]) == 2
    assert "does not name arbti_nor2_01v8" in capsys.readouterr().err


def test_a_cell_left_out_of_a_later_run_leaves_the_others_in_its_library(fake, monkeypatch, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0

    def the_inverter_fails(jobs, *arguments, **named):
        stats = fake_characterise(jobs, *arguments, **named)
        for job in jobs:
            job.failure = "point p0: no value for d_r"
        return stats

    monkeypatch.setattr(characterise, "characterise", the_inverter_fails)
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 1
    for corner in (FRESH, AGED):
        assert library_cells(flow.library_path("01v8", corner)) == ["arbti_nand2_01v8", "arbti_nor2_01v8"]
        assert "failed run" in report()["misses"][f"arbti_inv_01v8/{corner}"]
        assert f"arbti_inv_01v8/{corner}" not in report()["tables"]


@pytest.mark.parametrize("command", ["map", "sdc", "paths", "shift"])
@pytest.mark.parametrize("flavours, said", [("01v8,01v8", "given twice"), ("", "names no flavour"),
                                            ("01v8,", "empty name")])
def test_a_bad_flavour_list_fails_before_anything_runs(monkeypatch, tmp_path, capsys, command, flavours, said):
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    kept = tmp_path / "map-tt_025C_1v80.json"
    kept.write_text("{}")
    assert cli.main([command, "--flavours", flavours]) == 2
    assert said in capsys.readouterr().err
    assert kept.read_text() == "{}"


def test_output_into_a_closed_pipe_ends_without_a_traceback():
    import os
    import subprocess
    import sys

    # The reading end is closed before the command writes, so every write meets a closed pipe
    reading, writing = os.pipe()
    os.close(reading)
    try:
        done = subprocess.run([sys.executable, "-m", "arbti", "pending"], cwd=flow.ROOT, stdout=writing,
                              stderr=subprocess.PIPE, text=True)
    finally:
        os.close(writing)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr and "BrokenPipeError" not in done.stderr


# Garbled data files fail every command, --help too, in one line

CONFIG_CASES = flow.ROOT / "tests" / "cases" / "config"
NBTI_CASES = flow.ROOT / "tests" / "cases" / "nbti"


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the package and its data, whose data files a test may garble."""
    folder = tmp_path_factory.mktemp("project")
    shutil.copytree(flow.ROOT / "arbti", folder / "arbti", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(flow.ROOT / "data", folder / "data")
    return folder


def run_copy(folder, *arguments):
    import subprocess
    import sys

    # Started in the copy, so that its package and data are the ones read
    return subprocess.run([sys.executable, "-m", "arbti", *arguments], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_the_copy_of_the_project_is_the_one_imported(project):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-c", "import arbti; print(arbti.__file__)"], cwd=project,
                          capture_output=True, text=True)
    assert done.stdout.strip() == str(project / "arbti" / "__init__.py"), done.stderr


# Each start imports the whole package for about 4 s, so one garble per file runs here; the
# readers meet the others in tests/test_config.py
@pytest.mark.parametrize("arguments", [["--help"], ["shift", "--flavours", "01v8"]], ids=["help", "shift"])
@pytest.mark.parametrize("target, case, said", [
    ("cells.toml", "cells-not-toml.toml", "not valid TOML"),
    ("flavours.toml", "flavours-entry-not-table.toml", "'01v8' is str, where a [01v8] table is needed"),
    ("corners.toml", "corners-empty.toml", "lists no corners"),
])
def test_a_garbled_data_file_fails_every_command_in_one_line(project, arguments, target, case, said):
    original = (project / "data" / target).read_bytes()
    (project / "data" / target).write_bytes((CONFIG_CASES / case).read_bytes())
    try:
        done = run_copy(project, *arguments)
    finally:
        (project / "data" / target).write_bytes(original)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "Traceback" not in done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"arbti: data/{target}: ") and said in lines[0], done.stderr


def test_a_garbled_cell_list_fails_a_command_in_this_process(monkeypatch, capsys):
    original = config.cell_lists
    monkeypatch.setattr(config, "cell_lists", lambda: original(CONFIG_CASES / "cells-not-toml.toml"))
    for name in flow.CELL_NAMES:
        monkeypatch.delitem(vars(flow), name, raising=False)
    assert cli.main(["pending"]) == 2
    assert capsys.readouterr().err.startswith("arbti: tests/cases/config/cells-not-toml.toml: not valid TOML")


def test_an_empty_corner_file_says_so_and_not_that_no_corner_is_known(monkeypatch, capsys):
    original = config.corners
    monkeypatch.setattr(config, "corners", lambda: original(CONFIG_CASES / "corners-empty.toml"))
    assert cli.main(["shift", "--corner", "tt_025C_1v80"]) == 2
    assert capsys.readouterr().err == "arbti: tests/cases/config/corners-empty.toml: lists no corners\n"


# map refuses a library that ABC cannot map the design with

def one_cell_libraries(folder):
    """Fresh and aged libraries of 01v8 that hold the made-up inverter alone."""
    from arbti import liberty
    header = liberty.kit_header(liberty.kit_path("sky130_fd_sc_hd__tt_025C_1v80.lib"))
    tables = json.loads((flow.ROOT / "tests" / "cases" / "liberty" / "made_up_cells.json").read_text())
    inverter = [cell for cell in tables if cell["cell"] == "arbti_inv_01v8"]
    for corner in ("tt_025C_1v80", "tt_025C_1v80_nbti10y"):
        liberty.write_library(json.loads(json.dumps(inverter)), header, flow.library_path("01v8", corner),
                              flow.library_name("01v8", corner), config.corner("tt_025C_1v80"))


def test_map_with_a_one_cell_library_says_what_is_missing_before_yosys_runs(build, monkeypatch, capsys):
    from arbti import mapping
    one_cell_libraries(build)
    kept = flow.REPORTS / "map-tt_025C_1v80.json"
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text("{}")
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **named: pytest.fail("yosys was started"))
    assert cli.main(["map", "--flavours", "01v8"]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"arbti map: {flow.library_path('01v8', 'tt_025C_1v80')}: ABC cannot map the design"
                               " with this library, which lacks 3 cell functions (the least ABC takes, against 1"
                               " here) and cells that make every logic function together")
    assert lines[0].endswith("It gives arbti_inv_01v8 (!A)")
    assert kept.read_text() == "{}"


# shift: remarks and refusals

@pytest.fixture
def cases_profiles(monkeypatch):
    """Profiles read from tests/cases/nbti, and the |V_th| and t_ox of 01v8 at 400 °C without ngspice."""
    original = cli.nbti.load_profile
    monkeypatch.setattr(cli.nbti, "load_profile", lambda name: original(name, folder=NBTI_CASES))
    monkeypatch.setattr(cli.nbti, "pmos_threshold",
                        lambda *arguments: cli.nbti.Threshold(0.1385272, 4.23, "f" * 64))


def test_a_shift_past_half_the_overdrive_is_remarked(cases_profiles, capsys):
    assert cli.main(["shift", "--flavours", "01v8", "--profile", "stress-400C"]) == 0
    line = capsys.readouterr().out.strip()
    assert re.match(r"01v8: dvth 1\.60\d+ V \(rd-predictive", line), line
    assert line.endswith("; model extrapolation: stress temperature 400 C lies outside the models' -40 C to 125 C;"
                         " shift 1.60271 V passes half the overdrive of 1.66147 V (Vdd 1.8 V minus |V_th|"
                         " 0.1385272 V)")


def test_a_lifetime_shorter_than_one_period_fails(cases_profiles, capsys):
    assert cli.main(["shift", "--flavours", "01v8", "--profile", "shorter-than-period"]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["arbti shift: 01v8 PMOS sky130_fd_pr__pfet_01v8, gate pin not named, profile"
                     " 'shorter-than-period', parameter set 'rd-predictive': stress time 0.00315576 s is shorter"
                     " than one stress-recovery period T_clk of 0.01 s; equation (1) sums whole periods and gives"
                     " the same shift for any time below one"]


# The point cache

@pytest.mark.parametrize("below", [False, True], ids=["the-file", "below-it"])
def test_a_cache_that_names_a_file_says_a_folder_is_needed(monkeypatch, tmp_path, capsys, below):
    planted = tmp_path / "cache"
    planted.write_text("a file where the cache folder should be\n")
    monkeypatch.setenv("ARBTI_CACHE", str(planted / "points" if below else planted))
    monkeypatch.setattr(cli.nbti, "pmos_threshold", lambda *arguments: pytest.fail("ngspice was started"))
    assert cli.main(["shift", "--flavours", "01v8"]) == 2
    named = str(planted) if below else "it"
    assert capsys.readouterr().err == (f"arbti shift: {planted / 'points' if below else planted}: cannot write there"
                                       f" ({named} is a file, where a folder is needed); nothing was removed or"
                                       " simulated\n")


def test_an_empty_cache_setting_fails(monkeypatch, capsys):
    monkeypatch.setenv("ARBTI_CACHE", "")
    assert cli.main(["shift", "--flavours", "01v8"]) == 2
    assert capsys.readouterr().err == ("arbti shift: ARBTI_CACHE is set but names no folder; name the cache folder"
                                       " or unset it\n")
