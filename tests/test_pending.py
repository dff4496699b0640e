from pathlib import Path

import pytest

from arbti import pending

CASES = Path(__file__).parent / "cases" / "pending"


# Reading the list

def test_rows_are_read_and_comments_and_blank_lines_ignored():
    rows = pending.read(CASES / "open.pending")
    assert rows == {
        "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present": "between points of the fresh inverter miss by 2.3 ps",
        "unbuilt:flavour/01v8_lvt": "the lvt flavour has no netlists yet",
        "kitcells:liberty:sky130_fd_sc_hd__inv_2/ss_100C_1v60/present": "kit cells are characterised at tt only",
    }


def test_the_project_list_reads_without_accuracy_gates():
    assert pending.accuracy_rows(pending.read()) == []


def test_a_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match=r"no_reason.pending:2: .* gives no reason"):
        pending.read(CASES / "no_reason.pending")


def test_a_key_without_a_colon_fails():
    with pytest.raises(pending.PendingError, match=r"no_colon.pending:2: key 'arbti-liberty'"):
        pending.read(CASES / "no_colon.pending")


@pytest.mark.parametrize("name, key", [
    ("empty_name", ":reference"),
    ("empty_check", "kitcells:"),
    ("empty_item", "kitcells:reference:"),
])
def test_a_key_with_an_empty_part_fails(name, key):
    with pytest.raises(pending.PendingError, match=rf"{name}.pending:3: key '{key}' is not NAME:CHECK"):
        pending.read(CASES / f"{name}.pending")


def test_a_repeated_key_fails():
    with pytest.raises(pending.PendingError, match=r"twice.pending:3: .* stands twice"):
        pending.read(CASES / "twice.pending")


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_an_empty_list_has_no_rows(tmp_path):
    (tmp_path / "pending").write_text("")
    assert pending.read(tmp_path / "pending") == {}


# Unreadable lists

def test_a_list_that_is_not_utf8_fails_with_its_path_and_line():
    with pytest.raises(pending.PendingError, match=r"not_utf8.pending:3: .*not UTF-8"):
        pending.read(CASES / "not_utf8.pending")


def test_a_folder_given_as_the_list_fails(tmp_path):
    folder = tmp_path / "pending"
    folder.mkdir()
    with pytest.raises(pending.PendingError, match=rf"{folder}: .*is a folder"):
        pending.read(folder)


def test_a_list_that_cannot_be_opened_fails(tmp_path, monkeypatch):
    # Tests may run as root, where a mode of 000 still reads, so the refusal is simulated.
    path = tmp_path / "pending"
    path.write_text("unbuilt:flavour/01v8_lvt   no netlists yet\n")

    def refuse(self):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(Path, "read_bytes", refuse)
    monkeypatch.setattr(Path, "read_text", lambda self, *args, **kwargs: refuse(self))
    with pytest.raises(pending.PendingError, match=rf"{path}: .*cannot be read.*Permission denied"):
        pending.read(path)


# Rows name one item

@pytest.mark.parametrize("name, key", [
    ("pattern_kitcells", "kitcells:*"),
    ("pattern_reference", "kitcells:ref*"),
    ("pattern_liberty", "arbti:liberty:*"),
    ("pattern_fit", "fit:*"),
    ("pattern_heldout", "fit:held*"),
    ("pattern_question", "arbti:liberty:arbti_inv_01v8/tt_025C_1v8?/present"),
    ("pattern_bracket", "arbti:liberty:arbti_nor[2]_01v8/tt_025C_1v80/present"),
])
def test_a_pattern_row_is_refused_with_its_line(name, key):
    with pytest.raises(pending.PendingError) as error:
        pending.read(CASES / f"{name}.pending")
    assert f"{name}.pending:3: key '{key}'" in str(error.value)
    assert "pattern" in str(error.value)


def test_covers_names_exact_keys():
    rows = pending.read(CASES / "open.pending")
    for key in rows:
        assert pending.covers(rows, key)


@pytest.mark.parametrize("key", [
    "arbti:liberty:arbti_inv_01v8_hvt/tt_025C_1v80/present",
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80_nbti10y/present",
    "arbti:liberty:arbti_nand2_01v8/tt_025C_1v80/present",
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present/extra",
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/presen",
    "kitcells:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present",
    "unbuilt:flavour/01v8_hvt",
    "unbuilt:flavour/01v8_lvt_x",
])
def test_a_key_just_outside_a_row_is_not_covered(key):
    assert not pending.covers(pending.read(CASES / "open.pending"), key)


def test_a_pattern_given_directly_covers_nothing():
    rows = {"arbti:liberty:*": "cells left out of the library", "fit:held*": "ratio misses",
            "kitcells:ref*": "kit median at 31 %"}
    assert not pending.covers(rows, "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present")
    assert not pending.covers(rows, "kitcells:reference")
    assert not pending.covers(rows, "fit:heldout")


# Accuracy gates

@pytest.mark.parametrize("key", [
    "kitcells:reference",
    "kitcells:reference:sky130_fd_sc_hd__inv_2",
    "arbti:reference",
    "arbti:arcs",
    "arbti:arcs:arbti_inv_01v8/tt_025C_1v80",
    "fit:heldout",
    "fit:heldout:01v8/rise",
    "paths:chain",
    "paths:inverters:01v8/rise",
])
def test_an_accuracy_row_is_found(key):
    assert pending.accuracy_rows({key: "misses its bound"}) == [key]


@pytest.mark.parametrize("key", [
    "kitcells:referencex",
    "kitcells:xreference",
    "kitcells:liberty:reference",
    "kitcells:arcsx",
    "arbti:liberty:arcs",
    "arbti:liberty:arbti_inv_01v8/tt_025C_1v80/present",
    "fit:heldoutx",
    "fit:heldout_pilot",
    "fit:pilot",
    "fits:heldout",
    "pathsx:chain",
    "unbuilt:paths/chain",
    "unbuilt:fit/model",
])
def test_a_key_just_outside_a_gate_is_not_found(key):
    assert pending.accuracy_rows({key: "not an accuracy gate"}) == []


@pytest.mark.parametrize("order", [1, -1])
def test_accuracy_rows_are_sorted_in_either_order(order):
    keys = ["unbuilt:flavour/01v8_lvt", "paths:chain", "kitcells:reference",
            "arbti:arcs:arbti_nor2_01v8/tt_025C_1v80", "fit:heldout"]
    rows = {key: "open" for key in keys[::order]}
    assert pending.accuracy_rows(rows) == [
        "arbti:arcs:arbti_nor2_01v8/tt_025C_1v80", "fit:heldout", "kitcells:reference", "paths:chain",
    ]


def test_an_unbuilt_row_passes():
    assert pending.accuracy_rows({"unbuilt:flavour/01v8_lvt": "no netlists yet",
                                  "kitcells:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present": "slow"}) == []


def test_leave_out_rows_are_read_by_configuration_name_whatever_their_order():
    rows = {"kit:liberty:b_1/ss/present": "x", "kit:liberty:a_1/ff/present": "x", "kit_ci:liberty:a_1/ss/present": "x",
            "kit:liberty:a_1/ss/listed": "x", "kit:arcs:a_1/ss": "x"}
    found = pending.leave_outs(rows, "kit")
    assert found == [("a_1", "ff", "kit:liberty:a_1/ff/present"), ("b_1", "ss", "kit:liberty:b_1/ss/present")]
    assert pending.leave_outs(dict(reversed(list(rows.items()))), "kit") == found
    assert pending.leave_outs({"kit:liberty:a_1/present": "x"}, "kit") == [("a_1", "", "kit:liberty:a_1/present")]
