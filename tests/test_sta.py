from pathlib import Path

import pytest

from arbti import sta

CASES = Path(__file__).parent / "cases" / "sta"
FRESH = CASES / "arbti_01v8__tt_025C_1v80.lib"
FRESH_SDC = CASES / "arbti_01v8__tt_025C_1v80.sdc"
MADE_UP = CASES / "made_up.lib"
MADE_UP_SDC = CASES / "made_up.sdc"
INVERTER_DERATE = "set_timing_derate -late -cell_delay -fall 1.243712 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]"


def chain(folder: Path, cells: list[str]) -> Path:
    """Inverters in a row from port a to port y, u1 first."""
    nets = ["a"] + [f"n{k}" for k in range(1, len(cells))] + ["y"]
    lines = ["module chain (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines += [f"  {cell} u{k} (.A({nets[k - 1]}), .Y({nets[k]}));" for k, cell in enumerate(cells, 1)]
    path = folder / "chain.v"
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return path


def constraints(folder: Path, slew: float, load: float) -> Path:
    path = folder / "constraints.sdc"
    path.write_text("create_clock -name virtual -period 10\n"
                    f"set_input_transition {slew} [get_ports a]\n"
                    f"set_load {load} [get_ports y]\n"
                    "set_input_delay 0 -clock virtual [get_ports a]\n"
                    "set_output_delay 0 -clock virtual [get_ports y]\n")
    return path


def guard(folder: Path, library: Path, sdc: Path, cells: list[str], slew: float, load: float = 0.0005):
    return sta.slow_inputs(library, sdc, chain(folder, cells), "chain", constraints(folder, slew, load),
                           folder / "run")


def planted_sdc(folder: Path, *lines: str) -> Path:
    path = folder / "planted.sdc"
    path.write_text(FRESH_SDC.read_text() + "".join(line + "\n" for line in lines))
    return path


# Reading the derates

def test_a_good_library_and_sdc_read(tmp_path):
    assert sta.read_sdc(FRESH, FRESH_SDC, tmp_path) == 6
    assert (tmp_path / sta.LOG).is_file()


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(sta.StaError, match=r"the Liberty .*absent\.lib is missing"):
        sta.read_sdc(tmp_path / "absent.lib", FRESH_SDC, tmp_path)


def test_a_missing_sdc_fails(tmp_path):
    with pytest.raises(sta.StaError, match=r"the SDC .*absent\.sdc is missing"):
        sta.read_sdc(FRESH, tmp_path / "absent.sdc", tmp_path)


def test_a_derate_of_a_cell_not_in_the_library_fails_naming_its_line(tmp_path):
    line = "set_timing_derate -late -cell_delay -fall 1.200000 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8_hvt]"
    with pytest.raises(sta.StaError) as caught:
        sta.read_sdc(FRESH, planted_sdc(tmp_path, line), tmp_path)
    assert f"planted.sdc line 14 matches no cell of the libraries read: {line}" in str(caught.value)


def test_a_derate_of_the_aged_library_fails_naming_its_line(tmp_path):
    line = INVERTER_DERATE.replace("tt_025C_1v80/", "tt_025C_1v80_nbti10y/")
    with pytest.raises(sta.StaError) as caught:
        sta.read_sdc(FRESH, planted_sdc(tmp_path, line), tmp_path)
    assert f"planted.sdc line 14 matches no cell of the libraries read: {line}" in str(caught.value)


def test_a_cut_liberty_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    text = FRESH.read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(sta.StaError, match="cut.lib line"):
        sta.read_sdc(cut, FRESH_SDC, tmp_path)


def test_a_garbled_sdc_fails(tmp_path):
    line = INVERTER_DERATE[:-30]
    with pytest.raises(sta.StaError, match="planted.sdc line 14 is not a late cell derate"):
        sta.read_sdc(FRESH, planted_sdc(tmp_path, line), tmp_path)


def test_a_second_derate_of_one_cell_and_edge_fails(tmp_path):
    with pytest.raises(sta.StaError, match="line 14 derates arbti_01v8__tt_025C_1v80/arbti_inv_01v8 fall again"):
        sta.read_sdc(FRESH, planted_sdc(tmp_path, INVERTER_DERATE.replace("1.243712", "1.3")), tmp_path)


def test_an_opensta_warning_fails(tmp_path):
    sdc = tmp_path / "steep.sdc"
    sdc.write_text(INVERTER_DERATE.replace("1.243712", "2.5") + "\n")
    with pytest.raises(sta.StaError, match="derating factor greater than 2.0"):
        sta.read_sdc(FRESH, sdc, tmp_path)


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ARBTI_STA", str(tmp_path / "no-sta"))
    with pytest.raises(sta.StaError, match="no-sta' is not on PATH"):
        sta.read_sdc(FRESH, FRESH_SDC, tmp_path)


# The slow-input guard

def test_a_slow_input_into_the_inverter_names_the_path(tmp_path):
    found = guard(tmp_path, FRESH, FRESH_SDC, ["arbti_inv_01v8"], slew=1.5, load=0.0005)
    assert sorted(found) == [
        "path a fall -> y rise: u1 (arbti_inv_01v8) A fall to Y rise,"
        " input slew 1.5000 ns over fresh delay 0.1054 ns (0.1311 ns derated)",
        "path a rise -> y fall: u1 (arbti_inv_01v8) A rise to Y fall,"
        " input slew 1.5000 ns over fresh delay -0.0056 ns (-0.0056 ns derated)",
    ]


def test_a_fast_input_into_the_inverter_passes(tmp_path):
    assert guard(tmp_path, FRESH, FRESH_SDC, ["arbti_inv_01v8"], slew=0.01, load=0.01) == []


def test_a_fresh_delay_just_below_the_slew_fails_though_the_derated_one_is_above(tmp_path):
    found = guard(tmp_path, MADE_UP, MADE_UP_SDC, ["sharp_inverter"], slew=0.100)
    assert len(found) == 2
    assert all("input slew 0.1000 ns over fresh delay 0.0980 ns (0.1225 ns derated)" in line for line in found)


def test_a_fresh_delay_just_above_the_slew_passes(tmp_path):
    assert guard(tmp_path, MADE_UP, MADE_UP_SDC, ["soft_inverter"], slew=0.098) == []


def test_a_slow_first_arc_is_named_and_the_second_is_not(tmp_path):
    found = guard(tmp_path, MADE_UP, MADE_UP_SDC, ["sharp_inverter", "soft_inverter"], slew=0.100)
    assert len(found) == 2
    assert all(": u1 (sharp_inverter)" in line for line in found)


def test_a_slow_second_arc_is_named_and_the_first_is_not(tmp_path):
    found = guard(tmp_path, MADE_UP, MADE_UP_SDC, ["soft_inverter", "sharp_inverter"], slew=0.050)
    assert len(found) == 2
    assert all(": u2 (sharp_inverter)" in line for line in found)
    assert all("input slew 0.2000 ns over fresh delay 0.0980 ns" in line for line in found)


def test_the_guard_procedure_stops_a_session_naming_the_path(tmp_path):
    script = sta.timing_script(MADE_UP, MADE_UP_SDC, chain(tmp_path, ["sharp_inverter"]), "chain",
                               constraints(tmp_path, 0.100, 0.0005))
    with pytest.raises(sta.StaError, match="time these paths with the aged Liberty") as caught:
        sta.run(script + "\narbti_slow_inputs 10", tmp_path / "run")
    assert "path a rise -> y fall: u1 (sharp_inverter) A rise to Y fall" in (tmp_path / "run" / sta.LOG).read_text()


def test_the_guard_procedure_is_quiet_when_every_arc_holds(tmp_path):
    script = sta.timing_script(MADE_UP, MADE_UP_SDC, chain(tmp_path, ["soft_inverter"]), "chain",
                               constraints(tmp_path, 0.098, 0.0005))
    assert sta.run(script + "\narbti_slow_inputs 10", tmp_path / "run").strip() == ""


def test_a_design_with_no_timed_path_fails(tmp_path):
    unclocked = tmp_path / "unclocked.sdc"
    unclocked.write_text("set_input_transition 0.1 [get_ports a]\n")
    with pytest.raises(sta.StaError, match="no timed path to inspect"):
        sta.slow_inputs(MADE_UP, MADE_UP_SDC, chain(tmp_path, ["sharp_inverter"]), "chain", unclocked,
                        tmp_path / "run")


# Every line that OpenSTA prints while it reads refuses the files

def stand_in(folder: Path, monkeypatch, *lines: str) -> None:
    """A stand-in for OpenSTA that prints the lines given and exits 0."""
    path = folder / "stand-in-sta"
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    path.chmod(0o755)
    monkeypatch.setenv("ARBTI_STA", str(path))


def test_a_read_that_prints_the_count_alone_passes(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "derates applied: 6")
    assert sta.read_sdc(FRESH, FRESH_SDC, tmp_path / "run") == 6


@pytest.mark.parametrize("lines", [("derates applied: 6", "library read in 0.1 s"),
                                   ("library read in 0.1 s", "derates applied: 6")])
def test_a_line_beside_the_count_refuses_the_files(tmp_path, monkeypatch, lines):
    stand_in(tmp_path, monkeypatch, *lines)
    with pytest.raises(sta.StaError, match="printed more than the count while it read arbti_01v8__tt_025C_1v80.lib"
                                           " and arbti_01v8__tt_025C_1v80.sdc; it said:\nlibrary read in 0.1 s$"):
        sta.read_sdc(FRESH, FRESH_SDC, tmp_path / "run")


def test_two_counts_refuse_the_files(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "derates applied: 6", "derates applied: 6")
    with pytest.raises(sta.StaError, match="2 counts of the derates applied, not one"):
        sta.read_sdc(FRESH, FRESH_SDC, tmp_path / "run")


def test_a_liberty_read_alone_applies_no_derate(tmp_path):
    assert sta.read_sdc(FRESH, None, tmp_path) == 0


def test_a_count_from_a_liberty_read_alone_refuses_it(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "derates applied: 0")
    with pytest.raises(sta.StaError, match="a count of derates for arbti_01v8__tt_025C_1v80.lib alone"):
        sta.read_sdc(FRESH, None, tmp_path / "run")


def test_a_cut_liberty_read_alone_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_bytes(FRESH.read_bytes()[:3000])
    with pytest.raises(sta.StaError, match="cut.lib line"):
        sta.read_sdc(cut, None, tmp_path)
