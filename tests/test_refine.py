# ------------------------------------------------------------------------------
# test_refine.py    Midpoint screen on made-up tables
# ------------------------------------------------------------------------------

import pytest

from kuvas import KuvasError, refine

FLOOR = 0.8                  # ps, with tables in ps


def table(function, index_1, index_2):
    return [[function(x, y) for y in index_2] for x in index_1]


# ---- flat tables ---------------------------------------------------------------

@pytest.mark.parametrize("function", [lambda x, y: 3.0 + 0.4 * x + 2.5 * y,
                                      lambda x, y: 3.0 + 0.4 * x + 2.5 * y + 0.07 * x * y],
                         ids=["plane", "bilinear"])
def test_flat_table_spends_no_points(function):
    index_1, index_2 = [5.0, 10.0, 20.0, 40.0], [0.72, 1.44, 2.88, 5.76]
    tables = {"cell_rise": table(function, index_1, index_2)}
    assert refine.screen(index_1, index_2, tables, FLOOR) == {}


# ---- a bend between grid points ----------------------------------------------------

# Slope 0.5 up to x = 33 and 1.3 after, the same on every load line:
# x     10    20    30    40     50
# f     25    30    35    45.6   58.6
# At x = 35 the table is 36.5 + 2 * 1.3 = 39.1 and the chord 40.3, a miss of 1.2 ps
# against a bound of max(0.02 * 39.1, 0.8) = 0.8 ps. The quadratic through 20, 30 and
# 40 reads (45.6 - 2 * 35 + 30) / 100 = 0.056 of curvature, a predicted miss of
# 0.056 * 10**2 / 8 = 0.7 ps, below the bound at the chord, max(0.806, 0.8): the bare
# prediction would skip it, and three times it (2.1 ps) is caught.
def bend(x, y):
    return 20.0 + 0.5 * x if x <= 33 else 36.5 + 1.3 * (x - 33)


BEND_1, BEND_2 = [10.0, 20.0, 30.0, 40.0, 50.0], [1.0, 2.0, 4.0]


def test_bend_between_grid_points_is_caught():
    tables = {"cell_fall": table(bend, BEND_1, BEND_2)}
    assert refine.predicted(BEND_1, BEND_2, tables["cell_fall"], 35.0, 2.0) == pytest.approx(0.7)
    assert refine.readings(BEND_1, BEND_2, tables, 35.0, 2.0, FLOOR)["cell_fall"] == pytest.approx(2.1 / 0.806)
    # Per slew interval: 10 to 20 reads no curvature (25, 30, 35 lie on a line); 20 to 30
    # and 30 to 40 read 0.7 ps from the quadratic through 20, 30 and 40, three times which
    # passes the bound; 40 to 50, the last interval, reads only the quadratic through 30, 40
    # and 50, (58.6 - 91.2 + 35) / 100 * 100 / 8 = 0.3 ps, with the end margin of
    # 2 (1 + 10 / 10) = 4, and 1.2 ps passes the bound at its chord, max(0.02 * 52.1, 0.8)
    # = 1.042 ps. No load interval reads any curvature.
    expected = [(x, y) for x in (25.0, 35.0, 45.0) for y in (1.0, 1.5, 2.0, 3.0, 4.0)]
    assert sorted(refine.screen(BEND_1, BEND_2, tables, FLOOR)) == expected


def test_bend_joins_the_grid_once_simulated():
    tables = {"cell_fall": table(bend, BEND_1, BEND_2)}
    simulated = {point: {"cell_fall": bend(*point)} for point in refine.screen(BEND_1, BEND_2, tables, FLOOR)}
    assert len(simulated) == 15
    found = refine.misses(BEND_1, BEND_2, tables, simulated, FLOOR)
    assert sorted({(x, y) for x, y, _, _ in found}) == [(35.0, y) for y in (1.0, 1.5, 2.0, 3.0, 4.0)]
    assert all(error == pytest.approx(1.2) for _, _, _, error in found)


# A kink at the middle of an interval misses by four times what each quadratic reads, and
# the margin is 3. Slopes 0.5 and 0.88 meeting at x = 35:
# x     10    20    30    40     50
# f     15    20    25    31.9   40.7
# The chord at 35 is 28.45 against f(35) = 27.5, a miss of 0.95 ps over a bound of
# max(0.02 * 27.5, 0.8) = 0.8 ps. Both quadratics read (31.9 - 50 + 20) / 100 = 0.019 and
# (40.7 - 63.8 + 25) / 100 = 0.019 of curvature, 0.2375 ps, and 3 * 0.2375 = 0.7125 ps
# lies below the bound at the chord, 0.8 ps. A kink is let through only where it sits
# near the middle of an interval and misses by between the bound and four thirds of it.
def centre_kink(x, y):
    return 10.0 + 0.5 * x if x <= 35 else 27.5 + 0.88 * (x - 35)


@pytest.mark.xfail(strict=True, reason="listed miss: a kink at the middle of an interval misses by four times "
                                       "its predicted miss, and the margin is 3")
def test_kink_at_the_middle_of_an_interval():
    tables = {"cell_rise": table(centre_kink, BEND_1, BEND_2)}
    simulated = {(35.0, 2.0): {"cell_rise": centre_kink(35.0, 2.0)}}
    ((_, _, _, error),) = refine.misses(BEND_1, BEND_2, tables, simulated, FLOOR)
    assert error == pytest.approx(0.95)
    assert refine.predicted(BEND_1, BEND_2, tables["cell_rise"], 35.0, 2.0) == pytest.approx(0.2375)
    assert (35.0, 2.0) in refine.screen(BEND_1, BEND_2, tables, FLOOR)


# ---- kinks in the end intervals and at the ramp's end ---------------------------------

SLEWS, LOADS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [0.72, 1.44, 2.88]


@pytest.mark.parametrize("index, interval, margin", [
    (SLEWS, 0, 6.0),                         # 2 (1 + 10 / 5): steps that double
    (SLEWS, 5, 3.0),                         # 2 (1 + 80 / 160) = 3
    (SLEWS, 2, refine.MARGIN),               # inside
    ([10.0, 20.0, 30.0], 0, 4.0),            # even steps, either end
    ([10.0, 20.0, 30.0], 1, 4.0),
    ([10.0, 15.0, 20.0, 40.0], 2, 3.0),      # 2 (1 + 5 / 20) = 2.5, below the margin
    ([10.0, 15.0, 20.0, 40.0], 0, 4.0),
])
def test_end_margin(index, interval, margin):
    assert refine.end_margin(index, interval) == pytest.approx(margin)


@pytest.mark.parametrize("bend_at, miss", [(7.5, 1.5), (6.5, 0.9)])
def test_kink_in_the_first_interval_of_the_kit_grid_is_caught(bend_at, miss):
    # Flat at 10 ps, slope 1.2 after the bend. With the bend at 7.5: 10, 13 and 25 ps at 5,
    # 10 and 20; the chord misses f(7.5) = 10 by 1.5 ps, and the quadratic through the
    # three points reads 10 + 0.6 * 2.5 - 0.04 * 2.5 * 2.5 = 11.25 against the chord's 11.5,
    # 0.25 ps, a sixth of the miss. With the bend at 6.5: 10, 14.2 and 26.2 ps, a miss of
    # 0.9 ps and a reading of 0.15 ps. The first interval's margin of 6 passes the bound of
    # 0.8 ps in both.
    def kinked(x, y):
        return 10.0 + 1.2 * max(0.0, x - bend_at)
    tables = {"cell_rise": table(kinked, SLEWS, LOADS)}
    simulated = {(7.5, 1.44): {"cell_rise": kinked(7.5, 1.44)}}
    ((_, _, _, error),) = refine.misses(SLEWS, LOADS, tables, simulated, FLOOR)
    assert error == pytest.approx(miss)
    assert refine.predicted(SLEWS, LOADS, tables["cell_rise"], 7.5, 1.44) == pytest.approx(miss / 6)
    assert (7.5, 1.44) in refine.screen(SLEWS, LOADS, tables, FLOOR)


# Delay 10 + 0.002 (x - 20)**2 ps and a transition of 8 ps on slews 10, 20, 40 and 80: the
# output's 90% crossing, half a transition after its 50% crossing, meets the ramp's end where
# x = 1.6 (delay + 4), which lies between 20 (20 against 22.4) and 40 (40 against 23.68).
# The delay is a parabola, so each quadratic reads its miss exactly, 0.002 * 20**2 / 4 =
# 0.2 ps at 30: three times that is below the bound of 0.8 ps, ten times it is above.
RAMP_SLEWS, RAMP_LOADS = [10.0, 20.0, 40.0, 80.0], [1.0, 2.0, 4.0]


def ramp_tables(transition=True):
    tables = {"cell_fall": table(lambda x, y: 10.0 + 0.002 * (x - 20.0) ** 2, RAMP_SLEWS, RAMP_LOADS)}
    if transition:
        tables["fall_transition"] = table(lambda x, y: 8.0, RAMP_SLEWS, RAMP_LOADS)
    return tables


def test_interval_where_the_ramp_ends_takes_the_kink_margin():
    tables = ramp_tables()
    assert refine.ramp_ends(RAMP_SLEWS, RAMP_LOADS, tables, 0, 1, [0]) == {"cell_fall", "fall_transition"}
    assert refine.ramp_ends(RAMP_SLEWS, RAMP_LOADS, tables, 0, 0, [0]) == set()
    assert refine.ramp_ends(RAMP_SLEWS, RAMP_LOADS, tables, 0, 2, [0]) == set()
    found = refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 30.0, 2.0, FLOOR)
    assert found["cell_fall"] == pytest.approx(10 * 0.2 / 0.8)
    # 20 to 40 by the ramp's end; 40 to 80, the last interval, 0.002 * 40**2 / 4 = 0.8 ps
    # with the end margin 2 (1 + 20 / 40) = 3; 10 to 20, the first, 0.05 ps times 6
    chosen = refine.screen(RAMP_SLEWS, RAMP_LOADS, tables, FLOOR)
    assert sorted({x for x, _ in chosen}) == [30.0, 60.0]


def test_without_its_transition_a_delay_takes_no_kink_margin():
    tables = ramp_tables(transition=False)
    assert refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 30.0, 2.0, FLOOR)["cell_fall"] == pytest.approx(3 * 0.2 / 0.8)
    assert sorted({x for x, _ in refine.screen(RAMP_SLEWS, RAMP_LOADS, tables, FLOOR)}) == [60.0]


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_kink_margin_goes_to_the_edge_whose_crossing_the_ramp_passes(edges):
    # The first edge's delay crosses as above; the second edge's, near 100 ps, puts
    # 1.6 (delay +- 4) beyond every slew, so its tables keep the margin of 3 (its bound is
    # 2% of about 100 ps, 2.0 ps).
    crossing, other = edges
    curve = lambda base: table(lambda x, y: base + 0.002 * (x - 20.0) ** 2, RAMP_SLEWS, RAMP_LOADS)
    tables = {f"cell_{crossing}": curve(10.0), f"{crossing}_transition": table(lambda x, y: 8.0, RAMP_SLEWS, RAMP_LOADS),
              f"cell_{other}": curve(100.0), f"{other}_transition": table(lambda x, y: 8.0, RAMP_SLEWS, RAMP_LOADS)}
    found = refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 30.0, 2.0, FLOOR)
    assert found[f"cell_{crossing}"] == pytest.approx(10 * 0.2 / 0.8)
    assert found[f"cell_{other}"] == pytest.approx(3 * 0.2 / (0.02 * 100.4))   # chord 100 to 100.8 at 30


def test_ramp_end_along_loads():
    # Delay 5 + 5 y + 0.1 y**2 ps (15.4 at load 2, 26.6 at load 4) and a transition of 8 ps.
    # Between loads 2 and 4, 1.6 (delay + 4) goes from 31.04 to 48.96, past the slew line 40
    # (the 90% crossing), and 1.6 (delay - 4) from 18.24 to 36.16, past the line 20 (the 10%
    # crossing); on the line 10 neither passes. Along loads each quadratic reads
    # 0.1 * 2**2 / 4 = 0.1 ps between 2 and 4, over a bound of 0.8 ps.
    tables = {"cell_fall": table(lambda x, y: 5.0 + 5.0 * y + 0.1 * y * y, RAMP_SLEWS, RAMP_LOADS),
              "fall_transition": table(lambda x, y: 8.0, RAMP_SLEWS, RAMP_LOADS)}
    assert [bool(refine.ramp_ends(RAMP_SLEWS, RAMP_LOADS, tables, 1, 1, [line])) for line in range(4)] == [
        False, True, True, False]
    assert refine.ramp_ends(RAMP_SLEWS, RAMP_LOADS, tables, 1, 0, [1, 2]) == set()
    assert refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 40.0, 3.0, FLOOR)["cell_fall"] == pytest.approx(1.25)
    assert refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 10.0, 3.0, FLOOR)["cell_fall"] == pytest.approx(0.375)
    # a cell centre between the slew lines 10 and 20 takes the kink margin from the line 20
    assert refine.readings(RAMP_SLEWS, RAMP_LOADS, tables, 15.0, 3.0, FLOOR)["cell_fall"] == pytest.approx(1.25)


# ---- the floor of the bound -------------------------------------------------------

@pytest.mark.parametrize("scale, chosen", [(0.95, False), (1.05, True)])
def test_floor_decides_on_small_values(scale, chosen):
    # f = a x**2 on slews 1, 2, 3: the quadratics are exact, so the miss read at 2.5 is
    # a * 1 / 4, and both intervals are end intervals of even steps, with a margin of 4.
    # Values near 5 ps put 2% at 0.1 ps, so the 0.8 ps floor decides: 4 * a / 4 = 0.8.
    a = 0.8 * scale
    index_1, index_2 = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    tables = {"fall_transition": table(lambda x, y: a * x * x, index_1, index_2)}
    assert ((2.5, 1.0) in refine.screen(index_1, index_2, tables, FLOOR)) is chosen


# ---- both axes, last interval ---------------------------------------------------

def test_prediction_off_the_grid_in_both_axes_and_the_last_interval():
    # f = x**2 + 2 y**2 + x y: every corner differs, and bilinear interpolation misses by
    # the quadratic parts alone. At the centre of the last cell, (3, 2): the chord of x**2
    # over 2 to 4 misses by (4 - 2)**2 / 4 = 1, that of 2 y**2 over 1 to 3 by 2 * 2**2 / 4
    # = 2, so 3 in all, and bilinear interpolation gives (8 + 22 + 28 + 46) / 4 = 26
    # against f(3, 2) = 23.
    index_1, index_2 = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 3.0]
    values = table(lambda x, y: x * x + 2 * y * y + x * y, index_1, index_2)
    assert refine.predicted(index_1, index_2, values, 3.0, 2.0) == pytest.approx(3.0)
    assert refine.predicted(index_1, index_2, values, 3.0, 3.0) == pytest.approx(1.0)
    assert refine.predicted(index_1, index_2, values, 2.0, 2.0) == pytest.approx(2.0)
    simulated = {(3.0, 2.0): {"cell_rise": 23.0}}
    ((x, y, name, error),) = refine.misses(index_1, index_2, {"cell_rise": values}, simulated, FLOOR)
    assert (x, y, name, error) == (3.0, 2.0, "cell_rise", pytest.approx(3.0))


@pytest.mark.parametrize("rising", [True, False])
def test_line_miss_takes_the_larger_side(rising):
    # On 0, 1, 2, 3 the quadratic through 0, 1, 2 reads a curvature of 2 and that through
    # 1, 2, 3 a curvature of 6, or the other way round; the middle interval takes 6 / 8.
    values = [0.0, 0.0, 2.0, 10.0] if rising else [10.0, 2.0, 0.0, 0.0]
    assert refine.line_miss([0.0, 1.0, 2.0, 3.0], values, 1) == pytest.approx(0.75)
    assert refine.line_miss([0.0, 1.0, 2.0, 3.0], values, 0 if rising else 2) == pytest.approx(0.25)


@pytest.mark.parametrize("curved_line", [0, 1])
def test_prediction_takes_the_larger_bounding_line(curved_line):
    # At the middle of a cell the slew miss is read on both load lines that bound it.
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0]
    values = [[0.0, 0.0], [0.0, 0.0], [0.0, 0.0]]
    for row, level in zip(values, (4.0, 0.0, 4.0)):
        row[curved_line] = level
    assert refine.line_miss(index_1, [row[curved_line] for row in values], 0) == pytest.approx(1.0)
    assert refine.predicted(index_1, index_2, values, 0.5, 0.5) is None


def test_two_point_axis_screens_nothing_out():
    # every candidate between the two slews is simulated; those on a slew are read on loads
    index_1, index_2 = [10.0, 20.0], [1.0, 2.0, 4.0]
    tables = {"cell_rise": table(lambda x, y: x + y, index_1, index_2)}
    assert sorted(refine.screen(index_1, index_2, tables, FLOOR)) == [(15.0, y) for y in (1.0, 1.5, 2.0, 3.0, 4.0)]


# ---- bad input --------------------------------------------------------------------

def test_indices_that_do_not_rise_are_refused():
    with pytest.raises(KuvasError, match="not rising"):
        refine.screen([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], {"cell_rise": [[0.0] * 3] * 3}, FLOOR)


def test_table_that_does_not_fit_its_indices_is_refused():
    with pytest.raises(KuvasError, match="does not fit"):
        refine.screen([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], {"cell_rise": [[0.0] * 3] * 2}, FLOOR)


# ---- readings ---------------------------------------------------------------------

@pytest.mark.parametrize("order", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_readings_of_each_table(order):
    # The bend table reads 3 * 0.7 ps at (35, 2) over a bound of 0.806 ps; a flat table
    # reads nothing there.
    tables = {order[0]: table(bend, BEND_1, BEND_2), order[1]: table(lambda x, y: x + y, BEND_1, BEND_2)}
    found = refine.readings(BEND_1, BEND_2, tables, 35.0, 2.0, FLOOR)
    assert found == {order[0]: pytest.approx(2.1 / 0.806), order[1]: pytest.approx(0.0)}


def test_readings_on_a_two_point_axis_are_none():
    tables = {"cell_rise": table(lambda x, y: x + y, [10.0, 20.0], BEND_2)}
    assert refine.readings([10.0, 20.0], BEND_2, tables, 15.0, 2.0, FLOOR) is None
