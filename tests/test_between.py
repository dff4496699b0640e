import math

import pytest

from arbti import between

# A made-up table whose corners all differ, in ns
SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.05]
VALUES = [[0.010, 0.014, 0.025],
          [0.013, 0.018, 0.031],
          [0.020, 0.027, 0.044]]


def test_second_differences_by_hand():
    # Load column 0: slopes 0.03 and 0.035 ns/ns over a span of 0.3 ns
    found = between.second_differences(SLEWS, [row[0] for row in VALUES])
    assert found[0] is None and found[2] is None
    assert found[1] == pytest.approx(2 * (0.035 - 0.030) / 0.3)


def test_interval_errors_by_hand():
    # h^2 / 8 times the curvature 1/30 of the one inner node
    found = between.interval_errors(SLEWS, [row[0] for row in VALUES])
    assert found == pytest.approx([0.1 ** 2 / 8 / 30, 0.2 ** 2 / 8 / 30])


def test_predicted_error_at_every_kind_of_between_point_by_hand():
    found = between.predicted(SLEWS, LOADS, VALUES)

    # Slew midpoint 0.15 on load 0.02: column 1 is 0.014, 0.018, 0.027
    curvature_1 = 2 * ((0.027 - 0.018) / 0.2 - (0.018 - 0.014) / 0.1) / 0.3
    assert found[(0.15, 0.02)] == pytest.approx(0.1 ** 2 / 8 * abs(curvature_1))

    # Load midpoint 0.035 on slew 0.4: row 2 is 0.020, 0.027, 0.044 over loads 0.01, 0.02, 0.05
    curvature_row_2 = 2 * ((0.044 - 0.027) / 0.03 - (0.027 - 0.020) / 0.01) / 0.04
    assert found[(0.4, 0.035)] == pytest.approx(0.03 ** 2 / 8 * abs(curvature_row_2))

    # Centre of the last cell: the larger slew error of columns 1 and 2 plus the larger load error of rows 1 and 2
    slew_errors = [between.interval_errors(SLEWS, [row[j] for row in VALUES])[1] for j in (1, 2)]
    load_errors = [between.interval_errors(LOADS, VALUES[i])[1] for i in (1, 2)]
    assert found[(0.3, 0.035)] == pytest.approx(max(slew_errors) + max(load_errors))
    assert len(found) == 2 * 3 + 3 * 2 + 2 * 2


def test_a_plane_predicts_no_error():
    plane = [[1.0 + 2.0 * s + 3.0 * l + 5.0 * s * l for l in LOADS] for s in SLEWS]
    assert max(between.predicted(SLEWS, LOADS, plane).values()) == pytest.approx(0.0, abs=1e-12)


def test_a_two_point_axis_is_always_simulated():
    found = between.predicted([0.1, 0.2], LOADS, VALUES[:2])
    assert math.isinf(found[(0.15, 0.01)])
    assert between.wanted([0.1, 0.2], LOADS, [VALUES[:2]], 3.75, 1.5) >= {(0.15, l) for l in LOADS}


def scaled_to_share(share: float) -> list[list[float]]:
    """VALUES scaled so that the largest predicted share of a 1.5 ps floor is the given share."""
    shares = between.predicted_shares(SLEWS, LOADS, VALUES, 3.75, 1e9)
    # With a huge floor every share is error / floor, so scaling the table scales them alike
    largest = max(shares.values()) * 1e9
    factor = share * 1.5 / largest
    return [[value * factor for value in row] for row in VALUES]


@pytest.mark.parametrize("share, simulated", [(1.0001, True), (0.9999, False)])
def test_a_prediction_just_past_the_threshold_is_simulated_and_one_inside_is_not(share, simulated):
    # Small values keep the reference under 40 ps, so the 1.5 ps floor is the bound
    values = scaled_to_share(share / between.SAFETY)
    shares = between.predicted_shares(SLEWS, LOADS, values, 3.75, 1.5)
    worst = max(shares, key=shares.get)
    assert max(abs(v) for row in values for v in row) * 1e3 * 0.0375 < 1.5
    assert (worst in between.wanted(SLEWS, LOADS, [values], 3.75, 1.5)) is simulated


def test_any_table_of_several_can_ask_for_a_point():
    quiet = [[1.0 + s + l for l in LOADS] for s in SLEWS]
    loud = scaled_to_share(2.0 / between.SAFETY)
    assert between.wanted(SLEWS, LOADS, [quiet], 3.75, 1.5) == set()
    assert between.wanted(SLEWS, LOADS, [quiet, loud], 3.75, 1.5) == between.wanted(SLEWS, LOADS, [loud, quiet], 3.75, 1.5)
    assert between.wanted(SLEWS, LOADS, [quiet, loud], 3.75, 1.5)


def test_verification_covers_every_interval_and_the_last_cell():
    slews = [0.01 * 2 ** k for k in range(7)]
    loads = [0.001 * 3 ** k for k in range(7)]
    found = between.verification(slews, loads)
    places = {between.intervals_of(slews, loads, point) for point in found}
    assert {i for i, _ in places} == set(range(6))
    assert {j for _, j in places} == set(range(6))
    assert (5, 5) in places
    assert all(i is not None and j is not None for i, j in places)


def test_interval_points_cover_a_row_and_a_column():
    found = between.interval_points(SLEWS, LOADS, {1}, {0})
    assert found == {(0.3, 0.01), (0.3, 0.02), (0.3, 0.05), (0.3, 0.015), (0.3, 0.035),
                     (0.1, 0.015), (0.2, 0.015), (0.4, 0.015), (0.15, 0.015)}


def test_intervals_of_a_grid_line_point():
    assert between.intervals_of(SLEWS, LOADS, (0.15, 0.02)) == (0, None)
    assert between.intervals_of(SLEWS, LOADS, (0.4, 0.035)) == (None, 1)


def test_a_garbled_table_fails():
    with pytest.raises(ValueError):
        between.predicted(SLEWS, LOADS, [[0.01, 0.02], [0.01, 0.02, 0.03], [0.01, 0.02, 0.03]])
    with pytest.raises(ValueError):
        between.predicted(SLEWS, LOADS, [[0.01, float("nan"), 0.03]] * 3)


# Where the slowest side state changes

AXIS_SLEWS, AXIS_LOADS = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]


def test_one_state_throughout_asks_for_no_point():
    assert between.switching(AXIS_SLEWS, AXIS_LOADS, [["a"] * 3] * 3) == set()


def test_a_change_along_slew_asks_for_its_midpoint_and_the_centres_beside_it():
    labels = [["a", "a", "a"], ["a", "b", "a"], ["a", "a", "a"]]
    found = between.switching(AXIS_SLEWS, AXIS_LOADS, labels)
    s1, s2 = between.midpoint(0.01, 0.1), between.midpoint(0.1, 1.0)
    l1, l2 = between.midpoint(0.001, 0.01), between.midpoint(0.01, 0.1)
    assert found == {(s1, 0.01), (s2, 0.01), (0.1, l1), (0.1, l2), (s1, l1), (s1, l2), (s2, l1), (s2, l2)}


def test_a_change_in_the_last_interval_of_both_axes_asks_for_the_last_centre():
    labels = [["a", "a", "a"], ["a", "a", "a"], ["a", "a", "b"]]
    found = between.switching(AXIS_SLEWS, AXIS_LOADS, labels)
    s2, l2 = between.midpoint(0.1, 1.0), between.midpoint(0.01, 0.1)
    assert found == {(s2, 0.1), (1.0, l2), (s2, l2)}


def test_labels_of_another_shape_fail():
    with pytest.raises(ValueError, match="not 3 x 3"):
        between.switching(AXIS_SLEWS, AXIS_LOADS, [["a"] * 3] * 2)
