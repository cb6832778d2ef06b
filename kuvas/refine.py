# ------------------------------------------------------------------------------
# refine.py    Table refinement: midpoint screen and misses
# ------------------------------------------------------------------------------

import bisect

from kuvas import KuvasError
from kuvas.interp import bilinear

TOLERANCE_PCT  = 2.0       # bilinear against a simulated midpoint
TOLERANCE_PS   = 0.8
MARGIN         = 3.0       # a candidate is simulated where MARGIN times its predicted miss reaches the bound


def key(value):
    return round(value, 6)


def midpoints(index):
    return [key((a + b) / 2) for a, b in zip(index, index[1:])]


def candidates(index_1, index_2):
    """Every point of the grid with its midpoints inserted that is not on the grid."""
    wide_1 = sorted(set(index_1) | set(midpoints(index_1)))
    wide_2 = sorted(set(index_2) | set(midpoints(index_2)))
    grid = {(x, y) for x in index_1 for y in index_2}
    return [(x, y) for x in wide_1 for y in wide_2 if (x, y) not in grid]


def bound(value, floor):
    """The interpolation bound at a simulated value: 2% of it or the floor, whichever is larger."""
    return max(TOLERANCE_PCT / 100 * abs(value), floor)


def misses(index_1, index_2, tables, simulated, floor):
    """[(x, y, table, error)] where bilinear interpolation on the grid misses a simulated
    candidate by more than the bound; simulated is {(x, y): {table: value}}."""
    found = []
    for x, y in candidates(index_1, index_2):
        if (x, y) not in simulated:
            continue
        for table, values in tables.items():
            value = simulated[(x, y)][table]
            error = abs(bilinear(index_1, index_2, values, x, y) - value)
            if error > bound(value, floor):
                found.append((x, y, table, error))
    return found


# ---- screen ------------------------------------------------------------------

def _quadratic(nodes, values, at):
    """The quadratic through three points, at `at`."""
    total = 0.0
    for i, (node, value) in enumerate(zip(nodes, values)):
        term = value
        for j, other in enumerate(nodes):
            if j != i:
                term *= (at - other) / (node - other)
        total += term
    return total


def line_miss(index, values, interval):
    """Predicted miss of linear interpolation at the midpoint of one interval of a line of table
    values: the larger distance of the chord's midpoint from the quadratics through the three
    neighbouring points on either side that hold the interval. None for a line of two points,
    which has no curvature to read."""
    count = len(index)
    if count < 3:
        return None
    middle = (index[interval] + index[interval + 1]) / 2
    chord = (values[interval] + values[interval + 1]) / 2
    return max(abs(_quadratic(index[low:low + 3], values[low:low + 3], middle) - chord)
               for low in (interval - 1, interval) if 0 <= low and low + 2 < count)


def _interval(index, value):
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def predicted(index_1, index_2, values, x, y):
    """Predicted bilinear miss of one table at a candidate: the misses of its two axes added,
    each the largest over the grid lines that bound the candidate. None where an axis has only
    two points."""
    total = 0.0
    if x not in index_1:
        lines = [index_2.index(y)] if y in index_2 else [_interval(index_2, y), _interval(index_2, y) + 1]
        found = [line_miss(index_1, [row[line] for row in values], _interval(index_1, x)) for line in lines]
        if None in found:
            return None
        total += max(found)
    if y not in index_2:
        lines = [index_1.index(x)] if x in index_1 else [_interval(index_1, x), _interval(index_1, x) + 1]
        found = [line_miss(index_2, values[line], _interval(index_2, y)) for line in lines]
        if None in found:
            return None
        total += max(found)
    return total


def needed_margin(index_1, index_2, tables, x, y, floor):
    """The least margin at which the screen picks a candidate: the smallest ratio over the
    tables of the bound at the chord to the predicted miss. 0 where an axis of two points
    picks it whatever the margin."""
    least = float("inf")
    for values in tables.values():
        guess = predicted(index_1, index_2, values, x, y)
        if guess is None:
            return 0.0
        if guess > 0:
            least = min(least, bound(bilinear(index_1, index_2, values, x, y), floor) / guess)
    return least


def screen(index_1, index_2, tables, floor, margin=MARGIN):
    """Candidates to simulate: those where any table's predicted miss reaches its bound over the
    margin, the bound taken at the interpolated value. An axis of two points screens nothing out."""
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise KuvasError(f"indices {index_1} and {index_2} are not rising")
    chosen = []
    for x, y in candidates(index_1, index_2):
        for values in tables.values():
            guess = predicted(index_1, index_2, values, x, y)
            if guess is None or margin * guess >= bound(bilinear(index_1, index_2, values, x, y), floor):
                chosen.append((x, y))
                break
    return chosen
