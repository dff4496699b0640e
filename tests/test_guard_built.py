"""The slow-input guard on the written 01v8 library and its SDC (pytest -m built, after make derates)."""

from pathlib import Path

import pytest

from arbti import sta

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "tt_025C_1v80" / "arbti_01v8__tt_025C_1v80.lib"
SDC = ROOT / "build" / "sdc" / "tt_025C_1v80" / "arbti_01v8__tt_025C_1v80_nbti10y.sdc"


def timed(folder: Path, slew: float, load: float) -> list[str]:
    for path in (LIBRARY, SDC):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make derates first")
    verilog = folder / "one.v"
    verilog.write_text("module one (a, y);\n  input a;\n  output y;\n  arbti_inv_01v8 u1 (.A(a), .Y(y));\nendmodule\n")
    constraints = folder / "constraints.sdc"
    constraints.write_text("create_clock -name virtual -period 10\n"
                           f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n"
                           "set_input_delay 0 -clock virtual [get_ports a]\n"
                           "set_output_delay 0 -clock virtual [get_ports y]\n")
    return sta.slow_inputs(LIBRARY, SDC, verilog, "one", constraints, folder / "run")


def test_a_slow_input_through_the_written_inverter_is_named(tmp_path):
    found = timed(tmp_path, 1.5, 0.0005)
    assert found and all("u1 (arbti_inv_01v8)" in line and "input slew 1.5000 ns" in line for line in found)
    assert any(line.startswith("path a fall -> y rise") for line in found)


def test_a_fast_input_through_the_written_inverter_passes(tmp_path):
    assert timed(tmp_path, 0.01, 0.01) == []
