"""The kit's inv_2 at ff against the kit's own ff table (pytest -m built, after the CI sample)."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from arbti import kit, liberty, table

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_2"
OURS = ROOT / "build" / "lib" / "ff_n40C_1v95" / "arbti_sky130_fd_sc_hd__ff_n40C_1v95.lib"
SLEW, LOAD = 0.1, 0.01

# The specification's bound on the kit median of a plain netlist, here held by one entry
ENTRY_BOUND = 0.25


def rise_table(cell_group) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values of the cell_rise table of the cell's A to Y arc."""
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != "A":
                continue
            group = timing.get_groups("cell_rise")[0]
            index_1 = [float(value) for value in group.get_array("index_1")[0]]
            index_2 = [float(value) for value in group.get_array("index_2")[0]]
            return index_1, index_2, [[float(value) for value in row] for row in group.get_array("values")]
    raise AssertionError("no timing group related to pin A")


def ours() -> tuple[float, float, float]:
    """Our cell_rise entry nearest to SLEW and LOAD: slew, load and delay in ns."""
    if not OURS.is_file():
        pytest.fail(f"{OURS} is missing; run make sample first")
    library = parse_liberty(OURS.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL)
    index_1, index_2, values = rise_table(cell)
    i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - SLEW))
    j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - LOAD))
    return index_1[i], index_2[j], values[i][j]


def kits(kit_liberty: str, slew: float, load: float) -> float:
    """The kit's cell_rise of the cell at one point, interpolated in its own table."""
    group = kit.cell_group(CELL, liberty.kit_path(kit_liberty))
    cell = parse_liberty("library (kit) {\n" + group + "\n}").get_groups("cell")[0]
    index_1, index_2, values = rise_table(cell)
    return table.interpolate(index_1, index_2, values, slew, load)


def test_the_ff_entry_lies_near_the_kits_ff_table_and_far_from_its_ss_table():
    slew, load, delay = ours()
    same = kits("sky130_fd_sc_hd__ff_n40C_1v95.lib", slew, load)
    other = kits("sky130_fd_sc_hd__ss_100C_1v60.lib", slew, load)
    assert abs(delay / same - 1) <= ENTRY_BOUND, (slew, load, delay, same)
    assert abs(delay - same) < 0.5 * abs(delay - other), (slew, load, delay, same, other)
