# ------------------------------------------------------------------------------
# interp.py    Bilinear interpolation of Liberty tables
# ------------------------------------------------------------------------------

import bisect

from kuvas import KuvasError


def bilinear(index_1, index_2, values, x, y):
    """The table's value at (x, y) as OpenSTA reads a 2-D table between its points."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise KuvasError(f"table of {len(values)} rows does not fit indices of {len(index_1)} by {len(index_2)}")
    i, u = interval(index_1, x, "index_1")
    j, v = interval(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def interval(index, value, name):
    """(i, u): value lies at fraction u of the interval from index[i], the last interval at the end."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise KuvasError(f"{name} {index} is not rising with two points or more")
    if not index[0] <= value <= index[-1]:
        raise KuvasError(f"{value} lies outside {name} {index[0]} to {index[-1]}")
    at = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return at, (value - index[at]) / (index[at + 1] - index[at])
