"""The ss and ff corners: each corner's derate beside its own Liberty, and the configurations held to
what their run builds."""

import subprocess
from pathlib import Path

import pytest

from arbti import cli, configs, derate, flow
from test_cli import FLAVOUR_01V8, build, fake  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
CASES = Path(__file__).parent / "cases" / "configs"


# Derates per corner

def test_the_derate_of_a_corner_stands_beside_its_liberty_and_never_over_another(fake):
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        assert cli.main(["characterise", "--corner", corner, "--cells", ",".join(FLAVOUR_01V8)]) == 0
        assert cli.main(["derate", "--corner", corner, "--flavours", "01v8"]) == 0
    typical = derate.sdc_path("tt_025C_1v80", "01v8", "tt_025C_1v80_nbti10y")
    before = typical.read_bytes()

    # A second ss run rewrites its own SDC only
    assert cli.main(["derate", "--corner", "ss_100C_1v60", "--flavours", "01v8"]) == 0
    slow = derate.sdc_path("ss_100C_1v60", "01v8", "ss_100C_1v60_nbti10y")
    assert slow.parent.name == "ss_100C_1v60" and flow.library_path("01v8", "ss_100C_1v60").parent.name == "ss_100C_1v60"
    assert "[get_lib_cells arbti_01v8__ss_100C_1v60/arbti_inv_01v8]" in slow.read_text()
    assert "tt_025C" not in slow.read_text()
    assert typical.read_bytes() == before
    assert "ss_100C" not in before.decode()


def test_a_corner_that_was_not_characterised_has_no_derate(fake, capsys):
    assert cli.main(["characterise", "--cells", ",".join(FLAVOUR_01V8)]) == 0
    assert cli.main(["derate", "--corner", "ff_n40C_1v95", "--flavours", "01v8"]) == 2
    assert "characterise-ff_n40C_1v95.json is missing" in capsys.readouterr().err
    assert not derate.sdc_path("ff_n40C_1v95", "01v8", "ff_n40C_1v95_nbti10y").exists()


# Configurations against their runs

def make_variable(name: str) -> str:
    done = subprocess.run(["make", "-s", "--no-print-directory", f"print-{name}"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_the_ci_sample_configurations_name_only_the_sample():
    corners = make_variable("SAMPLE_CORNERS").split()
    cells = make_variable("SAMPLE_CELLS").split(",")
    assert corners == ["ss_100C_1v60", "ff_n40C_1v95"]
    assert {"arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8", "sky130_fd_sc_hd__inv_2"} <= set(cells)
    for name in make_variable("SAMPLE_CONFIGS").split():
        assert configs.check(ROOT / name, corners, cells, "nbti10y") == [], name


@pytest.mark.parametrize("corners, names", [
    ("tt_025C_1v80", ["arbti", "arbti_hv", "kitcells"]),
    ("all", ["arbti", "arbti_hv", "kitcells", "arbti_corners", "arbti_hv_corners", "kitcells_corners"]),
])
def test_the_main_job_configurations_name_only_what_it_builds(corners, names):
    done = subprocess.run(["make", "-s", "--no-print-directory", f"CORNERS={corners}", "print-SIGNOFF_CONFIGS",
                           "print-CORNERS"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    listed, built = done.stdout.strip().splitlines()
    assert listed.split() == [f"signoff/{name}.toml" for name in names]
    for name in listed.split():
        assert configs.check(ROOT / name, built.split(), flow.DEFAULT_CELLS, "nbti10y") == [], name


def test_every_configuration_is_run_by_one_job():
    sample = make_variable("SAMPLE_CONFIGS").split()
    done = subprocess.run(["make", "-s", "--no-print-directory", "CORNERS=all", "print-SIGNOFF_CONFIGS"], cwd=ROOT,
                          capture_output=True, text=True)
    main = done.stdout.split()
    assert sorted(f"signoff/{path.name}" for path in SIGNOFF.glob("*.toml")) == sorted(main + sample)


@pytest.mark.parametrize("case, message", [
    ("ff-lvt-in-the-sample.toml", "names build/lib/ff_n40C_1v95/arbti_01v8_lvt__ff_n40C_1v95.lib, which the run"
                                  " does not build"),
    ("tt-in-the-sample.toml", "corner tt_025C_1v80 is not built by a run of ss_100C_1v60, ff_n40C_1v95"),
    ("ss-named-ff.toml", "corner ss_100C_1v60 has process 'ff', while data/corners.toml gives 'ss'"),
    ("ff-at-25C.toml", "corner ff_n40C_1v95 has temp 25, while data/corners.toml gives -40.0"),
    ("unbuilt-cell.toml", "cell sky130_fd_sc_hd__nand3_1 is not built by the run"),
    ("kit-netlist.toml", "kit cells are simulated from the kit's netlists"),
    ("own-without-netlist.toml", "own cells need netlist"),
    ("no-corner.toml", "no [[corner]]"),
    ("mixed.toml", "cell arbti_inv_01v8 stands in no library that corner ss_100C_1v60 names"),
    ("mixed.toml", "own and kit cells are simulated from different netlists"),
])
def test_a_configuration_naming_what_the_sample_does_not_build_fails(case, message):
    corners = ["ss_100C_1v60", "ff_n40C_1v95"]
    cells = ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8", "sky130_fd_sc_hd__inv_2"]
    problems = configs.check(CASES / case, corners, cells, "nbti10y")
    assert any(message in line for line in problems), problems


def test_a_garbled_configuration_fails():
    with pytest.raises(cli.config.ConfigError, match="not valid TOML"):
        configs.check(CASES / "garbled.toml", ["ss_100C_1v60"], ["arbti_inv_01v8"], "nbti10y")


def test_the_configs_command_fails_before_signoff_on_an_unbuilt_corner(capsys):
    argv = ["configs", "--corners", "ss_100C_1v60 ff_n40C_1v95", "--cells", "arbti_inv_01v8,arbti_nand2_01v8,"
            "arbti_nor2_01v8", str(CASES / "ff-lvt-in-the-sample.toml")]
    assert cli.main(argv) == 1
    assert "which the run does not build" in capsys.readouterr().err
    assert cli.main(["configs", "--corners", "nokit", str(SIGNOFF / "arbti.toml")]) == 2
    assert cli.main(["configs", "--corners", "tt_025C_1v80", str(CASES / "missing.toml")]) == 2


def test_the_configs_command_refuses_an_empty_corner_list(capsys):
    assert cli.main(["configs", "--corners", "", str(SIGNOFF / "arbti.toml")]) == 2
    assert "--corners names no corner" in capsys.readouterr().err


def test_configs_knows_a_left_out_kit_cell_and_refuses_a_row_of_no_listed_cell_or_corner(capsys):
    corners = ["ss_100C_1v60", "ff_n40C_1v95"]
    path = SIGNOFF / "kitcells_corners.toml"
    key = "kitcells_corners:liberty:sky130_fd_sc_hd__clkbuf_8/ss_100C_1v60/present"
    assert configs.check(path, corners, flow.DEFAULT_CELLS, "nbti10y", {key: "26.65 %"}) == []
    assert configs.left_out(path, {key: "26.65 %"}) == [("sky130_fd_sc_hd__clkbuf_8", "ss_100C_1v60")]
    for wrong in ("kitcells_corners:liberty:sky130_fd_sc_hd__clkbuf_8/tt_025C_1v80/present",
                  "kitcells_corners:liberty:arbti_inv_01v8/ss_100C_1v60/present"):
        problems = configs.check(path, corners, flow.DEFAULT_CELLS, "nbti10y", {wrong: "x"})
        assert any("leaves out a cell or corner" in line for line in problems), wrong
