# ------------------------------------------------------------------------------
# refine.py    Table refinement: midpoint screen and misses
# ------------------------------------------------------------------------------

from kuvas import KuvasError
from kuvas.interp import bilinear, interval

TOLERANCE_PCT  = 2.0       # bilinear against a simulated midpoint
TOLERANCE_PS   = 0.8
MARGIN         = 3.0       # a candidate is simulated where its reading, the predicted miss
                           # times the margin, reaches the bound
KINK_MARGIN    = 10.0      # on an interval where the input ramp ends as the output crosses 10% or 90%
RAMP           = 0.8       # an input ramp lasts slew / RAMP (decks/arc.sp.j2)
EDGES          = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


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
    candidate by more than the bound; simulated is {(x, y): {table: value}}, and a candidate
    is judged on the tables it holds."""
    found = []
    for x, y in candidates(index_1, index_2):
        if (x, y) not in simulated:
            continue
        for table, values in tables.items():
            if table not in simulated[(x, y)]:
                continue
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
    return interval(index, value, "index")[0]


def _lines(index, value):
    """The grid lines that bound a value: itself, or the two around it."""
    return [index.index(value)] if value in index else [_interval(index, value), _interval(index, value) + 1]


def parts(index_1, index_2, values, x, y):
    """Predicted bilinear miss of one table at a candidate, per axis: the largest over the grid
    lines that bound the candidate, 0 for an axis the candidate lies on. None where an axis of
    two points would have to be read."""
    found = [0.0, 0.0]
    if x not in index_1:
        misses = [line_miss(index_1, [row[line] for row in values], _interval(index_1, x)) for line in _lines(index_2, y)]
        if None in misses:
            return None
        found[0] = max(misses)
    if y not in index_2:
        misses = [line_miss(index_2, values[line], _interval(index_2, y)) for line in _lines(index_1, x)]
        if None in misses:
            return None
        found[1] = max(misses)
    return found


def predicted(index_1, index_2, values, x, y):
    """Predicted bilinear miss of one table at a candidate, the two axes added."""
    found = parts(index_1, index_2, values, x, y)
    return None if found is None else sum(found)


def end_margin(index, interval):
    """The margin of an interval: MARGIN, and at an end of the index, which one quadratic alone
    reads, at least 2 (1 + h_next / h_end). A kink in an end interval misses by up to that many
    times its reading: 6 in the first interval of a grid whose steps double, 3 in the last."""
    last = len(index) - 2
    if interval not in (0, last) or len(index) < 3:
        return MARGIN
    end = index[interval + 1] - index[interval]
    beside = index[2] - index[1] if interval == 0 else index[last] - index[last - 1]
    return max(MARGIN, 2 * (1 + beside / end))


def ramp_ends(index_1, index_2, tables, axis, interval, lines):
    """The tables of the output edges whose 10% or 90% crossing the input ramp's end passes,
    on one of the lines, within the interval of the axis (0 for slews, 1 for loads). The ramp
    lasts slew / RAMP and those crossings lie about half a transition from the 50% one, so they
    meet the ramp's end where slew = 2 RAMP (delay +- transition / 2). A table's slope turns
    there, which the quadratics can read at a tenth of its miss."""
    found = set()
    for delay, transition in EDGES:
        if delay not in tables or transition not in tables:
            continue
        for line in lines:
            ends = []
            for at in (interval, interval + 1):
                row, column = (at, line) if axis == 0 else (line, at)
                ends.append([index_1[row] - 2 * RAMP * (tables[delay][row][column] + sign * tables[transition][row][column] / 2)
                             for sign in (1, -1)])
            if any((first < 0) != (second < 0) for first, second in zip(*ends)):
                found |= {delay, transition}
    return found


def readings(index_1, index_2, tables, x, y, floor):
    """The screen's reading of every table at a candidate over the bound there: each axis's
    predicted miss times its margin, added, over the bound at the interpolated value. None
    where an axis of two points would have to be read."""
    margins, kinked = [], []
    for axis, index, other, value, beside in ((0, index_1, index_2, x, y), (1, index_2, index_1, y, x)):
        if value in index:
            margins.append(0.0)
            kinked.append(set())
            continue
        interval = _interval(index, value)
        margins.append(end_margin(index, interval))
        kinked.append(ramp_ends(index_1, index_2, tables, axis, interval, _lines(other, beside)))
    found = {}
    for name, values in tables.items():
        split = parts(index_1, index_2, values, x, y)
        if split is None:
            return None
        reading = sum(max(margin, KINK_MARGIN) * miss if name in kinks else margin * miss
                      for margin, kinks, miss in zip(margins, kinked, split))
        found[name] = reading / bound(bilinear(index_1, index_2, values, x, y), floor)
    return found


def screen(index_1, index_2, tables, floor):
    """Candidates to simulate, {(x, y): [tables]}: those where the reading of any table reaches
    the bound, each with the tables read there at the bound or above. An axis of two points
    screens nothing out, and its candidates name every table."""
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise KuvasError(f"indices {index_1} and {index_2} are not rising")
    chosen = {}
    for x, y in candidates(index_1, index_2):
        found = readings(index_1, index_2, tables, x, y, floor)
        if found is None:
            chosen[(x, y)] = list(tables)
        elif max(found.values()) >= 1:
            chosen[(x, y)] = [table for table in tables if found[table] >= 1]
    return chosen
