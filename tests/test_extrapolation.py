"""Model extrapolation: a profile or corner outside the models' range is named in every output."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from arbti import audit, cells, cli, config, flow, liberty, nbti
from test_cli import build, fake  # noqa: F401  the fake characterisation, which runs no ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PROFILES = CASES / "profiles"
HOT = "model extrapolation: stress temperature 150 C lies outside the models' -40 C to 125 C"
COLD = "model extrapolation: stress temperature -60 C lies outside the models' -40 C to 125 C"
HIGH = "model extrapolation: stress supply 5 V on {} lies above its highest fit supply of {} V"
CORNER = "model extrapolation: corner {} at 150 C lies outside the models' -40 C to 125 C"

# |Vth| and t_ox of each flavour's PMOS at tt and 105 °C, from the hand calculation of the shift
THRESHOLDS = {"01v8": (0.5516848, 4.23), "01v8_lvt": (0.1217809, 4.23), "01v8_hvt": (0.6936105, 4.23),
              "g5v0d10v5": (0.7431116, 11.75)}


@pytest.fixture
def threshold(monkeypatch):
    """Thresholds without an ngspice run, and profiles read from the test cases before the data."""
    monkeypatch.setattr(nbti, "pmos_threshold",
                        lambda device, *rest: nbti.Threshold(*THRESHOLDS[device["name"]], "f" * 64))
    original = nbti.load_profile

    def load(name, folder=None):
        if folder is None:
            folder = PROFILES if (PROFILES / f"{name}.toml").is_file() else config.DATA / "profiles"
        return original(name, folder)

    monkeypatch.setattr(nbti, "load_profile", load)


# Command output

@pytest.mark.parametrize("name, expected", [
    ("stress-150C", {flavour: [HOT] for flavour in THRESHOLDS}),
    ("stress-minus-60C", {flavour: [COLD] for flavour in THRESHOLDS}),
    ("stress-5V", {"01v8": [HIGH.format("01v8", 1.95)], "01v8_lvt": [HIGH.format("01v8_lvt", 1.95)],
                   "01v8_hvt": [HIGH.format("01v8_hvt", 1.95)], "g5v0d10v5": [HIGH.format("g5v0d10v5", 3.6)]}),
])
def test_shift_names_the_extrapolation_of_each_flavour(threshold, capsys, name, expected):
    assert cli.main(["shift", "--profile", name]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == list(THRESHOLDS)
    for line in lines:
        flavour = line.split(":")[0]
        assert re.findall(r"model extrapolation: [^;]*", line) == expected[flavour]


def test_shift_of_the_default_profile_has_no_remark(threshold, capsys):
    assert cli.main(["shift"]) == 0
    output = capsys.readouterr().out
    assert len(output.splitlines()) == 4
    assert "extrapolation" not in output


def test_shift_below_absolute_zero_fails_naming_the_profile(threshold, capsys):
    assert cli.main(["shift", "--profile", "stress-minus-300C", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert f"{PROFILES / 'stress-minus-300C.toml'}: 'temperature' -300 C lies at or below absolute zero" in error


# Aged netlist

def test_the_aged_netlist_names_the_extrapolation(threshold, monkeypatch, tmp_path):
    monkeypatch.setattr(cells, "NETLISTS", tmp_path)
    profile = nbti.load_profile("stress-150C")
    parameters = nbti.load_parameter_set("rd-predictive")
    fresh, aged, _ = flow.write_netlists("arbti_nand2_01v8", config.corner("tt_025C_1v80"), profile, parameters)
    assert aged == tmp_path / "tt_025C_1v80_nbti150c" / "arbti_nand2_01v8.sp"
    comments = [line for line in aged.read_text().splitlines() if "(gate " in line]
    assert [line.split(":")[0] for line in comments] == ["* mp_a (gate A)", "* mp_b (gate B)"]
    assert all(line.endswith(f", run ffffffff; {HOT}") for line in comments)
    assert "extrapolation" not in fresh.read_text()

    # The audit still reads every input from the comment
    read = audit.read_netlist(aged)
    assert audit.recorded(read.comments["mp_a"], "|Vth|", "V") == 0.5516848
    assert audit.recorded(read.comments["mp_a"], "t_ox", "nm") == 4.23


def test_netlists_names_the_extrapolation(threshold, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cells, "NETLISTS", tmp_path)
    assert cli.main(["netlists", "--cells", "arbti_inv_01v8,arbti_inv_g5v0d10v5", "--profile", "stress-5V"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("; ")[1:] for line in lines] == [[HIGH.format("01v8", 1.95)],
                                                       [HIGH.format("g5v0d10v5", 3.6)]]
    assert cli.main(["netlists", "--cells", "arbti_inv_01v8", "--profile", "ten-year-105C"]) == 0
    assert "extrapolation" not in capsys.readouterr().out


def test_the_default_aged_netlist_has_no_remark(threshold, monkeypatch, tmp_path):
    monkeypatch.setattr(cells, "NETLISTS", tmp_path)
    profile = nbti.load_profile("ten-year-105C")
    parameters = nbti.load_parameter_set("rd-predictive")
    _, aged, _ = flow.write_netlists("arbti_inv_01v8", config.corner("tt_025C_1v80"), profile, parameters)
    comment = next(line for line in aged.read_text().splitlines() if line.startswith("* mp_a (gate A)"))
    assert comment.endswith(", t_ox 4.23 nm, run ffffffff")


# Liberty header

@pytest.fixture(scope="module")
def header():
    return liberty.kit_header(liberty.kit_path("sky130_fd_sc_hd__tt_025C_1v80.lib"))


@pytest.fixture
def tables():
    return json.loads((CASES / "liberty" / "made_up_cells.json").read_text())


def comments(path: Path) -> list[str]:
    """The header comments of a written library, before its library group."""
    lines = path.read_text().splitlines()
    return lines[:next(number for number, line in enumerate(lines) if line.startswith("library"))]


def test_an_aged_library_under_a_profile_outside_the_range_names_it(header, tables, tmp_path):
    profile = nbti.load_profile("stress-150C", folder=PROFILES)
    corner = config.corner("tt_025C_1v80_nbti150c", suffix=profile.suffix)
    path = liberty.write_library(tables, header, tmp_path / "aged.lib", "arbti_01v8__tt_025C_1v80_nbti150c",
                                 corner, profile=profile.name, parameter_set="rd-predictive",
                                 remarks=nbti.remarks(profile, "01v8"), ngspice_version="ngspice-45")
    found = comments(path)
    assert found[0] == ("/* arbti, corner tt_025C_1v80_nbti150c, ageing stress-150C with parameter set"
                        " rd-predictive, ngspice-45 */")
    assert found[1] == f"/* {HOT} */"
    assert parse_liberty(path.read_text())["nom_temperature"] == 25


def test_a_library_at_a_corner_outside_the_range_names_it(header, tables, tmp_path, monkeypatch):
    original = config.corners
    monkeypatch.setattr(config, "corners", lambda: original(CASES / "corners" / "hot.toml"))
    fresh = liberty.write_library(tables, header, tmp_path / "fresh.lib", "arbti_01v8__tt_150C_1v80",
                                  config.corner("tt_150C_1v80"), ngspice_version="ngspice-45")
    aged = liberty.write_library(tables, header, tmp_path / "aged.lib", "arbti_01v8__tt_150C_1v80_nbti10y",
                                 config.corner("tt_150C_1v80_nbti10y", suffix="nbti10y"), profile="ten-year-105C",
                                 parameter_set="rd-predictive", ngspice_version="ngspice-45")
    assert comments(fresh)[1] == f"/* {CORNER.format('tt_150C_1v80')} */"
    assert comments(aged)[1] == f"/* {CORNER.format('tt_150C_1v80_nbti10y')} */"
    assert parse_liberty(fresh.read_text())["nom_temperature"] == 150


def test_characterise_passes_the_remark_to_the_aged_library(fake, threshold):
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8", "--profile", "stress-150C"]) == 0
    assert comments(flow.library_path("01v8", "tt_025C_1v80_nbti150c"))[1] == f"/* {HOT} */"
    assert "extrapolation" not in flow.library_path("01v8", "tt_025C_1v80").read_text()


def run(command: list[str], folder: Path) -> str:
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH; this check cannot run without it")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_opensta_and_yosys_read_a_library_with_remarks(header, tables, tmp_path):
    profile = nbti.load_profile("stress-5V", folder=PROFILES)
    path = liberty.write_library(tables, header, tmp_path / "aged.lib", "arbti_01v8__tt_025C_1v80_nbti5v",
                                 config.corner("tt_025C_1v80_nbti5v", suffix=profile.suffix),
                                 profile=profile.name, parameter_set="rd-predictive",
                                 remarks=nbti.remarks(profile, "01v8"))
    assert comments(path)[1] == f"/* {HIGH.format('01v8', 1.95)} */"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs [llength [get_lib_cells */*]]\n")
    timing = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    mapping = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    for output in (timing, mapping):
        assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert re.search(r"^2$", timing, re.MULTILINE)
    assert "Imported 2 cell types from liberty file." in mapping


def test_a_library_inside_the_range_has_no_remark(header, tables, tmp_path):
    path = liberty.write_library(tables, header, tmp_path / "fresh.lib", "arbti_01v8__tt_025C_1v80",
                                 config.corner("tt_025C_1v80"), ngspice_version="ngspice-45")
    assert len(comments(path)) == 2
    assert "extrapolation" not in path.read_text()


# Reports

@pytest.fixture
def scripts(monkeypatch, tmp_path, threshold):
    """The report scripts on a build folder of a test's own."""
    monkeypatch.syspath_prepend(str(ROOT / "scripts"))
    import report_cells
    import report_derates
    for module in (report_cells, report_derates):
        monkeypatch.setattr(module, "ROOT", tmp_path)
    reports = tmp_path / "build" / "reports"
    reports.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    for name in report_cells.CONFIGURATIONS:
        (tmp_path / "signoff" / f"{name}.toml").write_text('[library]\ncells = ["arbti_inv_01v8"]\n')
    return report_cells, report_derates, reports


def run_script(module, monkeypatch, tmp_path, *arguments) -> str:
    out = tmp_path / "report.md"
    monkeypatch.setattr(sys, "argv", [module.__name__, "--run", "a test", "--out", str(out), *arguments])
    assert module.main() == 0
    return out.read_text()


def test_the_cells_report_names_the_extrapolation(scripts, monkeypatch, tmp_path):
    report_cells, _, reports = scripts
    stats = {"loads": 1, "transients": 1, "cached": 0, "analysis_s": 1.0, "wall_s": 1.0, "sweep_wall_s": 1.0}
    figures = {"profile": "stress-150C", "parameter_set": "rd-predictive", "ngspice": "ngspice-45", "cells": [],
               "stats": stats, "cores": 1, "misses": {}}
    (reports / "characterise-tt_025C_1v80.json").write_text(json.dumps(figures))
    (reports / "map-tt_025C_1v80.json").write_text(json.dumps({"design": "small_design.v", "counts": {},
                                                                "failures": {}}))
    text = run_script(report_cells, monkeypatch, tmp_path)
    assert "Profile `stress-150C`" in text
    assert f"\n{HOT[0].upper()}{HOT[1:]}.\n" in text

    figures["profile"] = "ten-year-105C-p20"
    (reports / "characterise-tt_025C_1v80.json").write_text(json.dumps(figures))
    assert "xtrapolation" not in run_script(report_cells, monkeypatch, tmp_path)

    # A corner outside the range
    original = config.corners
    monkeypatch.setattr(config, "corners", lambda: original(CASES / "corners" / "hot.toml"))
    (reports / "characterise-tt_150C_1v80.json").write_text(json.dumps(figures))
    (reports / "map-tt_150C_1v80.json").write_text(json.dumps({"design": "small_design.v", "counts": {},
                                                                "failures": {}}))
    corner = CORNER.format("tt_150C_1v80")
    text = run_script(report_cells, monkeypatch, tmp_path, "--corner", "tt_150C_1v80")
    assert f"\n{corner[0].upper()}{corner[1:]}.\n" in text


def test_the_derates_report_names_the_extrapolation(scripts, monkeypatch, tmp_path):
    _, report_derates, reports = scripts
    entry = {"value": 1.2, "below_one": False, "excluded": None, "cell": "arbti_inv_g5v0d10v5", "input_edge": "fall",
             "output_edge": "rise", "pin": "A", "slew": 0.01, "load": 0.001, "fresh_run": "a" * 8,
             "aged_run": "b" * 8, "used": 1, "entries": 1}
    derates = {"corner": "tt_025C_1v80", "profile": "stress-5V", "parameter_set": "rd-predictive",
               "libraries": {"arbti_g5v0d10v5__tt_025C_3v30": {"derates": [entry]}}}
    inverter = {"cell": "arbti_inv_g5v0d10v5", "output_edge": "rise", "slew": 0.01, "load": 0.001,
                "sta_ns": 0.01, "spice_ns": 0.01, "error_percent": 0.0}
    (reports / "derate-tt_025C_1v80.json").write_text(json.dumps(derates))
    (reports / "paths-tt_025C_1v80.json").write_text(json.dumps({"bound_percent": 10, "inverters": [inverter]}))
    text = run_script(report_derates, monkeypatch, tmp_path)
    high = HIGH.format("g5v0d10v5", 3.6)
    assert "Profile `stress-5V`" in text
    assert f"\n{high[0].upper()}{high[1:]}.\n" in text
    assert "01v8 lies" not in text


def test_characterise_prints_the_remark(fake, threshold, capsys):
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8", "--profile", "stress-150C"]) == 0
    assert capsys.readouterr().out.count(f"characterise: {HOT}") == 1


def test_characterise_within_the_range_prints_no_remark(fake, threshold, capsys):
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 0
    assert "extrapolation" not in capsys.readouterr().out


def test_each_command_names_the_remarks_once():
    profile = nbti.load_profile("stress-5V", folder=PROFILES)
    corner = dict(config.corner_for("tt_025C_1v80", "1v8"), temperature=150.0)
    lines = flow.remark_lines("derate", profile, ["01v8", "01v8_lvt"], [corner, corner])
    assert lines == [f"derate: {HIGH.format('01v8', 1.95)}", f"derate: {HIGH.format('01v8_lvt', 1.95)}",
                     f"derate: {CORNER.format('tt_025C_1v80')}"]


# A shift too small for any table

def test_a_period_that_leaves_no_shift_is_named(threshold, capsys):
    assert cli.main(["shift", "--profile", "period-1e-300", "--flavours", "01v8"]) == 0
    line = capsys.readouterr().out
    assert re.search(r"^01v8: dvth [0-9.]+e-51 V .*; shift [0-9.]+e-51 V lies below 1e-06 V: profile"
                     r" 'period-1e-300' \(T_clk 1e-300 s, 10 years\) ages nothing that a table resolves$", line)


def test_a_shift_just_under_a_microvolt_is_named_and_one_at_it_is_not():
    profile = nbti.load_profile("period-1e-300", folder=PROFILES)
    assert nbti.shift_remarks(0.999999e-6, profile) and not nbti.shift_remarks(1e-6, profile)


# A corner outside the range, in the shift and the netlists

def test_shift_and_netlists_at_a_hot_corner_name_it(threshold, monkeypatch, tmp_path, capsys):
    original = config.corners
    monkeypatch.setattr(config, "corners", lambda: original(CASES / "corners" / "hot.toml"))
    monkeypatch.setattr(cells, "NETLISTS", tmp_path)
    corner = CORNER.format("tt_150C_1v80")
    assert cli.main(["shift", "--corner", "tt_150C_1v80", "--flavours", "01v8"]) == 0
    assert capsys.readouterr().out.rstrip().endswith(f"; {corner}")
    assert cli.main(["netlists", "--corner", "tt_150C_1v80", "--cells", "arbti_inv_01v8"]) == 0
    assert capsys.readouterr().out.rstrip().endswith(f"; {corner}")
    for name in ("tt_150C_1v80", "tt_150C_1v80_nbti10y"):
        assert corner in (tmp_path / name / "arbti_inv_01v8.sp").read_text().splitlines()[0]


def test_the_derates_report_needs_the_inverters_of_the_paths_report(scripts, monkeypatch, tmp_path, capsys):
    _, report_derates, reports = scripts
    (reports / "derate-tt_025C_1v80.json").write_text(json.dumps({"corner": "tt_025C_1v80", "profile": "ten-year-105C",
                                                                  "parameter_set": "rd-predictive", "libraries": {}}))
    (reports / "paths-tt_025C_1v80.json").write_text(json.dumps({"bound_percent": 10, "chain": {}}))
    monkeypatch.setattr(sys, "argv", ["report_derates", "--run", "a test", "--out", str(tmp_path / "report.md")])
    assert report_derates.main() == 1
    assert "holds no single inverters" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
