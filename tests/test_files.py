"""Output files and the checked reading of the JSON files that commands read."""

import hashlib
import re

import pytest

from arbti import files


class Refused(ValueError):
    pass


def test_a_json_file_reads(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"cells": ["arbti_inv_01v8"]}')
    assert files.read_json(path, Refused, "report") == {"cells": ["arbti_inv_01v8"]}


def test_a_missing_json_file_fails_with_its_name(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(Refused, match=f"{path}: the report is missing"):
        files.read_json(path, Refused, "report")


@pytest.mark.parametrize("text, place", [
    ('{"cells": ["arbti_inv', "line 1 column 12"),
    ('{\n "cells": [],\n "misses": {\n', "line 4 column 1"),
    ("", "line 1 column 1"),
    ('{"cells": [] } trailing', "line 1 column 16"),
])
def test_a_cut_json_file_names_its_line_and_column(tmp_path, text, place):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(Refused, match=f"{path}: {place}: .*the report is cut or garbled"):
        files.read_json(path, Refused, "report")


def test_a_json_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_bytes(b'{"cells": "\xff\xfe"}')
    with pytest.raises(Refused, match=f"{path}: .*not UTF-8"):
        files.read_json(path, Refused, "report")


def test_a_json_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"value": NaN}')
    with pytest.raises(Refused, match="NaN"):
        files.read_json(path, Refused, "report")


@pytest.mark.parametrize("value, kind, message", [
    ("text", list, "'cells' is str, not a list"),
    ([], dict, "'cells' is list, not an object"),
    (None, dict, "'cells' is NoneType, not an object"),
    (1, str, "'cells' is int, not a string"),
    (True, (int, float), "'cells' is bool, not a number"),
    ("1", (int, float), "'cells' is str, not a number"),
    (1, bool, "'cells' is int, not true or false"),
])
def test_a_field_of_the_wrong_kind_fails_naming_file_and_key(tmp_path, value, kind, message):
    with pytest.raises(Refused, match=f"{tmp_path}: {message}"):
        files.field({"cells": value}, "cells", kind, tmp_path, Refused)


def test_a_missing_field_names_its_whole_place(tmp_path):
    with pytest.raises(Refused, match=f"{tmp_path}: 'flavours.01v8.edges' is missing"):
        files.field({}, "edges", dict, tmp_path, Refused, "flavours.01v8.")
    assert files.field({"edges": {}}, "edges", dict, tmp_path, Refused) == {}
    assert files.field({"n": 2}, "n", (int, float), tmp_path, Refused) == 2


def test_the_digest_is_of_the_bytes_and_none_for_a_missing_file(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_bytes(b"* netlist\n")
    assert files.digest(path) == hashlib.sha256(b"* netlist\n").hexdigest()
    assert files.digest(tmp_path / "none.sp") is None


def test_remove_returns_only_what_existed(tmp_path):
    kept = tmp_path / "a.lib"
    kept.write_text("x")
    assert files.remove([kept, tmp_path / "b.lib"]) == [kept]
    assert not kept.exists()


def test_a_writable_folder_passes_and_is_made(tmp_path):
    folder = tmp_path / "build" / "sdc" / "tt_025C_1v80"
    files.check_writable([folder, folder])
    assert folder.is_dir() and list(folder.iterdir()) == []


def test_a_folder_where_a_file_stands_fails_naming_it(tmp_path):
    (tmp_path / "sdc").write_text("a file where a folder should be\\n")
    folder = tmp_path / "sdc" / "tt_025C_3v30"
    with pytest.raises(files.FolderError, match=f"{folder}: cannot write there"):
        files.check_writable([tmp_path, folder])


def test_a_folder_that_refuses_a_file_fails(tmp_path, monkeypatch):
    # The tests run as root, for whom a folder's mode refuses nothing, so the refusal is made here
    def refuse(prefix, dir):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(files.tempfile, "mkstemp", refuse)
    with pytest.raises(files.FolderError, match=f"{tmp_path}: cannot write there \\(Permission denied\\)"):
        files.check_writable([tmp_path])


@pytest.mark.parametrize("below", [False, True], ids=["the-file", "below-it"])
def test_a_file_where_a_folder_is_needed_is_named_as_such(tmp_path, below):
    planted = tmp_path / "cache"
    planted.write_text("a file where a folder should be\n")
    folder = planted / "points" if below else planted
    named = str(planted) if below else "it"
    with pytest.raises(files.FolderError, match=re.escape(f"{folder}: cannot write there ({named} is a file, where a"
                                                          " folder is needed); nothing was removed or simulated")):
        files.check_writable([tmp_path, folder])
    assert planted.read_text() == "a file where a folder should be\n"
