"""NLDM table lookup as OpenSTA does it, and the merge of side states into the slowest table."""

from __future__ import annotations

import math
from bisect import bisect_right
from numbers import Real


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{where} is not a number ({value!r})")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{where} is NaN")
    if math.isinf(value):
        raise ValueError(f"{where} is infinite")
    return value


def _shape(values, where: str) -> tuple[int, int]:
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{where} is not a non-empty list of rows")
    width = None
    for i, row in enumerate(values):
        if not isinstance(row, (list, tuple)) or not row:
            raise ValueError(f"{where} row {i} is not a non-empty list")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"{where} row {i} has {len(row)} entries, row 0 has {width}")
        for j, value in enumerate(row):
            _number(value, f"{where}[{i}][{j}]")
    return len(values), width


def check_index(index, where: str = "index") -> None:
    """Raise ValueError unless the index is a non-empty, strictly increasing list of numbers."""
    if not isinstance(index, (list, tuple)) or not index:
        raise ValueError(f"{where} is not a non-empty list")
    points = [_number(value, f"{where}[{i}]") for i, value in enumerate(index)]
    for i in range(1, len(points)):
        if points[i] <= points[i - 1]:
            raise ValueError(f"{where} is not strictly increasing at entry {i} "
                             f"({points[i - 1]!r} then {points[i]!r})")


def check(index_1, index_2, values, where: str = "table") -> None:
    """Raise ValueError unless values is a len(index_1) x len(index_2) table of numbers."""
    check_index(index_1, f"{where} index_1")
    check_index(index_2, f"{where} index_2")
    rows, columns = _shape(values, f"{where} values")
    if (rows, columns) != (len(index_1), len(index_2)):
        raise ValueError(f"{where} values are {rows} x {columns}, "
                         f"the indices ask for {len(index_1)} x {len(index_2)}")


def _interval(index, value: float) -> tuple[int, float]:
    # OpenSTA uses the first interval below the index and the last one above it, so a point
    # outside the range extrapolates along the end interval.
    if len(index) == 1:
        return 0, 0.0
    lower = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
    low, high = index[lower], index[lower + 1]
    return lower, (value - low) / (high - low)


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear lookup at input slew x and load y, linear in the index values."""
    check(index_1, index_2, values)
    x = _number(x, "input slew")
    y = _number(y, "load")
    i, dx = _interval(index_1, x)
    j, dy = _interval(index_2, y)

    # One-point axes
    if len(index_1) == 1 and len(index_2) == 1:
        return float(values[0][0])
    if len(index_1) == 1:
        return (1 - dy) * values[0][j] + dy * values[0][j + 1]
    if len(index_2) == 1:
        return (1 - dx) * values[i][0] + dx * values[i + 1][0]

    return ((1 - dx) * (1 - dy) * values[i][j]
            + dx * (1 - dy) * values[i + 1][j]
            + dx * dy * values[i + 1][j + 1]
            + (1 - dx) * dy * values[i][j + 1])


def slowest(states: dict[str, list[list[float]]]) -> tuple[list[list[float]], list[list[str]]]:
    """Entry-wise maximum over the side states of one arc, and the state that set each entry.

    On a tie the state that comes first keeps the entry.
    """
    if not states:
        raise ValueError("no side state given")
    shape = None
    for label, values in states.items():
        this = _shape(values, f"state {label!r}")
        if shape is None:
            shape, first = this, label
        elif this != shape:
            raise ValueError(f"state {label!r} is {this[0]} x {this[1]}, "
                             f"state {first!r} is {shape[0]} x {shape[1]}")

    rows, columns = shape
    worst = [[-math.inf] * columns for _ in range(rows)]
    labels = [[""] * columns for _ in range(rows)]
    for label, values in states.items():
        for i in range(rows):
            for j in range(columns):
                if values[i][j] > worst[i][j]:
                    worst[i][j] = float(values[i][j])
                    labels[i][j] = label
    return worst, labels
