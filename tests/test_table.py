import math

import pytest

from arbti.table import interpolate, slowest

# Corners 1, 4, 10 and 21 all differ, and so do the rows and columns.
SLEW = [0.01, 0.05, 0.2, 1.0]
LOAD = [0.001, 0.01, 0.1]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 5.0, 9.0],
    [6.0, 8.0, 13.0],
    [10.0, 15.0, 21.0],
]


# Interpolation

def test_on_the_grid():
    assert interpolate(SLEW, LOAD, VALUES, 0.2, 0.01) == pytest.approx(8.0, rel=1e-12)
    assert interpolate(SLEW, LOAD, VALUES, 0.01, 0.001) == pytest.approx(1.0, rel=1e-12)
    assert interpolate(SLEW, LOAD, VALUES, 1.0, 0.1) == pytest.approx(21.0, rel=1e-12)


def test_off_the_grid_in_the_first_interval():
    # dx = 0.25 between 0.01 and 0.05, dy = 1/3 between 0.001 and 0.01
    expected = 0.75 * (2 / 3) * 1 + 0.25 * (2 / 3) * 3 + 0.25 * (1 / 3) * 5 + 0.75 * (1 / 3) * 2
    assert expected == pytest.approx(23 / 12)
    assert interpolate(SLEW, LOAD, VALUES, 0.02, 0.004) == pytest.approx(23 / 12, rel=1e-12)


def test_off_the_grid_in_the_last_interval():
    # dx = 0.25 between 0.2 and 1.0, dy = 1/3 between 0.01 and 0.1
    assert interpolate(SLEW, LOAD, VALUES, 0.4, 0.04) == pytest.approx(11.5, rel=1e-12)


def test_linear_in_the_index_values_not_in_log():
    # Halfway in value between 0.2 and 1.0 is 0.6; in log it would be about 0.447.
    assert interpolate(SLEW, LOAD, VALUES, 0.6, 0.01) == pytest.approx(11.5, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (1.8, 0.01, 22.0),        # beyond the last slew: 15 + 0.8 * (15 - 8) / 0.8
    (0.0, 0.001, 0.5),        # below the first slew: 1 - 0.01 * (3 - 1) / 0.04
    (0.05, 0.19, 13.0),       # beyond the last load: 9 + 0.09 * (9 - 5) / 0.09
    (0.05, 0.0, 25 / 9),      # below the first load: 3 - 0.001 * (5 - 3) / 0.009
    (1.8, 0.19, 36.0),        # beyond both: bilinear with dx = dy = 2 on the last cell
])
def test_extrapolation_from_the_end_interval(x, y, expected):
    assert interpolate(SLEW, LOAD, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_one_point_axis_is_constant_along_it():
    # 0.0055 lies halfway between the loads 0.001 and 0.01, so the row [3, 5, 9] gives 4.
    assert interpolate([0.1], LOAD, [VALUES[1]], 5.0, 0.0055) == pytest.approx(4.0, rel=1e-12)


# Table errors

@pytest.mark.parametrize("index_1, index_2, values, message", [
    (SLEW, LOAD, [row[:2] for row in VALUES], "4 x 2"),
    (SLEW, LOAD, VALUES[:3], "3 x 3"),
    (SLEW, LOAD, [VALUES[0], VALUES[1][:2], VALUES[2], VALUES[3]], "row 1"),
    (SLEW, [], VALUES, "index_2"),
    ([0.01, 0.05, 0.05, 1.0], LOAD, VALUES, "strictly increasing"),
    ([0.01, 0.2, 0.05, 1.0], LOAD, VALUES, "strictly increasing"),
    (SLEW, [0.001, math.nan, 0.1], VALUES, "NaN"),
    (SLEW, LOAD, [VALUES[0], [3.0, math.nan, 9.0], VALUES[2], VALUES[3]], "NaN"),
])
def test_bad_tables_fail(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message):
        interpolate(index_1, index_2, values, 0.1, 0.005)


def test_nan_lookup_point_fails():
    with pytest.raises(ValueError, match="NaN"):
        interpolate(SLEW, LOAD, VALUES, math.nan, 0.005)
    with pytest.raises(ValueError, match="NaN"):
        interpolate(SLEW, LOAD, VALUES, 0.1, math.nan)


# Slowest side state

LOW = [[1.0, 7.0], [4.0, 2.0]]
HIGH = [[3.0, 5.0], [4.5, 1.0]]


@pytest.mark.parametrize("order", [("B=0", "B=1"), ("B=1", "B=0")])
def test_slowest_takes_the_larger_whichever_comes_first(order):
    tables = {"B=0": LOW, "B=1": HIGH}
    worst, labels = slowest({label: tables[label] for label in order})
    assert worst == [[3.0, 7.0], [4.5, 2.0]]
    assert labels == [["B=1", "B=0"], ["B=1", "B=0"]]


def test_slowest_of_one_state_is_that_state():
    worst, labels = slowest({"B=1": HIGH})
    assert worst == HIGH
    assert labels == [["B=1", "B=1"], ["B=1", "B=1"]]


def test_slowest_of_no_state_fails():
    with pytest.raises(ValueError, match="no side state"):
        slowest({})


@pytest.mark.parametrize("other", [
    [[3.0, 5.0, 6.0], [4.5, 1.0, 2.0]],
    [[3.0, 5.0]],
    [[3.0, 5.0], [4.5]],
])
def test_slowest_of_different_shapes_fails(other):
    with pytest.raises(ValueError):
        slowest({"B=0": LOW, "B=1": other})


def test_slowest_with_nan_fails():
    with pytest.raises(ValueError, match="NaN"):
        slowest({"B=0": LOW, "B=1": [[3.0, math.nan], [4.5, 1.0]]})
