"""The command line: cells left out must be listed, and a run leaves no stale output behind."""


import pytest

from arbti import cells, characterise, cli, config, spice


# Cells left out of a library

def test_unlisted_miss_is_reported():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    assert cli.unlisted_misses(misses, {}) == ["arbti:liberty:arbti_nor2_01v8/tt_025C_1v80_nbti10y/present"]


def test_listed_miss_passes_by_name_and_a_pattern_covers_nothing():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    by_name = {"arbti:liberty:arbti_nor2_01v8/tt_025C_1v80_nbti10y/present": "misses by 3 ps"}
    by_pattern = {"arbti:liberty:arbti_nor2_01v8/*/present": "misses by 3 ps"}
    assert cli.unlisted_misses(misses, by_name) == []
    assert len(cli.unlisted_misses(misses, by_pattern)) == 1


def test_row_for_another_corner_does_not_cover():
    misses = {"arbti_nor2_01v8/tt_025C_1v80_nbti10y": "between points miss by 3 ps"}
    rows = {"arbti:liberty:arbti_nor2_01v8/tt_025C_1v80/present": "misses"}
    assert len(cli.unlisted_misses(misses, rows)) == 1


# Corners

def test_a_made_up_aged_corner_fails(capsys):
    assert cli.main(["shift", "--corner", "tt_025C_1v80_nbtinokit", "--flavours", "01v8"]) == 2
    assert "unknown corner 'tt_025C_1v80_nbtinokit'" in capsys.readouterr().err


# Outputs of an earlier run

@pytest.fixture
def build(tmp_path, monkeypatch):
    """Output folders of a test's own, and shifts that need no ngspice run."""
    monkeypatch.setattr(cli, "LIBRARIES", tmp_path / "lib")
    monkeypatch.setattr(cli, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(characterise, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    shift = {"value": 0.165, "comment": "dvth 0.165 V (made up for the test)", "pin": "A"}
    monkeypatch.setattr(cli, "aged_shifts", lambda cell, *rest: {
        device: dict(shift, pin=pin) for device, pin in cells.KINDS[cells.split_name(cell)[0]].pmos.items()})
    return tmp_path


def stale_outputs(names, base="tt_025C_1v80"):
    found = cli.outputs(names, base, {cell: {"name": base} for cell in names}, "nbti10y")
    for path in found:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left by an earlier run\n")
    return found


def test_the_outputs_of_a_run_are_every_file_it_writes(build):
    names = ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_inv_g5v0d10v5"]
    corner_of = {cell: config.corner_for("tt_025C_1v80", config.flavour(cells.split_name(cell)[1])["supply"])
                 for cell in names}
    found = cli.outputs(names, "tt_025C_1v80", corner_of, "nbti10y")
    names = sorted(path.relative_to(build).as_posix() for path in found)
    assert names == [
        "lib/tt_025C_1v80/arbti_01v8__tt_025C_1v80.lib",
        "lib/tt_025C_1v80_nbti10y/arbti_01v8__tt_025C_1v80_nbti10y.lib",
        "lib/tt_025C_3v30/arbti_g5v0d10v5__tt_025C_3v30.lib",
        "lib/tt_025C_3v30_nbti10y/arbti_g5v0d10v5__tt_025C_3v30_nbti10y.lib",
        "netlists/tt_025C_1v80/arbti_inv_01v8.sp",
        "netlists/tt_025C_1v80/arbti_nand2_01v8.sp",
        "netlists/tt_025C_1v80_nbti10y/arbti_inv_01v8.sp",
        "netlists/tt_025C_1v80_nbti10y/arbti_nand2_01v8.sp",
        "netlists/tt_025C_3v30/arbti_inv_g5v0d10v5.sp",
        "netlists/tt_025C_3v30_nbti10y/arbti_inv_g5v0d10v5.sp",
        "reports/characterise-tt_025C_1v80.json",
        "tables/tt_025C_1v80/arbti_inv_01v8.json",
        "tables/tt_025C_1v80/arbti_nand2_01v8.json",
        "tables/tt_025C_1v80_nbti10y/arbti_inv_01v8.json",
        "tables/tt_025C_1v80_nbti10y/arbti_nand2_01v8.json",
        "tables/tt_025C_3v30/arbti_inv_g5v0d10v5.json",
        "tables/tt_025C_3v30_nbti10y/arbti_inv_g5v0d10v5.json",
    ]


def test_a_failed_run_leaves_no_earlier_liberty_or_table(build, monkeypatch, capsys):
    names = ["arbti_inv_01v8", "arbti_nand2_01v8"]
    stale = stale_outputs(names)

    def crash(*arguments, **named):
        raise spice.SpiceError("ngspice ended with -9")

    monkeypatch.setattr(characterise, "characterise", crash)
    assert cli.main(["characterise", "--cells", ",".join(names)]) == 2
    assert "ngspice ended with -9" in capsys.readouterr().err

    # The netlists of this run are written again before the sweeps; nothing else of it is left
    left = [path for path in stale if path.exists()]
    assert all(path.suffix == ".sp" for path in left)
    assert all("left by an earlier run" not in path.read_text() for path in left)


def test_a_cell_left_out_does_not_keep_its_earlier_tables(build, monkeypatch, capsys):
    names = ["arbti_inv_01v8"]
    stale_outputs(names)

    def every_run_fails(jobs, *arguments, **named):
        for job in jobs:
            job.failure = "point p0: no value for d_r"
        return {"loads": 0, "transients": 0, "analysis_s": 0.0, "sweep_wall_s": 0.0, "cached": 0,
                "points": 0, "failed": 0, "rejected": [], "wall_s": 0.0, "workers": 1}

    monkeypatch.setattr(characterise, "characterise", every_run_fails)
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8"]) == 1
    assert "left out arbti_inv_01v8/tt_025C_1v80 (NOT LISTED)" in capsys.readouterr().out
    assert not (characterise.TABLES / "tt_025C_1v80" / "arbti_inv_01v8.json").exists()
    assert not cli.library_path("01v8", "tt_025C_1v80").exists()
    assert not cli.library_path("01v8", "tt_025C_1v80_nbti10y").exists()
    assert (cli.REPORTS / "characterise-tt_025C_1v80.json").exists()


def test_an_unknown_corner_removes_nothing(build):
    stale = stale_outputs(["arbti_inv_01v8"], "tt_025C_1v80_nbti10y")
    assert cli.main(["characterise", "--cells", "arbti_inv_01v8", "--corner", "tt_025C_1v80_nbti10y"]) == 2
    assert all(path.exists() for path in stale)


# Writing through a temporary name

def test_a_write_that_fails_leaves_the_old_file_and_no_part(tmp_path, monkeypatch):
    from arbti import files
    target = tmp_path / "out" / "library.lib"
    files.replace_text(target, "old\n")

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        files.replace_text(target, "new\n")
    assert target.read_text() == "old\n"
    assert sorted(path.name for path in target.parent.iterdir()) == ["library.lib"]


# The fit's rows on the pending list

def test_a_fit_miss_must_stand_on_the_list():
    misses = {"fit:model:01v8_lvt/rise": "worst held-out error +0.0123"}
    assert cli.fit_rows(misses, {"01v8_lvt"}, {}) == (["fit:model:01v8_lvt/rise"], [])
    listed = {"fit:model:01v8_lvt/rise": "worst held-out error +0.0123"}
    assert cli.fit_rows(misses, {"01v8_lvt"}, listed) == ([], [])


def test_a_fit_row_that_now_passes_is_stale():
    rows = {"fit:model:01v8/fall": "worst held-out error +0.0110", "fit:model:g5v0d10v5/rise": "not run here"}
    assert cli.fit_rows({}, {"01v8"}, rows) == ([], ["fit:model:01v8/fall"])
    assert cli.fit_rows({}, {"01v8", "g5v0d10v5"}, rows) == ([], ["fit:model:01v8/fall", "fit:model:g5v0d10v5/rise"])
