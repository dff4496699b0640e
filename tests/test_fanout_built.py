"""The fanout stages and chains of the built paths report (pytest -m built, after make paths)."""

import json

import pytest

from arbti import cells, fanout, flow, paths

pytestmark = pytest.mark.built

REPORT = flow.REPORTS / "paths-tt_025C_1v80.json"


@pytest.fixture(scope="module")
def comparisons() -> list[dict]:
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing; run make paths first")
    report = json.loads(REPORT.read_text())
    if "fanout" not in report:
        pytest.fail(f"{REPORT} holds no fanout part; run python -m arbti paths with it")
    return report["fanout"]["comparisons"]


@pytest.mark.parametrize("flavour", flow.listed("FLAVOURS"))
@pytest.mark.parametrize("way", ["fresh", "aged"])
def test_every_stage_and_the_chain_of_each_flavour_are_within_the_bound(comparisons, flavour, way):
    found = [each for each in comparisons if each["family"] == flavour and each["way"] == way]
    groups = {each["group"] for each in found}
    wanted = {f"{cells.cell_name(kind, flavour)} {pin}" for kind in cells.KINDS for pin in cells.spec_of(kind).inputs}
    assert groups == wanted | {f"chain {flavour}"}
    assert len(found) == 2 * len(groups)
    misses = [f"{each['group']} input {each['input_edge']}: {each['error_percent']:+.2f} %"
              for each in found if abs(each["error_percent"]) > paths.PATH_PERCENT]
    assert not misses


def test_every_written_kit_cell_is_within_the_bound(comparisons):
    found = [each for each in comparisons if each["family"] == "sky130_fd_sc_hd"]
    assert {each["group"].split()[0] for each in found} >= {fanout.KIT_LOAD}
    misses = [f"{each['group']} input {each['input_edge']}: {each['error_percent']:+.2f} %"
              for each in found if abs(each["error_percent"]) > paths.PATH_PERCENT]
    assert not misses
