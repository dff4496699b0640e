"""Cells left out of a library must stand on the pending list by name."""

from arbti import cli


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
