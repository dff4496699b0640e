"""One fit per corner: a fit at one corner keeps another's, and the audit takes only its own corner's fit."""

import json
import sys
from pathlib import Path

import pytest

from arbti import cli, fit, flow
from test_cli import FRESH, build, files_of  # noqa: F401

SLOW = "ss_100C_1v60"
ALPHA = {FRESH: 1.3, SLOW: 1.5}


@pytest.fixture
def fitted(build, monkeypatch):
    """The fit command over the test's folders, with made-up measurements, models and histograms."""
    monkeypatch.setattr(fit, "FIT", build / "fit")
    monkeypatch.setattr(fit, "prepare", lambda item, folder=None: None)
    monkeypatch.setattr(cli.nbti, "device_shift", lambda *rest: type("Shift", (), {"volts": 0.165})())
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    monkeypatch.setenv("ARBTI_JOBS", "1")
    counts = {"loads": 0, "transients": 0, "analysis_s": 0.0, "cached": 0, "points": 0}
    monkeypatch.setattr(fit, "measure", lambda items, plans, *rest: ({name: ([], []) for name in items},
                                                                     {**counts, "reruns": {name: 0 for name in items}}))
    monkeypatch.setattr(fit, "read_samples", lambda path: None)
    monkeypatch.setattr(fit, "pilot_plan", lambda item: [])
    monkeypatch.setattr(fit, "sample_plan", lambda item, region: [])
    monkeypatch.setattr(fit, "domain", lambda *rest: {"made": "up"})

    def analyse(item, frame, region):
        edge = {"model": {"alpha": ALPHA[item.corner["name"]], "vth0": 0.5, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8, "k": 1.0, "cp": 0.001},
                "proof": {"worst_error": 0.001, "worst_point": "heldout/000", "misses": 0, "points": 40,
                          "bound": 0.01},
                 "corners": {"worst_error": 0.002, "worst_point": "corner/000", "misses": 0, "points": 4,
                          "bound": 0.01}, "published": True}
        return {"flavour": item.flavour, "corner": item.corner["name"], "edges": {"rise": edge, "fall": edge}}

    def histograms(summary, folder, corner):
        for edge in fit.EDGES:
            path = fit.histogram_path(folder, corner, summary["flavour"], edge)
            path.write_text(f"{summary['flavour']} {edge} at {corner}\n")

    monkeypatch.setattr(fit, "analyse", analyse)
    monkeypatch.setattr(fit, "plot_errors", histograms)
    return build


def of_corner(folder, corner):
    return {path: text for path, text in files_of(folder).items() if corner in str(path.relative_to(folder))}


def summary_text(corner, entry_corner, flavour="01v8"):
    edge = {"model": {"k": 1.0, "cp": 0.001, "vth0": 0.5, "alpha": 1.3, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8}, "published": True}
    return json.dumps({"corner": corner, "flavours": {flavour: {"corner": entry_corner, "run": "r1",
                                                                 "edges": {"rise": edge, "fall": edge}}},
                       "failures": {}})


# A fit at one corner keeps another's

def test_a_fit_at_ss_leaves_the_tt_fit_byte_for_byte(fitted):
    assert cli.main(["fit", "--flavours", "01v8,01v8_lvt"]) == 0
    kept = of_corner(fitted, FRESH)
    assert fit.summary_path(flow.REPORTS, FRESH) in kept
    assert fit.FIT / FRESH / "01v8" / "samples.csv" in kept
    assert fit.histogram_path(flow.REPORTS, FRESH, "01v8", "rise") in kept

    assert cli.main(["fit", "--corner", SLOW, "--flavours", "01v8"]) == 0
    assert of_corner(fitted, FRESH) == kept
    slow = fit.read_summary(fit.summary_path(flow.REPORTS, SLOW))
    assert slow["corner"] == SLOW and list(slow["flavours"]) == ["01v8"]
    assert slow["flavours"]["01v8"]["corner"] == SLOW
    assert slow["flavours"]["01v8"]["edges"]["rise"]["model"]["alpha"] == ALPHA[SLOW]
    assert (fit.FIT / SLOW / "01v8" / "pilot.csv").is_file()
    assert fit.histogram_path(flow.REPORTS, SLOW, "01v8", "fall").is_file()


def test_a_fit_refuses_to_keep_an_entry_of_another_corner_before_it_removes_anything(fitted, capsys):
    assert cli.main(["fit", "--flavours", "01v8"]) == 0
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.write_text(summary_text(FRESH, SLOW, "01v8_lvt"))
    before = files_of(fitted)
    assert cli.main(["fit", "--flavours", "01v8"]) == 2
    error = capsys.readouterr().err
    assert f"{path}: the fit of 01v8_lvt was made at {SLOW}, not at {FRESH}" in error
    assert files_of(fitted) == before


def test_a_fit_replaces_an_entry_of_another_corner_that_it_runs_again(fitted):
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    path.write_text(summary_text(FRESH, SLOW))
    assert cli.main(["fit", "--flavours", "01v8"]) == 0
    assert fit.read_summary(path)["flavours"]["01v8"]["corner"] == FRESH


# The audit takes only its own corner's fit

@pytest.mark.parametrize("fitted_at, audited_at", [(SLOW, FRESH), (FRESH, SLOW)])
def test_the_audit_with_only_another_corners_fit_fails_naming_both(fitted, capsys, fitted_at, audited_at):
    assert cli.main(["fit", "--corner", fitted_at, "--flavours", "01v8"]) == 0
    capsys.readouterr()
    before = files_of(fitted)
    assert cli.main(["audit", "--corner", audited_at, "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert f"fit-{audited_at}.json is missing; the audit at {audited_at}" in error
    assert f"a fit of {fitted_at} does not stand in for it" in error
    assert files_of(fitted) == before


def test_the_audit_with_no_fit_fails_naming_its_corners_summary(build, capsys):
    assert cli.main(["audit", "--cells", "arbti_inv_01v8"]) == 2
    error = capsys.readouterr().err
    assert f"{fit.summary_path(flow.REPORTS, FRESH)} is missing" in error and "stand in" not in error


@pytest.mark.parametrize("base, made", [(FRESH, SLOW), (SLOW, FRESH)])
def test_the_audit_refuses_an_entry_made_at_another_corner_naming_both(build, capsys, base, made):
    path = fit.summary_path(flow.REPORTS, base)
    path.parent.mkdir(parents=True)
    path.write_text(summary_text(base, made))
    assert cli.main(["audit", "--corner", base, "--cells", "arbti_inv_01v8"]) == 2
    assert f"{path}: the fit of 01v8 was made at {made}, not at {base}" in capsys.readouterr().err


@pytest.mark.parametrize("made, refused", [("tt_025C_3v30", False), (FRESH, True)])
def test_the_audit_takes_a_flavours_entry_at_its_own_supplys_corner(build, capsys, made, refused):
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    path.write_text(summary_text(FRESH, made, "g5v0d10v5"))
    assert cli.main(["audit", "--cells", "arbti_inv_g5v0d10v5"]) == 2
    error = capsys.readouterr().err
    assert ("was made at tt_025C_1v80, not at tt_025C_3v30" in error) == refused
    # An entry that passes goes on to the netlists, which this test never wrote
    assert ("arbti_inv_g5v0d10v5.sp is missing" in error) != refused


@pytest.mark.parametrize("named, recorded", [(FRESH, SLOW), (SLOW, FRESH)])
def test_a_summary_recording_another_corner_than_its_name_fails_the_audit_and_the_fit(fitted, capsys, named,
                                                                                      recorded):
    path = fit.summary_path(flow.REPORTS, named)
    path.parent.mkdir(parents=True)
    path.write_text(summary_text(recorded, recorded))
    before = files_of(fitted)
    for argv in (["audit", "--corner", named, "--cells", "arbti_inv_01v8"],
                 ["fit", "--corner", named, "--flavours", "01v8_lvt"]):
        assert cli.main(argv) == 2
        assert f"{path}: the fit summary records corner {recorded}, but its name gives {named}" \
            in capsys.readouterr().err
        assert files_of(fitted) == before


# The pending rows of a fit belong to its corner

def test_a_passing_fit_at_ss_leaves_the_tt_row_and_a_tt_row_covers_no_ss_miss():
    rows = {"fit:model:01v8/tt_025C_1v80/rise": "worst held-out error +0.0123"}
    assert flow.fit_rows({}, {"01v8": SLOW}, rows) == ([], [])
    misses = {"fit:model:01v8/ss_100C_1v60/rise": "worst held-out error +0.0150"}
    assert flow.fit_rows(misses, {"01v8": SLOW}, rows) == (["fit:model:01v8/ss_100C_1v60/rise"], [])


def test_a_fit_row_that_names_no_corner_is_stale_for_a_flavour_fitted():
    rows = {"fit:model:01v8/rise": "worst held-out error +0.0123", "fit:model:01v8_lvt/rise": "not run here"}
    assert flow.fit_rows({}, {"01v8": FRESH}, rows) == ([], ["fit:model:01v8/rise"])


def test_a_left_out_edge_is_keyed_by_the_flavours_own_corner(fitted, monkeypatch, capsys):
    def missed(item, frame, region):
        edge = {"model": {"alpha": 1.3, "vth0": 0.5, "sensitivity": 1.2, "decay": 1.5, "curvature": 1.2, "curvature_slope": 0.0, "vdd_ref": 1.8, "k": 1.0, "cp": 0.001},
                "proof": {"worst_error": 0.0077, "worst_point": "heldout/000", "misses": 0, "points": 40,
                          "bound": 0.01},
                "corners": {"worst_error": 0.0123, "worst_point": "corner/000", "misses": 1, "points": 4,
                            "bound": 0.01}, "published": False}
        return {"flavour": item.flavour, "corner": item.corner["name"], "edges": {"rise": edge}}

    monkeypatch.setattr(fit, "analyse", missed)
    assert cli.main(["fit", "--corner", SLOW, "--flavours", "g5v0d10v5"]) == 1
    err = capsys.readouterr().err
    assert "fit:model:g5v0d10v5/ss_100C_3v00/rise is left out" in err
    assert "at the domain's corners +0.0123" in err


# The fit report

@pytest.fixture
def report_fit(monkeypatch, tmp_path):
    monkeypatch.syspath_prepend(str(Path(__file__).resolve().parent.parent / "scripts"))
    import report_fit
    monkeypatch.setattr(report_fit, "ROOT", tmp_path)
    (tmp_path / "build" / "reports").mkdir(parents=True)
    return report_fit


@pytest.mark.parametrize("corner", [FRESH, SLOW])
def test_the_fit_report_fails_on_a_missing_summary_of_its_corner(report_fit, monkeypatch, tmp_path, corner):
    other = SLOW if corner == FRESH else FRESH
    (tmp_path / "build" / "reports" / f"fit-{other}.json").write_text(summary_text(other, other))
    monkeypatch.setattr(sys, "argv", ["report_fit", "--corner", corner, "--run", "a test",
                                      "--out", str(tmp_path / "fit.md")])
    with pytest.raises(SystemExit, match=f"fit-{corner}.json: the fit summary is missing"):
        report_fit.main()
    assert not (tmp_path / "fit.md").exists()


def test_the_fit_report_fails_on_a_summary_recording_another_corner(report_fit, monkeypatch, tmp_path):
    (tmp_path / "build" / "reports" / f"fit-{FRESH}.json").write_text(summary_text(SLOW, SLOW))
    monkeypatch.setattr(sys, "argv", ["report_fit", "--run", "a test", "--out", str(tmp_path / "fit.md")])
    with pytest.raises(SystemExit, match=f"records corner {SLOW}, but its name gives {FRESH}"):
        report_fit.main()


def test_the_audit_refuses_a_fit_without_a_published_rising_edge_before_it_removes_its_report(build, capsys):
    path = fit.summary_path(flow.REPORTS, FRESH)
    path.parent.mkdir(parents=True)
    content = json.loads(summary_text(FRESH, FRESH))
    content["flavours"]["01v8"]["edges"]["rise"]["published"] = False
    path.write_text(json.dumps(content))
    report = flow.REPORTS / f"audit-{FRESH}.json"
    report.write_text('{"kept": true}\n')
    assert cli.main(["audit", "--cells", "arbti_inv_01v8"]) == 2
    assert "publishes no rising edge for 01v8" in capsys.readouterr().err
    assert report.read_text() == '{"kept": true}\n'
