"""The fit's files: sample CSVs and a corner's fit summary, read with checks and merged by flavour."""

import json
from pathlib import Path

import pytest

from arbti import fit

CASES = Path(__file__).parent / "cases" / "fit"


def garbled(tmp_path, old, new):
    text = (CASES / "samples.csv").read_text()
    assert old in text
    path = tmp_path / "samples.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("train,1,1.9", "train,x,1.9", r":5: column index holds 'x', not a whole number"),
    ("train,1,1.9", "train,-1,1.9", r":5: column index holds '-1', not a whole number"),
    ("train,1,1.9", ",1,1.9", r":5: column set is empty"),
    (",,,t1", ",,,", r":5: column key is empty"),
    ("0.9101,,,9.87654", "0.9101,,9.87654", r":5: the row has 17 fields, the header 18"),
])
def test_a_garbled_sample_row_names_its_line_and_column(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(fit.FitError, match=f"{path}{message}"):
        fit.read_samples(path)


def test_a_sample_row_one_entry_long_fails(tmp_path):
    path = garbled(tmp_path, ",,,t1", ",,,t1,9")
    with pytest.raises(fit.FitError, match=f"{path}:5: the row has 19 fields, the header 18"):
        fit.read_samples(path)


# The fit summary of a corner

EDGE = {"model": {"k": 1.0, "cp": 0.001, "vth0": 0.5, "alpha": 1.3, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8}, "published": True}


def entry(corner="tt_025C_1v80"):
    return {"corner": corner, "edges": {"rise": json.loads(json.dumps(EDGE)), "fall": json.loads(json.dumps(EDGE))},
            "run": "r1"}


def summary(**flavours):
    return {"corner": "tt_025C_1v80", "profile": "ten-year-105C", "parameter_set": "rd-predictive",
            "flavours": flavours, "failures": {}, "run": {"id": "r1"}, "runs": {"r1": {"id": "r1"}}}


def test_a_fit_summary_reads(tmp_path):
    path = tmp_path / "fit-tt_025C_1v80.json"
    path.write_text(json.dumps(summary(**{"01v8": entry()})))
    assert fit.read_summary(path)["flavours"]["01v8"]["run"] == "r1"


@pytest.mark.parametrize("edit, message", [
    (lambda content: content.pop("flavours"), "'flavours' is missing"),
    (lambda content: content.update(flavours=[]), "'flavours' is list, not an object"),
    (lambda content: content["flavours"]["01v8"].pop("edges"), "'flavours.01v8.edges' is missing"),
    (lambda content: content["flavours"]["01v8"]["edges"].update(rise=[]), "'flavours.01v8.edges.rise' is list"),
    (lambda content: content["flavours"]["01v8"]["edges"]["rise"].update(published="yes"),
     "'flavours.01v8.edges.rise.published' is str, not true or false"),
    (lambda content: content["flavours"]["01v8"]["edges"]["rise"].update(model={"alpha": 1.3}),
     "'flavours.01v8.edges.rise.model.k' is missing"),
    (lambda content: content["flavours"]["01v8"]["edges"]["fall"]["model"].update(sensitivity="x"),
     "'flavours.01v8.edges.fall.model.sensitivity' is str, not a number"),
    (lambda content: content["flavours"]["01v8"].pop("run"), "'flavours.01v8.run' is missing"),
    (lambda content: content.pop("corner"), "'corner' is missing"),
    (lambda content: content["flavours"]["01v8"].pop("corner"), "'flavours.01v8.corner' is missing"),
    (lambda content: content["flavours"]["01v8"].update(corner=None), "'flavours.01v8.corner' is NoneType"),
    (lambda content: content.update(failures={"01v8": 3}), "'failures.01v8' is int, not a string"),
])
def test_a_garbled_fit_summary_names_the_place(tmp_path, edit, message):
    content = summary(**{"01v8": entry()})
    edit(content)
    path = tmp_path / "fit-tt_025C_1v80.json"
    path.write_text(json.dumps(content))
    with pytest.raises(fit.FitError, match=f"{path}: {message}"):
        fit.read_summary(path)


def test_a_cut_fit_summary_names_line_and_column(tmp_path):
    path = tmp_path / "fit-tt_025C_1v80.json"
    path.write_text('{"flavours": {"01v8": ')
    with pytest.raises(fit.FitError, match=f"{path}: line 1 column 23"):
        fit.read_summary(path)


@pytest.mark.parametrize("named, recorded", [("tt_025C_1v80", "ss_100C_1v60"), ("ss_100C_1v60", "tt_025C_1v80")])
def test_a_summary_whose_recorded_corner_is_not_its_names_is_garbled(tmp_path, named, recorded):
    content = summary(**{"01v8": entry(recorded)})
    content["corner"] = recorded
    path = tmp_path / f"fit-{named}.json"
    path.write_text(json.dumps(content))
    with pytest.raises(fit.FitError, match=f"{path}: the fit summary records corner {recorded}, but its name"
                                           f" gives {named}; the summary is garbled"):
        fit.read_summary(path)


@pytest.mark.parametrize("name", ["fit.json", "fit-.json", "fit-tt_025C_1v80.txt", "audit-tt_025C_1v80.json"])
def test_a_summary_not_named_for_its_corner_fails(tmp_path, name):
    path = tmp_path / name
    path.write_text(json.dumps(summary(**{"01v8": entry()})))
    with pytest.raises(fit.FitError, match=f"{path}: a fit summary is named fit-<corner>.json"):
        fit.read_summary(path)


def test_a_missing_summary_fails(tmp_path):
    path = tmp_path / "fit-tt_025C_1v80.json"
    with pytest.raises(fit.FitError, match=f"{path}: the fit summary is missing"):
        fit.read_summary(path)


def test_the_summaries_that_stand_are_named_by_corner(tmp_path):
    for name in ("fit-tt_025C_1v80.json", "fit-ss_100C_1v60.json", "fit-tt_025C_1v80-01v8-rise.png", "fit.json"):
        (tmp_path / name).write_text("{}")
    assert fit.summary_corners(tmp_path) == ["ss_100C_1v60", "tt_025C_1v80"]


def test_an_entry_of_another_corner_or_an_unknown_flavour_fails_the_corner_check(tmp_path):
    path = tmp_path / "fit-tt_025C_1v80.json"
    content = summary(**{"01v8": entry(), "g5v0d10v5": entry("tt_025C_3v30"), "nokit": entry()})
    fit.check_corners(content, path, "tt_025C_1v80", ["01v8", "g5v0d10v5", "01v8_lvt"])
    content["flavours"]["g5v0d10v5"]["corner"] = "tt_025C_1v80"
    with pytest.raises(fit.FitError, match=f"{path}: the fit of g5v0d10v5 was made at tt_025C_1v80, not at"
                                           " tt_025C_3v30"):
        fit.check_corners(content, path, "tt_025C_1v80", ["01v8", "g5v0d10v5"])
    with pytest.raises(fit.FitError, match=f"{path}: the entry of flavour nokit cannot be placed at a corner"):
        fit.check_corners(content, path, "tt_025C_1v80", ["nokit"])


def test_a_run_of_one_flavour_replaces_its_entry_and_keeps_the_others():
    earlier = summary(**{"01v8": {"edges": {}, "run": "r1"}, "01v8_lvt": {"edges": {}, "run": "r1"},
                         "01v8_hvt": {"edges": {}, "run": "r0"}})
    earlier["failures"] = {"g5v0d10v5": "pilot grid: no domain"}
    earlier["runs"] = {"r0": {"id": "r0"}, "r1": {"id": "r1"}}
    now = summary(**{"01v8": {"edges": {}, "run": "r2"}})
    now["failures"], now["run"], now["runs"] = {"01v8_lvt": "2 sample point(s) failed"}, {"id": "r2"}, {}
    merged = fit.merged(earlier, now, ["01v8", "01v8_lvt"])
    assert {name: entry["run"] for name, entry in merged["flavours"].items()} == {"01v8": "r2", "01v8_hvt": "r0"}
    assert merged["failures"] == {"g5v0d10v5": "pilot grid: no domain", "01v8_lvt": "2 sample point(s) failed"}
    assert sorted(merged["runs"]) == ["r0", "r2"]
    assert merged["run"] == {"id": "r2"}


def test_a_merge_with_no_earlier_summary_is_the_run_itself():
    now = summary(**{"01v8": {"edges": {}, "run": "r2"}})
    now["run"], now["runs"] = {"id": "r2"}, {}
    merged = fit.merged(None, now, ["01v8"])
    assert merged["flavours"] == now["flavours"] and sorted(merged["runs"]) == ["r2"]
