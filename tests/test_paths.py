import json
from pathlib import Path

import pytest

from arbti import characterise, config, paths

CASES = Path(__file__).parent / "cases" / "paths"


# OpenSTA with and without the derates

def test_opensta_applies_each_derate_to_its_own_edge(tmp_path):
    # 0.120 ns rising output under -fall 1.25, 0.080 ns falling output under -rise 0.99
    found = paths.sta_delays(CASES / "two_edges.lib", CASES / "two_edges.sdc", "edge_inverter", 0.05, 0.01, tmp_path)
    assert found["rise"] == pytest.approx(0.150, abs=1e-6)
    assert found["fall"] == pytest.approx(0.0792, abs=1e-6)


def test_opensta_without_derates_gives_the_table(tmp_path):
    found = paths.sta_delays(CASES / "two_edges.lib", None, "edge_inverter", 0.05, 0.01, tmp_path)
    assert found == {"rise": pytest.approx(0.120, abs=1e-6), "fall": pytest.approx(0.080, abs=1e-6)}


@pytest.mark.parametrize("missing", ["liberty", "sdc"])
def test_a_missing_liberty_or_sdc_fails(tmp_path, missing):
    liberty = tmp_path / "absent.lib" if missing == "liberty" else CASES / "two_edges.lib"
    sdc = tmp_path / "absent.sdc" if missing == "sdc" else CASES / "two_edges.sdc"
    with pytest.raises(paths.PathError, match="absent"):
        paths.sta_delays(liberty, sdc, "edge_inverter", 0.05, 0.01, tmp_path)


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(paths.sta.StaError):
        paths.sta_delays(CASES / "two_edges.lib", None, "nokit_inverter", 0.05, 0.01, tmp_path)


# The bound

@pytest.mark.parametrize("timed, simulated, within", [
    (110.0, 100.0, True), (90.0, 100.0, True), (110.01, 100.0, False), (89.99, 100.0, False),
])
def test_the_path_bound_is_ten_percent_either_way(timed, simulated, within):
    comparison = paths.Comparison("arbti_inv_01v8", "rise", 0.02, 0.004, timed, simulated)
    assert comparison.within is within


# The derate's domain

def table(rise, fall):
    return {"arcs": [{"related_pin": "A", "index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.1],
                      "cell_rise": rise, "cell_fall": fall}]}


# Corners all differ; the fresh delay crosses the slew inside the last slew interval
RISE = [[0.012, 0.030, 0.200], [0.050, 0.070, 0.260], [0.600, 0.800, 1.400]]
FALL = [[0.013, 0.028, 0.150], [0.045, 0.060, 0.220], [0.560, 0.760, 1.300]]


@pytest.mark.parametrize("slew, load, inside", [
    (0.02, 0.004, True),     # off the grid in both axes, first intervals
    (0.5, 0.05, True),       # last interval of both axes
    (0.9, 0.002, False),     # last slew interval, fresh fall below the slew
])
def test_a_point_is_inside_the_domain_only_where_every_delay_reaches_its_slew(slew, load, inside):
    assert paths.inside_domain(table(RISE, FALL), slew, load) is inside


def test_a_point_outside_the_domain_fails_with_its_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "TABLES", tmp_path)
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    content = dict(table(RISE, FALL), cell="arbti_inv_01v8", output="Y", corner="tt_025C_1v80", runs={})
    content["arcs"][0].update(timing_sense="negative_unate", sides={"cell_rise": [], "cell_fall": []})
    (folder / "arbti_inv_01v8.json").write_text(json.dumps(content))
    with pytest.raises(paths.PathError, match="arbti_inv_01v8: 0.9 ns into 0.002 pF lies outside"):
        paths.check_inverters([("01v8", config.corner("tt_025C_1v80"), "tt_025C_1v80_nbti10y", tmp_path / "a.lib",
                                tmp_path / "a.sdc", {})], tmp_path, points=((0.02, 0.004), (0.9, 0.002)))


# Each Liberty and SDC that a run gives OpenSTA, read before the run

def way(name, liberties, sdcs=()):
    return paths.Way(name, tuple(map(Path, liberties)), tuple(map(Path, sdcs)), "corner", True, False)


CHAIN_WAYS = [way("aged", ["aged/x.lib", "aged/y.lib"]),
              way("derated", ["fresh/x.lib", "fresh/y.lib"], ["sdc/x.sdc", "sdc/y.sdc"]),
              way("fresh", ["fresh/x.lib", "fresh/y.lib"])]
CHAIN_PAIRS = [(Path("aged/x.lib"), None), (Path("aged/y.lib"), None),
               (Path("fresh/x.lib"), Path("sdc/x.sdc")), (Path("fresh/y.lib"), Path("sdc/y.sdc"))]


@pytest.mark.parametrize("order", [1, -1])
def test_a_liberty_read_with_its_sdc_is_not_read_again_alone(order):
    assert sorted(paths.sta_inputs([], CHAIN_WAYS[::order]), key=str) == sorted(CHAIN_PAIRS, key=str)


def test_an_inverter_and_the_chain_read_a_shared_liberty_and_sdc_once():
    request = ("x", {}, "aged", Path("fresh/x.lib"), Path("sdc/x.sdc"), {})
    assert sorted(paths.sta_inputs([request], CHAIN_WAYS), key=str) == sorted(CHAIN_PAIRS, key=str)
    assert paths.sta_inputs([request], []) == [(Path("fresh/x.lib"), Path("sdc/x.sdc"))]


def test_each_pair_is_read_in_a_session_of_its_own(tmp_path):
    paths.read_inputs([(CASES / "two_edges.lib", CASES / "two_edges.sdc")], tmp_path)
    assert "derates applied: 2" in (tmp_path / "two_edges" / paths.sta.LOG).read_text()


def test_an_sdc_with_an_open_bracket_stops_the_reads(tmp_path):
    sdc = tmp_path / "open.sdc"
    sdc.write_text((CASES / "two_edges.sdc").read_text().replace("edge_inverter]", "edge_inverter", 1))
    with pytest.raises(paths.sta.StaError, match="open.sdc line 2 is not a late cell derate"):
        paths.read_inputs([(CASES / "two_edges.lib", sdc)], tmp_path / "inputs")
