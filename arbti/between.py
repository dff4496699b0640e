"""Between points worth simulating: the bilinear error predicted from a table's second differences."""

from __future__ import annotations

import math

from . import table

# A between point is simulated where SAFETY times its predicted share of the refinement bound
# reaches 1. Of the 44,204 between points that a full run of the tt cells simulated, per side
# state, 1,168 missed the bound. A factor of 2 called for 12,082 points and left 3 of the 260
# intervals that held a miss with no call, and 4 called for 20,860 and left 1 (reports/cost.md).
# The intervals left uncalled are found by the verification set or a later pass.
SAFETY = 2.0

# Centres of the cells with (i + j) % VERIFY_STRIDE == 0 are simulated whatever the prediction
# says, so that each interval of both axes is checked against a run, and so is the last cell.
VERIFY_STRIDE = 3


def midpoint(low: float, high: float) -> float:
    return float(f"{(low + high) / 2:.6g}")


def second_differences(axis: list[float], values: list[float]) -> list[float | None]:
    """The second divided difference at each inner node of an axis, None at its two ends."""
    if len(axis) != len(values):
        raise ValueError(f"{len(axis)} index values against {len(values)} table values")
    found: list[float | None] = [None] * len(axis)
    for k in range(1, len(axis) - 1):
        left = (values[k] - values[k - 1]) / (axis[k] - axis[k - 1])
        right = (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])
        found[k] = 2.0 * (right - left) / (axis[k + 1] - axis[k - 1])
    return found


def interval_errors(axis: list[float], values: list[float]) -> list[float]:
    """Predicted size of the linear-interpolation error at the middle of each interval.

    An interval takes the larger curvature of its two ends, and an end interval the curvature
    of its one inner node; an axis of two points has no curvature to go by, so its one interval
    is predicted to be infinitely wrong and always simulated.
    """
    curvature = second_differences(axis, values)
    found = []
    for i in range(len(axis) - 1):
        known = [abs(c) for c in (curvature[i], curvature[i + 1]) if c is not None]
        width = axis[i + 1] - axis[i]
        found.append(width * width / 8.0 * max(known) if known else math.inf)
    return found


def predicted(slews: list[float], loads: list[float], values: list[list[float]]) -> dict[tuple, float]:
    """Predicted bilinear error at every between point of one table, in the table's units.

    On a slew midpoint the error is the slew interval's along that load column, on a load
    midpoint the load interval's along that slew row, and at a cell centre the sum of the
    larger of each, since bilinear lookup is exact for the cross term.
    """
    table.check(slews, loads, values)
    along_slew = [interval_errors(slews, [row[j] for row in values]) for j in range(len(loads))]
    along_load = [interval_errors(loads, row) for row in values]
    found = {}
    for i in range(len(slews) - 1):
        s = midpoint(slews[i], slews[i + 1])
        for j, load in enumerate(loads):
            found[(s, load)] = along_slew[j][i]
    for i, slew in enumerate(slews):
        for j in range(len(loads) - 1):
            found[(slew, midpoint(loads[j], loads[j + 1]))] = along_load[i][j]
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            key = (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))
            found[key] = (max(along_slew[j][i], along_slew[j + 1][i])
                          + max(along_load[i][j], along_load[i + 1][j]))
    return found


def predicted_shares(slews, loads, values, percent: float, floor: float) -> dict[tuple, float]:
    """Each between point's predicted error as a share of a bound of percent or floor.

    values are in ns and the floor in ps. The reference is the table's own bilinear value there,
    the best guess at the truth before it is simulated.
    """
    found = {}
    for (s, l), error in predicted(slews, loads, values).items():
        reference = table.interpolate(slews, loads, values, s, l) * 1e3
        bound = max(percent / 100.0 * abs(reference), floor)
        found[(s, l)] = math.inf if math.isinf(error) else error * 1e3 / bound
    return found


def wanted(slews, loads, tables: list[list[list[float]]], percent: float, floor: float,
           safety: float = SAFETY) -> set[tuple]:
    """Between points whose predicted share of the bound, times the safety factor, reaches 1."""
    found = set()
    for values in tables:
        for point, share in predicted_shares(slews, loads, values, percent, floor).items():
            if safety * share >= 1.0:
                found.add(point)
    return found


def verification(slews: list[float], loads: list[float]) -> set[tuple]:
    """The fixed cell centres simulated on every pass, whatever the prediction."""
    rows, columns = len(slews) - 1, len(loads) - 1
    cells = {(i, j) for i in range(rows) for j in range(columns) if (i + j) % VERIFY_STRIDE == 0}
    if rows > 0 and columns > 0:
        cells.add((rows - 1, columns - 1))
    return {(midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])) for i, j in cells}


def switching(slews: list[float], loads: list[float], labels: list[list[str]]) -> set[tuple]:
    """Between points whose interval ends take their entry from different side states.

    labels gives, at each grid point, the state that set the table's entry. A state's own second
    differences say nothing of where another state overtakes it, so these points run in every state.
    """
    rows, columns = len(slews), len(loads)
    if len(labels) != rows or any(len(row) != columns for row in labels):
        raise ValueError(f"labels are not {rows} x {columns}")
    found = set()
    for i in range(rows - 1):
        s = midpoint(slews[i], slews[i + 1])
        for j in range(columns):
            if labels[i][j] != labels[i + 1][j]:
                found.add((s, loads[j]))
    for i in range(rows):
        for j in range(columns - 1):
            if labels[i][j] != labels[i][j + 1]:
                found.add((slews[i], midpoint(loads[j], loads[j + 1])))
    for i in range(rows - 1):
        for j in range(columns - 1):
            if len({labels[i][j], labels[i + 1][j], labels[i][j + 1], labels[i + 1][j + 1]}) > 1:
                found.add((midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])))
    return found


def interval_points(slews: list[float], loads: list[float], slew_intervals: set[int],
                    load_intervals: set[int]) -> set[tuple]:
    """Every between point that lies in the given slew or load intervals, for full checking."""
    slew_mid = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    load_mid = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    found = set()
    for i in slew_intervals:
        found |= {(slew_mid[i], load) for load in loads} | {(slew_mid[i], m) for m in load_mid}
    for j in load_intervals:
        found |= {(slew, load_mid[j]) for slew in slews} | {(m, load_mid[j]) for m in slew_mid}
    return found


def intervals_of(slews: list[float], loads: list[float], point: tuple) -> tuple[int | None, int | None]:
    """The slew and load interval whose middle a between point lies on, None for a grid line."""
    slew_mid = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    load_mid = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    s, l = point
    return (slew_mid.index(s) if s in slew_mid else None, load_mid.index(l) if l in load_mid else None)

