"""The chain against its transistor twin on the built netlists and Liberty (pytest -m built, after make derates)."""

from pathlib import Path

import pytest

from arbti import cells, characterise, cli, flow, liberty, paths

pytestmark = pytest.mark.built

CORNER = "tt_025C_1v80"
AGED = "tt_025C_1v80_nbti10y"


def built(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make derates first")
    return path


def test_the_fresh_liberty_in_place_of_the_aged_one_misses_the_aged_chain_on_the_pmos_edge(tmp_path):
    chain = paths.read_chain()
    corner = paths.corner_of(chain, CORNER)
    flavours = list(dict.fromkeys(cells.split_name(stage.cell)[1] for stage in chain.stages))
    aged = paths.chain_ways(chain, CORNER, AGED, flow.library_path, cli.derate.sdc_path)[0]
    assert aged.name == "aged" and aged.liberties == tuple(flow.library_path(flavour, AGED) for flavour in flavours)
    swapped = paths.Way("aged", tuple(built(flow.library_path(flavour, CORNER)) for flavour in flavours), (), AGED,
                        gated=True, sdf=False)
    limits = characterise.thresholds(liberty.kit_header(liberty.kit_path(corner["kit_liberty"])))
    spef = paths.write_spef(chain, paths.read_metal(paths.techlef_path()), paths.WIRE_LENGTHS, tmp_path / "wires.spef")
    run = paths.check_chain([swapped], CORNER, limits, spef, tmp_path / "run")

    # A rising input ends in the rising output of the last cell, which its PMOS drives
    assert chain.output_edge("rise") == "rise"
    rising = [each for each in run.comparisons if each.input_edge == "rise"]
    assert len(rising) == len(paths.VARIANTS) * len(paths.CHAIN_SLEWS)
    misses = paths.chain_misses(run.comparisons)
    for each in rising:
        assert each.error_percent < -paths.PATH_PERCENT, each.line()
        named = [line for line in misses if line.startswith(
            f"arbti_chain {each.variant}, aged Liberty against the aged chain, input rise at {each.slew:g} ns: ")]
        assert len(named) == 1 and named[0].endswith("(misses 10 %)"), misses
