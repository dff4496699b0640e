from pathlib import Path

import pytest

from arbti import pending

CASES = Path(__file__).parent / "cases" / "pending"


# Reading the list

def test_rows_are_read_and_comments_and_blank_lines_ignored():
    rows = pending.read(CASES / "open.pending")
    assert rows == {
        "arbti:liberty:arbti_inv_*/tt_025C_1v80/present": "between points of the fresh inverter miss by 2.3 ps",
        "unbuilt:flavour/01v8_lvt": "the lvt flavour has no netlists yet",
        "kitcells:liberty:*/ss_100C_1v60/present": "kit cells are characterised at tt only",
    }


def test_a_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match=r"no_reason.pending:2: .* gives no reason"):
        pending.read(CASES / "no_reason.pending")


def test_a_key_without_a_colon_fails():
    with pytest.raises(pending.PendingError, match=r"no_colon.pending:2: key 'arbti-liberty'"):
        pending.read(CASES / "no_colon.pending")


def test_a_repeated_key_fails():
    with pytest.raises(pending.PendingError, match=r"twice.pending:3: .* stands twice"):
        pending.read(CASES / "twice.pending")


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_an_empty_list_has_no_rows(tmp_path):
    (tmp_path / "pending").write_text("")
    assert pending.read(tmp_path / "pending") == {}


# Patterns

def test_covers_with_patterns():
    rows = pending.read(CASES / "open.pending")
    assert pending.covers(rows, "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present")
    assert pending.covers(rows, "arbti:liberty:arbti_inv_01v8_hvt/tt_025C_1v80/present")
    assert pending.covers(rows, "kitcells:liberty:sky130_fd_sc_hd__inv_2/ss_100C_1v60/present")
    assert pending.covers(rows, "unbuilt:flavour/01v8_lvt")


@pytest.mark.parametrize("key", [
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80_nbti10y/present",
    "arbti:liberty:arbti_nand2_01v8/tt_025C_1v80/present",
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present/extra",
    "kitcells:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present",
    "unbuilt:flavour/01v8_hvt",
    "unbuilt:flavour/01v8_lvt_x",
])
def test_a_key_just_outside_a_pattern_is_not_covered(key):
    assert not pending.covers(pending.read(CASES / "open.pending"), key)


# Accuracy gates

def test_accuracy_rows_are_found():
    rows = {
        "kitcells:reference": "kit median at 31 %",
        "kitcells:reference:sky130_fd_sc_hd__mux2i_1": "one cell far off",
        "fit:heldout": "ratio misses by 0.012",
        "fit:heldout:01v8/rise": "one flavour misses",
        "paths:chain": "chain 12 % off OpenSTA",
        "unbuilt:flavour/01v8_lvt": "the lvt flavour has no netlists yet",
    }
    assert pending.accuracy_rows(rows) == [
        "fit:heldout", "fit:heldout:01v8/rise", "kitcells:reference",
        "kitcells:reference:sky130_fd_sc_hd__mux2i_1", "paths:chain",
    ]


def test_an_unbuilt_row_passes():
    assert pending.accuracy_rows({"unbuilt:flavour/01v8_lvt": "no netlists yet",
                                  "kitcells:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present": "slow"}) == []


@pytest.mark.parametrize("key", ["fit:*", "fit:held*"])
def test_a_pattern_row_that_covers_an_accuracy_gate_is_found(key):
    rows = {key: "the fit is still being tuned"}
    assert pending.covers(rows, "fit:heldout")
    assert pending.accuracy_rows(rows) == [key]
