"""A run under a second profile keeps the derate of the first: the shared fresh grid only grows."""

import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from arbti import cells, characterise, cli, config, derate, flow, nbti, spice
from test_cli import FRESH, STATS, build, fake  # noqa: F401  the fake characterisation, which runs no ngspice

CASES = Path(__file__).parent / "cases" / "profiles"
SECOND = "twenty-year-125C"
SECOND_AGED = "tt_025C_1v80_nbti20y125c"
DEFAULT_AGED = "tt_025C_1v80_nbti10y"
CELL = "arbti_inv_01v8"
CORNER = config.corner(FRESH)


@pytest.fixture
def profiles(tmp_path, monkeypatch):
    """A profile folder of the test's own with the default profile and the second one."""
    folder = tmp_path / "profiles"
    folder.mkdir()
    shutil.copy(nbti.PROFILES / "ten-year-105C.toml", folder)
    shutil.copy(CASES / f"{SECOND}.toml", folder)
    original = nbti.load_profile
    monkeypatch.setattr(nbti, "PROFILES", folder)
    monkeypatch.setattr(nbti, "load_profile", lambda name, folder=folder: original(name, folder))
    return folder


# Made-up tables on the job's own grid

SCALE = {"fresh": 1.0, "nbti10y": 1.25, "nbti20y125c": 1.4}


def delay(slew, load):
    return 0.03 + 0.5 * slew + 5.0 * load


def tables_on_grid(job, variant, corner, limits):
    """The tables of an inverter on the job's grid; aged delays grow with the profile and a little
    with slew times load, so that one entry sets each derate."""
    label = "fresh" if variant.label == "fresh" else variant.corner.rsplit("_", 1)[1]
    scale = SCALE[label]
    slews, loads = list(job.slews), list(job.loads)

    def values(function):
        return [[function(slew, load) for load in loads] for slew in slews]

    rise = values(lambda s, l: delay(s, l) * scale + (0.01 * s * l if scale != 1.0 else 0.0))
    fall = values(delay)
    sides = [["-"] * len(loads) for _ in slews]
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "index_1": slews, "index_2": loads,
           "cell_rise": rise, "rise_transition": fall, "cell_fall": fall, "fall_transition": fall,
           "rise_power": fall, "fall_power": fall, "sides": {"cell_rise": sides, "cell_fall": sides},
           "side_states": ["-"]}
    runs = {f"A - {slew} {load}": hashlib.sha256(f"{variant.corner} {slew} {load}".encode()).hexdigest()
            for slew in slews for load in loads}
    leakage = [{"when": cells.when(state), "value": 0.01} for state in cells.states(["A"])]
    return {"cell": job.cell, "flavour": job.flavour, "kind": "inv", "function": "!A", "area": 3.75,
            "area_note": "made up", "inputs": ["A"], "output": "Y",
            "pins": {"A": {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}},
            "leakage": leakage, "cell_leakage_power": 0.01, "arcs": [arc], "corner": variant.corner,
            "netlist": str(variant.netlist), "runs": runs}


def refining_characterise(jobs, corner_of, limits, workers=None, report=print, observe=None):
    """Every cell converges, and the second profile's aged tables call for one slew midpoint more."""
    for job in jobs:
        if any(variant.corner == SECOND_AGED for variant in job.variants):
            job.slews = characterise.refine(job.slews, {len(job.slews) - 2})
        job.converged = True
        for variant in job.variants:
            job.worst[f"{variant.label} A - rise delay"] = (0.5, 0.1, 20.0, 0.055, 0.00275)
    return dict(STATS, rejected=[])


@pytest.fixture
def refining(fake, profiles, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", refining_characterise)
    monkeypatch.setattr(characterise, "tables_of", tables_on_grid)
    return fake


def grid(corner):
    arc = json.loads((characterise.TABLES / corner / f"{CELL}.json").read_text())["arcs"][0]
    return arc["index_1"], arc["index_2"]


def sdc(aged):
    return derate.sdc_path(FRESH, "01v8", aged).read_text()


def test_a_run_under_a_second_profile_keeps_the_derate_of_the_first(refining, capsys):
    assert cli.main(["characterise", "--cells", CELL]) == 0
    assert cli.main(["derate", "--flavours", "01v8"]) == 0
    before = sdc(DEFAULT_AGED)
    base = grid(FRESH)

    # The second profile refines the fresh grid, which both profiles share
    assert cli.main(["characterise", "--cells", CELL, "--profile", SECOND]) == 0
    said = capsys.readouterr().out
    assert cli.main(["derate", "--flavours", "01v8"]) == 0
    assert sdc(DEFAULT_AGED) == before
    assert cli.main(["derate", "--flavours", "01v8", "--profile", SECOND]) == 0
    assert f"{CELL} starts from the 7 x 7 grid of its fresh tables of run" in said
    assert len(grid(FRESH)[0]) == 8 and grid(SECOND_AGED) == grid(FRESH)
    assert grid(DEFAULT_AGED) == base

    # The grid point and both runs that the default profile's SDC names are entries of both tables
    point = re.search(r"at slew (\S+) ns, load (\S+) pF \(runs (\w+), (\w+)\)", before)
    slew, load = float(point[1]), float(point[2])
    for corner, run in ((FRESH, point[3]), (DEFAULT_AGED, point[4])):
        content = json.loads((characterise.TABLES / corner / f"{CELL}.json").read_text())
        assert slew in content["arcs"][0]["index_1"] and load in content["arcs"][0]["index_2"]
        assert content["runs"][f"A - {slew} {load}"].startswith(run)

    # The default profile run again starts from the refined grid, which only grows
    assert cli.main(["characterise", "--cells", CELL]) == 0
    assert grid(DEFAULT_AGED) == grid(FRESH) == grid(SECOND_AGED)


def test_an_aged_grid_with_points_the_fresh_grid_lacks_names_the_command_that_joins_them(refining, capsys):
    assert cli.main(["characterise", "--cells", CELL, "--profile", SECOND]) == 0

    # Fresh tables that are gone leave the default run to start from the base grid
    (characterise.TABLES / FRESH / f"{CELL}.json").unlink()
    assert cli.main(["characterise", "--cells", CELL]) == 0
    assert len(grid(FRESH)[0]) == 7 and len(grid(SECOND_AGED)[0]) == 8
    capsys.readouterr()
    assert cli.main(["derate", "--flavours", "01v8", "--profile", SECOND]) == 2
    error = capsys.readouterr().err
    assert (f"{CELL} arc A: the fresh and aged grids differ, as the aged grid under profile {SECOND} holds slews"
            in error)
    command = f"characterise --cells {CELL} --corner {FRESH} --profile {SECOND}"
    assert f"run {command} to put them on one grid" in error
    assert not derate.sdc_path(FRESH, "01v8", SECOND_AGED).exists()

    # The command named joins them
    assert cli.main(command.split()) == 0
    assert cli.main(["derate", "--flavours", "01v8", "--profile", SECOND]) == 0
    assert cli.main(["derate", "--flavours", "01v8"]) == 0


# The grid a cell starts from

@pytest.fixture
def present(tmp_path):
    """Current fresh tables of the inverter on a grid one slew finer than the base grid."""
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text("* fresh netlist\n")
    slews, loads = characterise.base_axes()
    job = characterise.CellJob(CELL, "inv", "01v8", characterise.refine(slews, {0}), loads, [])
    variant = characterise.Variant("fresh", FRESH, netlist)
    content = dict(tables_on_grid(job, variant, CORNER, None),
                   made=characterise.made_record("r1", CORNER, netlist, ngspice="ngspice-45"))
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(content))
    return path, netlist, job


def starting(path, netlist):
    expected = characterise.made_record(None, CORNER, netlist, ngspice="ngspice-45")
    return characterise.starting_axes(path, CELL, characterise.present_tables(path, CELL, FRESH), expected)


def test_current_fresh_tables_give_their_grid(present):
    path, netlist, job = present
    slews, loads, note = starting(path, netlist)
    assert (slews, loads) == (job.slews, job.loads)
    assert note == f"{CELL} starts from the 8 x 7 grid of its fresh tables of run r1"


def test_a_grid_without_a_base_point_gets_it_back(present):
    path, netlist, job = present
    content = json.loads(path.read_text())
    arc = content["arcs"][0]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
        arc[key] = [row[:-1] for row in arc[key]]
    arc["sides"] = {key: [row[:-1] for row in rows] for key, rows in arc["sides"].items()}
    arc["index_2"] = arc["index_2"][:-1]
    path.write_text(json.dumps(content))
    slews, loads, _ = starting(path, netlist)
    assert (slews, loads) == (job.slews, characterise.base_axes()[1])


def test_no_fresh_tables_give_the_base_grid_and_no_line(tmp_path):
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text("* fresh netlist\n")
    assert starting(tmp_path / f"{CELL}.json", netlist) == (*characterise.base_axes(), None)


def test_fresh_tables_older_than_their_netlist_give_the_base_grid(present):
    path, netlist, _ = present
    netlist.write_text("* fresh netlist, edited\n")
    slews, loads, note = starting(path, netlist)
    assert (slews, loads) == characterise.base_axes()
    assert note.startswith(f"{CELL} starts from the base grid, as its fresh tables are not current")
    assert "has changed since" in note


@pytest.mark.parametrize("damage", ["cut", "aged"])
def test_garbled_fresh_tables_give_the_base_grid_and_say_why(present, damage):
    path, netlist, _ = present
    if damage == "cut":
        path.write_text(path.read_text()[:200])
    else:
        path.write_text(json.dumps(dict(json.loads(path.read_text()), shifts={"mp_a": {"value": 0.1}})))
    slews, loads, note = starting(path, netlist)
    assert (slews, loads) == characterise.base_axes()
    assert note.startswith(f"{CELL} starts from the base grid, as its fresh tables do not read ({path}")


# A real run of the inverter under the default profile, then under the second one

@pytest.fixture
def real(tmp_path, profiles, monkeypatch):
    """Every output, run folder and cached point under the test's own folder."""
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "LIBRARIES", tmp_path / "lib")
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(characterise, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(cells, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(derate, "SDC", tmp_path / "sdc")
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    monkeypatch.delenv("ARBTI_CACHE", raising=False)
    monkeypatch.setattr(cli.pending, "read", lambda: {})
    return tmp_path


def named_entries(text):
    """The grid point and the two run keys that each derate of an SDC names."""
    return [(float(slew), float(load), fresh, aged) for slew, load, fresh, aged
            in re.findall(r"at slew (\S+) ns, load (\S+) pF \(runs (\w+), (\w+)\)", text)]


def test_a_real_second_profile_run_keeps_the_default_derate_and_its_sdc(real):
    assert cli.main(["characterise", "--cells", CELL]) == 0
    assert cli.main(["derate", "--flavours", "01v8"]) == 0
    before = sdc(DEFAULT_AGED)
    default_grid = grid(DEFAULT_AGED)

    # The second profile calls for index points that the default one did not
    assert cli.main(["characterise", "--cells", CELL, "--profile", SECOND]) == 0
    assert cli.main(["derate", "--flavours", "01v8"]) == 0
    assert cli.main(["sdc", "--flavours", "01v8"]) == 0
    assert sdc(DEFAULT_AGED) == before
    assert grid(FRESH) != default_grid and grid(DEFAULT_AGED) == default_grid
    assert set(default_grid[0]) <= set(grid(FRESH)[0]) and set(default_grid[1]) <= set(grid(FRESH)[1])
    assert grid(SECOND_AGED) == grid(FRESH)

    # Each derate names a grid point and runs that are entries of the fresh and the aged tables
    found = named_entries(before)
    assert len(found) == 2
    for slew, load, fresh_run, aged_run in found:
        for corner, run in ((FRESH, fresh_run), (DEFAULT_AGED, aged_run)):
            content = json.loads((characterise.TABLES / corner / f"{CELL}.json").read_text())
            assert slew in content["arcs"][0]["index_1"] and load in content["arcs"][0]["index_2"]
            assert content["runs"][f"A - {slew} {load}"].startswith(run)

    # The second profile's derate reads as well
    assert cli.main(["derate", "--flavours", "01v8", "--profile", SECOND]) == 0
    assert cli.main(["sdc", "--flavours", "01v8", "--profile", SECOND]) == 0
