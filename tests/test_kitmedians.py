"""Kit cells' own medians against the kit's tables, and the cells a kit library leaves out."""

from pathlib import Path

import pytest

from arbti import flow, kitmedians, liberty

CASES = Path(__file__).parent / "cases" / "kitmedians"
SS, FF = "ss_100C_1v60", "ff_n40C_1v95"
INV, CLKBUF = "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_8"


@pytest.fixture
def configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(kitmedians, "SIGNOFF_RUNS", tmp_path / "signoff")
    return kitmedians.read_configuration(CASES / "two_corners.toml")


def write_reference(configuration, corner, errors: dict[str, list[float]], reverse=False):
    """signoff's per-entry report, each entry's own value a given % off a kit value of 100 ps."""
    path = configuration.reference(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["cell,arc,table,index,own_ps,kit_ps"]
    for cell, values in errors.items():
        for number, error in enumerate(values):
            lines.append(f"{cell},A->Y,cell_rise,{number},{100.0 + error},100.0")
    body = lines[1:][::-1] if reverse else lines[1:]
    path.write_text("\n".join([lines[0], *body]) + "\n")
    return path


# The bound

@pytest.mark.parametrize("percent, misses", [(25.01, True), (25.0, False), (24.99, False)])
def test_a_cell_misses_only_past_the_bound(configuration, percent, misses):
    write_reference(configuration, SS, {INV: [1.0, 2.0, 3.0], CLKBUF: [percent - 1, percent, -percent - 2]})
    found = {each.cell: each for each in kitmedians.medians(configuration, SS, [INV, CLKBUF])}
    assert found[CLKBUF].percent == pytest.approx(percent)
    assert found[CLKBUF].misses is misses
    assert not found[INV].misses and found[INV].entries == 3


@pytest.mark.parametrize("reverse", [False, True])
def test_each_cell_takes_its_own_median_in_either_order(configuration, reverse):
    write_reference(configuration, SS, {INV: [30.0, 1.0, 2.0], CLKBUF: [-40.0, 26.0, 27.0, 1.0]}, reverse)
    found = {each.cell: each.percent for each in kitmedians.medians(configuration, SS, [INV, CLKBUF])}
    assert found == pytest.approx({INV: 2.0, CLKBUF: 26.5})


# Garbled or missing reports

@pytest.mark.parametrize("text, said", [
    ("cell,table,own_ps\ninv,cell_rise,1\n", "no column kit_ps"),
    ("cell,table,own_ps,kit_ps\nsky130_fd_sc_hd__inv_2,cell_rise,fast,100\n", "is not a number"),
    ("cell,table,own_ps,kit_ps\nsky130_fd_sc_hd__inv_2,cell_rise,1,0\n", "a kit value of zero"),
    ("cell,table,own_ps,kit_ps\n", "no entry"),
])
def test_a_garbled_reference_report_fails(configuration, text, said):
    path = configuration.reference(SS)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(kitmedians.MedianError, match=said):
        kitmedians.medians(configuration, SS, [INV])


def test_a_missing_reference_report_fails(configuration):
    with pytest.raises(kitmedians.MedianError, match="is missing; run signoff"):
        kitmedians.medians(configuration, SS, [INV])


def test_a_written_cell_without_entries_or_an_entry_of_no_written_cell_fails(configuration):
    write_reference(configuration, SS, {INV: [1.0]})
    with pytest.raises(kitmedians.MedianError, match=f"no entry of {CLKBUF}"):
        kitmedians.medians(configuration, SS, [INV, CLKBUF])
    write_reference(configuration, SS, {INV: [1.0], CLKBUF: [2.0]})
    with pytest.raises(kitmedians.MedianError, match="which the library does not hold"):
        kitmedians.medians(configuration, SS, [INV])


# The pending list

def test_the_pending_list_leaves_out_a_listed_cell_at_a_corner_of_the_configuration(configuration):
    key = f"two_corners:liberty:{CLKBUF}/{SS}/present"
    assert kitmedians.left_out(configuration, {key: "26.65 %"}) == {SS: [CLKBUF], FF: []}
    assert kitmedians.left_out(configuration, {f"other:liberty:{CLKBUF}/{SS}/present": "x"}) == {SS: [], FF: []}
    for wrong in (f"two_corners:liberty:sky130_fd_sc_hd__nand3_1/{SS}/present",
                  f"two_corners:liberty:{CLKBUF}/nokit/present"):
        with pytest.raises(kitmedians.MedianError, match="names no cell and corner"):
            kitmedians.left_out(configuration, {wrong: "x"})


def test_a_miss_needs_its_row_and_a_cell_within_the_bound_loses_it(configuration):
    write_reference(configuration, SS, {INV: [1.0], CLKBUF: [26.65]})
    found = kitmedians.medians(configuration, SS, [INV, CLKBUF])
    key = f"two_corners:liberty:{CLKBUF}/{SS}/present"
    assert kitmedians.listing(found, configuration, {key: "26.65 %"}) == []
    assert "has no row" in kitmedians.listing(found, configuration, {})[0]
    inside = f"two_corners:liberty:{INV}/{SS}/present"
    assert "so the row" in kitmedians.listing(found, configuration, {key: "x", inside: "x"})[0]


# The check after the whole run

def test_the_check_fails_a_written_cell_past_the_bound(configuration, tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "LIBRARIES", tmp_path / "lib")
    monkeypatch.setattr(flow.pending, "read", lambda: {})
    monkeypatch.setattr(liberty, "cell_names", lambda path: [INV, CLKBUF])
    for corner in (SS, FF):
        path = flow.library_path("sky130_fd_sc_hd", corner)
        path.parent.mkdir(parents=True)
        path.write_text("library (stand_in) { }\n")
    write_reference(configuration, FF, {INV: [1.0], CLKBUF: [2.0]})
    write_reference(configuration, SS, {INV: [1.0], CLKBUF: [24.9]})
    said = []
    assert flow.kit_library(configuration, "check", say=said.append, warn=said.append) == 0
    write_reference(configuration, SS, {INV: [1.0], CLKBUF: [25.1]})
    assert flow.kit_library(configuration, "check", say=said.append, warn=said.append) == 1
    assert any(f"{CLKBUF} stands in" in line and "past 25 %" in line for line in said)


# Writing the libraries without their misses

@pytest.fixture
def writer(configuration, tmp_path, monkeypatch):
    """kit_library over made-up tables; each written library is recorded as its cells."""
    written = {}
    monkeypatch.setattr(flow, "LIBRARIES", tmp_path / "lib")
    monkeypatch.setattr(flow, "library_members", lambda name, corner: [INV, CLKBUF])
    monkeypatch.setattr(flow, "checked_tables", lambda cell, corner, *rest: {"cell": cell})
    monkeypatch.setattr(liberty, "kit_header", lambda path: {})
    monkeypatch.setattr(liberty, "write_library", lambda tables, header, path, *rest:
                        written.__setitem__(Path(path).parent.name, [each["cell"] for each in tables]))
    return written


def test_leave_out_writes_each_corner_without_its_misses_and_asks_for_the_row(configuration, writer, monkeypatch):
    write_reference(configuration, SS, {INV: [1.0], CLKBUF: [26.65]})
    write_reference(configuration, FF, {INV: [1.0], CLKBUF: [9.19]})
    said = []
    monkeypatch.setattr(flow.pending, "read", lambda: {})
    assert flow.kit_library(configuration, "leave-out", say=said.append, warn=said.append) == 1
    assert writer == {SS: [INV], FF: [INV, CLKBUF]}
    assert any("has no row two_corners:liberty:" in line for line in said)
    key = f"two_corners:liberty:{CLKBUF}/{SS}/present"
    monkeypatch.setattr(flow.pending, "read", lambda: {key: "26.65 %"})
    assert flow.kit_library(configuration, "leave-out", say=said.append, warn=said.append) == 0


def test_leave_out_with_every_cell_of_a_corner_past_the_bound_writes_nothing(configuration, writer, monkeypatch):
    write_reference(configuration, SS, {INV: [30.0], CLKBUF: [26.65]})
    write_reference(configuration, FF, {INV: [1.0], CLKBUF: [9.19]})
    monkeypatch.setattr(flow.pending, "read", lambda: {})
    with pytest.raises(kitmedians.MedianError, match=f"every cell of .* at {SS} misses"):
        flow.kit_library(configuration, "leave-out", say=lambda line: None)
    assert writer == {}
