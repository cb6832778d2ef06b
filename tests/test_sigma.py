# ------------------------------------------------------------------------------
# test_sigma.py    Moment tables, sigma decks and the Monte Carlo check
# ------------------------------------------------------------------------------

import bisect
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kuvas import KuvasError, ageing, characterise, defects, engine, kit, liberty, netlist, sigma, startcheck
from kuvas.library import read_library
from test_ageing import EOL_DVTH_N, EOL_DVTH_P
from test_characterise import HEADER, PS, synthetic_arc, synthetic_cell, with_operating_points

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
LIBRARY  = ROOT / "library.toml"
EOL      = ROOT / "profiles" / "test_eol.toml"
NAND     = CASES / "sigma_aged_nand.sp"
NAND2    = "NAND2xp33_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"


def eol_profile():
    return ageing.load_profile(EOL)


@pytest.fixture(scope="module")
def facts():
    return kit.build_facts(LIBRARY, [INVERTER, NAND2])


# ---- gate sources ------------------------------------------------------------

def nand_text(old, new):
    text = NAND.read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_gate_sources_of_the_aged_nand():
    # shadow subcircuit not read
    assert sigma.gate_devices(NAND.read_text(), NAND2) == [
        ("VAGE_N0", "n", 2, 0.150027173), ("VAGE_N1", "n", 2, 0.150027173),
        ("VAGE_N2", "p", 1, 0.199972076), ("VAGE_N3", "p", 1, 0.199972076)]


@pytest.mark.parametrize("old, new, message", [
    ("VAGE_N1 N_M1_g N1_gate_aged DC 0.150027173\n", "", "device N1 has no gate source VAGE_N1"),
    ("DC 0.150027173\nN1", "DC -0.150027173\nN1", "VAGE_N0 of -0.150027 V does not weaken a n device"),
    ("DC -0.199972076\nN3", "DC 0.199972076\nN3", "VAGE_N2 of 0.199972 V does not weaken a p device"),
    ("DC 0.150027173\nN1", "DC 0\nN1", "VAGE_N0 of 0 V does not weaken a n device"),
    ("nfin=2 $X=0.071", "$X=0.071", "device N0 gives no nfin"),
], ids=["no source", "n negative", "p positive", "zero", "no nfin"])
def test_garbled_gate_source_fails(old, new, message):
    with pytest.raises(KuvasError, match=re.escape(message)):
        sigma.gate_devices(nand_text(old, new), NAND2)


@pytest.mark.parametrize("cell, message", [
    ("NAND3xp33_ASAP7_75t_R", "netlist holds no subcircuit NAND3xp33_ASAP7_75t_R"),
    (INVERTER, "INVx1_ASAP7_75t_R: the subcircuit holds no device"),
])
def test_subcircuit_missing_or_empty(cell, message):
    with pytest.raises(KuvasError, match=re.escape(message)):
        sigma.gate_devices(NAND.read_text(), cell)


# ---- shift distributions -----------------------------------------------------

# two-fin n and one-fin p, from test_defects.py
TWO_FIN_N_SIGMA = 0.0147127368864981
ONE_FIN_P_SIGMA = 0.0277284439169222


@pytest.mark.parametrize("factor", [1 + 0.99e-6, 1 - 0.99e-6, 1.0])
def test_netlist_shift_within_agreement(factor):
    devices = [("VAGE_N0", "n", 2, EOL_DVTH_N), ("VAGE_N2", "p", 1, EOL_DVTH_P * factor)]
    first, second = sigma.distributions(devices, eol_profile())
    assert (first.mean, second.mean) == (EOL_DVTH_N, EOL_DVTH_P * factor)
    assert first.sigma == pytest.approx(TWO_FIN_N_SIGMA, rel=1e-9)
    assert second.sigma == pytest.approx(ONE_FIN_P_SIGMA * factor ** 0.55, rel=1e-9)


@pytest.mark.parametrize("factor", [1 + 1.01e-6, 1 - 1.01e-6])
def test_netlist_shift_beyond_agreement(factor):
    devices = [("VAGE_N0", "n", 2, EOL_DVTH_N), ("VAGE_N2", "p", 1, EOL_DVTH_P * factor)]
    with pytest.raises(KuvasError, match="VAGE_N2 carries .* but profile test_eol gives dVth_p 0.199972076 V"):
        sigma.distributions(devices, eol_profile())


def test_written_netlist_agrees_with_its_profile():
    # nine figures written
    found = sigma.distributions(sigma.gate_devices(NAND.read_text(), NAND2), eol_profile())
    assert [law.sigma for law in found] == pytest.approx([TWO_FIN_N_SIGMA, TWO_FIN_N_SIGMA, ONE_FIN_P_SIGMA, ONE_FIN_P_SIGMA], rel=1e-7)


# ---- shift sets --------------------------------------------------------------

# made-up means (V)
THREE = [("VAGE_N0", "n", 2, 0.15), ("VAGE_N1", "p", 1, 0.2), ("VAGE_N2", "n", 1, 0.15)]


def test_source_values():
    assert (sigma.source_value("n", 0.15), sigma.source_value("p", 0.2)) == (0.15, -0.2)


def test_single_device_sets_by_hand():
    # every device at its mean, then device 1 at its node 0.26 V and device 2 at 0.11 V
    means = [device[3] for device in THREE]
    assert sigma.set_of(means) == [0.15, 0.2, 0.15]
    assert sigma.set_of(means, 1, 0.26) == [0.15, 0.26, 0.15]
    assert sigma.set_of(means, 2, 0.11) == [0.15, 0.2, 0.11]
    # a deck's runs go group by group, member by member, set by set
    assert sigma.layout([([3, 5], [("a", None), ("b", None)]), ([4], [("c", None)])]) == [
        (3, "a"), (3, "b"), (5, "a"), (5, "b"), (4, "c")]


# ---- moments by hand ---------------------------------------------------------

# ==============================================================================
# Hand calculation of moments() over two devices
# ==============================================================================
# Device 1 of mean 0.2 V and sigma 0.02 V, device 2 of mean 0.1 V and sigma 0.01 V:
#   N       = 2 mean^2 / sigma^2                = 200 for both
#   eta     = sigma^2 / (2 mean)                = 0.001 V and 0.0005 V
#   kappa_k = N k! eta^k; of device 2:
#     kappa_2 = 1e-4      kappa_3 = 1.5e-7    kappa_4 = 3e-10
#     kappa_5 = 7.5e-13   kappa_6 = 2.25e-15
#   central moments of device 2:
#     mu_3 = kappa_3                                                    = 1.5e-7
#     mu_4 = kappa_4 + 3 kappa_2^2                                      = 3.03e-8
#     mu_5 = kappa_5 + 10 kappa_3 kappa_2                               = 1.5075e-10
#     mu_6 = kappa_6 + 15 kappa_4 kappa_2 + 10 kappa_3^2 + 15 kappa_2^3  = 1.567725e-11
#
# The figure is 20 ps with every device at its mean. Each device alone, with
# u = x - 0.2 and v = y - 0.1:
#   f1 = 20 + a u, a = 250 ps/V
#     mean  20
#     var   a^2 sigma^2 = 62500 * 4e-4                                  = 25
#     third a^3 6 N eta^3 = 250^3 * 1.2e-6                              = 18.75
#   f2 = 20 + b v + c v^2, b = 400 ps/V, c = 5000 ps/V^2
#     mean  20 + c kappa_2                                              = 20.5
#     var   b^2 kappa_2 + 2 b c mu_3 + c^2 (mu_4 - kappa_2^2)
#           = 16 + 0.6 + 0.5075                                         = 17.1075
#     third b^3 mu_3 + 3 b^2 c (mu_4 - kappa_2^2) + 3 b c^2 (mu_5 - 2 kappa_2 mu_3)
#           + c^3 (mu_6 - 3 kappa_2 mu_4 + 2 kappa_2^3)
#           = 9.6 + 48.72 + 3.6225 + 1.07340625                         = 63.01590625
# Summed over both:
#   mean_shift = 0 + 0.5                                                = 0.5
#   variance   = 25 + 17.1075                                           = 42.1075
#   std_dev    = sqrt(42.1075)                                          = 6.48902920320135
#   third      = 18.75 + 63.01590625                                    = 81.76590625
#   skewness   = 81.76590625 / 42.1075^1.5                              = 0.299249248621481
# The 5-node rules are exact to degree 9, and f2 cubed is of degree 6.
# ==============================================================================
HAND_MOMENTS = {"mean_shift": 0.5, "std_dev": 6.48902920320135, "skewness": 0.299249248621481}


def two_device_runs():
    """Rules, runs [nominal, line 1, line 2] and (u, v, line 1, line 2) of the two devices above."""
    first = defects.quadrature(defects.Distribution(0.2, 0.02), sigma.NODES)
    second = defects.quadrature(defects.Distribution(0.1, 0.01), sigma.NODES)
    u, v = first[0] - 0.2, second[0] - 0.1
    line_1 = 20 + 250 * u
    line_2 = 20 + 400 * v + 5000 * v ** 2
    return [first, second], [20.0] + list(line_1) + list(line_2), (u, v, line_1, line_2)


def test_moments_against_hand_calculation():
    rules, values, _ = two_device_runs()
    assert sigma.moments(values, rules) == pytest.approx(HAND_MOMENTS, rel=1e-9)


@pytest.mark.parametrize("extra, cut, message", [
    (1, 0, "12 runs for 11 shift sets"),
    (0, 1, "quadrature: 4 values against 5 weights"),
], ids=["one run more", "one run less"])
def test_single_run_count_mismatch_fails(extra, cut, message):
    rules, values, _ = two_device_runs()
    values = values[:len(values) - cut] + [20.0] * extra
    with pytest.raises(KuvasError, match=message):
        sigma.moments(values, rules)


# ---- holder states -----------------------------------------------------------

# two falling states of A->Y
SIDES        = {"B=1": {"B": 1}, "B=0": {"B": 0}}
POINTS       = [(10.0, 1.0), (10.0, 2.0), (20.0, 1.0), (20.0, 2.0)]
FIGURES      = ("delay_first", "delay_second", "slew_first", "slew_second")
ORDERS       = [("B=1", "B=0"), ("B=0", "B=1")]
FIRST        = "first"

# values (ps) in the order of FIGURES; ties at (20, 2)
STATE_VALUES = {
    "B=1": {(10.0, 1.0): (30, 25, 12, 14), (10.0, 2.0): (35, 28, 13, 15),
            (20.0, 1.0): (40, 33, 16, 18), (20.0, 2.0): (45, 36, 17, 20)},
    "B=0": {(10.0, 1.0): (20, 27, 15, 11), (10.0, 2.0): (38, 26, 11, 16),
            (20.0, 1.0): (39, 34, 13, 19), (20.0, 2.0): (45, 37, 17, 19)},
}
HOLDERS      = {
    (10.0, 1.0): {"cell_fall": "B=1", "cell_rise": "B=0", "fall_transition": "B=0", "rise_transition": "B=1"},
    (10.0, 2.0): {"cell_fall": "B=0", "cell_rise": "B=1", "fall_transition": "B=1", "rise_transition": "B=0"},
    (20.0, 1.0): {"cell_fall": "B=1", "cell_rise": "B=0", "fall_transition": "B=1", "rise_transition": "B=0"},
    (20.0, 2.0): {"cell_fall": FIRST, "cell_rise": "B=0", "fall_transition": FIRST, "rise_transition": "B=1"},
}


def two_state_arc(order):
    arc = synthetic_arc([10.0, 20.0], [1.0, 2.0], [(SIDES[name], False) for name in order])
    arc.base_1, arc.base_2 = [10.0, 20.0], [1.0, 2.0]
    for number, name in enumerate(order):
        arc.simulated[number] = {point: {figure: value * PS for figure, value in zip(FIGURES, values)}
                                 for point, values in STATE_VALUES[name].items()}
    return arc


def made_up_moments(name, point, figure):
    """Moments (ps, ps, 1) that differ by state, point and figure."""
    offset = ["B=1", "B=0"].index(name) + 0.1 * POINTS.index(point) + 0.01 * FIGURES.index(figure)
    return {"mean_shift": 1.0 + offset, "std_dev": 2.0 + offset, "skewness": -0.3 + offset}


def with_moments(cell, arc, order):
    for name in order:
        sweep = characterise.sweep_key(arc.related, arc.pin, SIDES[name])
        cell.moments[sweep] = {point: {figure: {moment: value * (PS if moment != "skewness" else 1)
                                                for moment, value in made_up_moments(name, point, figure).items()}
                                       for figure in FIGURES} for point in POINTS}


@pytest.mark.parametrize("order", ORDERS)
def test_holders_take_the_slower_state_and_the_first_of_equals(order):
    arc = two_state_arc(order)
    for point in POINTS:
        expected = {table: 0 if name == FIRST else order.index(name) for table, name in HOLDERS[point].items()}
        assert characterise.holders(arc, point) == expected, point


@pytest.mark.parametrize("order", ORDERS)
def test_arc_moments_follow_the_holder_state(order):
    cell, arc = synthetic_cell(), two_state_arc(order)
    with_moments(cell, arc, order)
    tables = sigma.arc_moments(cell, arc)
    figure_of = characterise.table_figures(arc, 0)
    assert set(tables) == set(liberty.TABLES)
    for table, moments in tables.items():
        for i, x in enumerate(arc.base_1):
            for j, y in enumerate(arc.base_2):
                name = HOLDERS[(x, y)][table]
                expected = made_up_moments(order[0] if name == FIRST else name, (x, y), figure_of[table])
                for moment in sigma.MOMENTS:
                    assert moments[moment][i][j] == pytest.approx(expected[moment], rel=1e-12), (table, x, y)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_moment_of_a_holder_fails(value):
    cell, arc = synthetic_cell(), two_state_arc(ORDERS[0])
    with_moments(cell, arc, ORDERS[0])
    # B=0 holds cell_rise here
    cell.moments[characterise.sweep_key("A", "Y", {"B": 0})][(20.0, 1.0)]["delay_second"]["std_dev"] = value
    with pytest.raises(KuvasError, match="a moment is not finite"):
        sigma.arc_moments(cell, arc)


def test_non_finite_moment_of_a_state_not_held_is_not_written():
    cell, arc = synthetic_cell(), two_state_arc(ORDERS[0])
    with_moments(cell, arc, ORDERS[0])
    # B=1 holds no delay_second here
    cell.moments[characterise.sweep_key("A", "Y", {"B": 1})][(20.0, 1.0)]["delay_second"]["std_dev"] = math.nan
    assert math.isfinite(sigma.arc_moments(cell, arc)["cell_rise"]["std_dev"][1][0])


# ---- judging -----------------------------------------------------------------

def sampled(**changes):
    return {"mean_shift": 10.0, "std_dev": 10.0, "skewness": 0.5,
            "mean_shift_error": 0.01, "std_dev_error_pct": 1.0, "skewness_error": 0.01} | changes


def tabled(**changes):
    return {"mean_shift": 10.0, "std_dev": 10.0, "skewness": 0.5} | changes


# allowed: 10% of 10 ps, the 0.2 ps floor, 30% of 0.5
@pytest.mark.parametrize("moment, drawn, table, verdict, allowed", [
    ("mean_shift", 10.0, 10.99, "pass", 1.0), ("mean_shift", 10.0, 11.01, "FAIL", 1.0),
    ("mean_shift", 10.0, 9.01, "pass", 1.0), ("mean_shift", 10.0, 8.99, "FAIL", 1.0),
    ("mean_shift", -10.0, -10.99, "pass", 1.0), ("mean_shift", -10.0, -11.01, "FAIL", 1.0),
    ("std_dev", 10.0, 10.99, "pass", 1.0), ("std_dev", 10.0, 11.01, "FAIL", 1.0),
    ("std_dev", 10.0, 9.01, "pass", 1.0), ("std_dev", 10.0, 8.99, "FAIL", 1.0),
    ("mean_shift", 1.0, 1.19, "pass", 0.2), ("mean_shift", 1.0, 1.21, "FAIL", 0.2),
    ("std_dev", 1.0, 1.19, "pass", 0.2), ("std_dev", 1.0, 1.21, "FAIL", 0.2),
    ("std_dev", 1.0, 0.81, "pass", 0.2), ("std_dev", 1.0, 0.79, "FAIL", 0.2),
    ("skewness", 0.5, 0.64, "pass", 0.15), ("skewness", 0.5, 0.66, "FAIL", 0.15),
    ("skewness", 0.5, 0.36, "pass", 0.15), ("skewness", 0.5, 0.34, "FAIL", 0.15),
    ("skewness", -0.5, -0.64, "pass", 0.15), ("skewness", -0.5, -0.66, "FAIL", 0.15),
])
def test_bounds_each_way(moment, drawn, table, verdict, allowed):
    found = sigma.judge(tabled(**{moment: table}), sampled(**{moment: drawn}))
    assert found[moment][0] == verdict
    assert found[moment][1:3] == pytest.approx((table - drawn, allowed), rel=1e-12)
    assert all(found[other][0] == "pass" for other in sigma.MOMENTS if other != moment)


# a third of 1.0 ps and of 0.15; noise outweighs a far table
@pytest.mark.parametrize("key, noise, moment, table, verdict", [
    ("std_dev_error_pct", 3.29, "std_dev", 10.0, "pass"),
    ("std_dev_error_pct", 3.31, "std_dev", 10.0, "UNDECIDED"),
    ("std_dev_error_pct", 3.31, "std_dev", 15.0, "UNDECIDED"),
    ("mean_shift_error", 0.333, "mean_shift", 10.0, "pass"),
    ("mean_shift_error", 0.334, "mean_shift", 10.0, "UNDECIDED"),
    ("skewness_error", 0.0499, "skewness", 0.5, "pass"),
    ("skewness_error", 0.0501, "skewness", 0.5, "UNDECIDED"),
])
def test_noise_each_way(key, noise, moment, table, verdict):
    found = sigma.judge(tabled(**{moment: table}), sampled(**{key: noise}))
    assert found[moment][0] == verdict and found[moment][3] == noise
    assert all(found[other][0] == "pass" for other in sigma.MOMENTS if other != moment)


MISSING = object()


@pytest.mark.parametrize("side, key, value", [
    ("table", "skewness", MISSING), ("sample", "std_dev_error_pct", MISSING),
    ("table", "mean_shift", "10.0"), ("sample", "std_dev", math.nan),
    ("sample", "skewness", math.inf), ("table", "std_dev", -math.inf), ("sample", "mean_shift_error", True),
], ids=["table missing", "sample missing", "string", "nan", "inf", "minus inf", "boolean"])
def test_garbled_moment_fails(side, key, value):
    table, drawn = tabled(), sampled()
    target = table if side == "table" else drawn
    if value is MISSING:
        del target[key]
    else:
        target[key] = value
    with pytest.raises(KuvasError, match="a moment is missing or not finite"):
        sigma.judge(table, drawn)


# ---- fixed points ------------------------------------------------------------

POINT = """\
[[point]]
name    = "inv_inside"
why     = "a made-up point"
cell    = "INVx1_ASAP7_75t_R"
corner  = "tt_aged"
pin     = "Y"
related = "A"
side    = {}
slew    = 14.0
load    = 4.1
"""


def points_file(folder, text):
    path = Path(folder) / "points.toml"
    path.write_text(text)
    return path


def test_made_up_point_reads(tmp_path):
    (point,) = sigma.read_points(points_file(tmp_path, POINT))
    assert (point["name"], point["side"], point["slew"], point["load"]) == ("inv_inside", {}, 14.0, 4.1)


@pytest.mark.parametrize("text, message", [
    (POINT.replace('why     = "a made-up point"\n', ""), "sigma point inv_inside: missing why"),
    (POINT.replace("pin ", 'colour  = "red"\npin '), "sigma point inv_inside: unknown key colour"),
    (POINT.replace("slew    = 14.0", "slew    = 0.0"), "slew and load must be positive numbers"),
    (POINT.replace("slew    = 14.0", "slew    = -14.0"), "slew and load must be positive numbers"),
    (POINT.replace("slew    = 14.0", 'slew    = "14.0"'), "slew and load must be positive numbers"),
    (POINT.replace("load    = 4.1", "load    = 0"), "slew and load must be positive numbers"),
    (POINT + "\n" + POINT, "sigma point inv_inside is given twice"),
    (POINT.replace("side    = {}", "side    = {B = 2}"), "side must give each other input 0 or 1"),
    (POINT.replace("side    = {}", 'side    = "B=1"'), "side must give each other input 0 or 1"),
    (POINT.replace("side    = {}", "side    = {B = true}"), "side must give each other input 0 or 1"),
    (POINT + "\n[draws]\ncount = 1000\n", r"must hold \[\[point\]\] tables and nothing else"),
    ("draws = 1000\n" + POINT, r"must hold \[\[point\]\] tables and nothing else"),
    ("", r"must hold \[\[point\]\] tables and nothing else"),
    ("point = [1, 2]\n", r"must hold \[\[point\]\] tables and nothing else"),
    (POINT.replace("[[point]]", "[[point]"), "can't read sigma points"),
], ids=["missing key", "unknown key", "zero slew", "negative slew", "string slew", "zero load", "duplicate",
        "level 2", "side string", "side boolean", "other table", "other key", "empty", "points not tables", "garbled"])
def test_garbled_points_fail(tmp_path, text, message):
    with pytest.raises(KuvasError, match=message):
        sigma.read_points(points_file(tmp_path, text))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(KuvasError, match="can't read sigma points"):
        sigma.read_points(tmp_path / "none.toml")


def interval(index, value):
    """The interval of the index that value lies strictly inside, or None on a point or outside."""
    if value in index or not index[0] < value < index[-1]:
        return None
    return bisect.bisect(index, value) - 1


def test_project_points_lie_off_the_kit_grid(facts):
    points = sigma.read_points(ROOT / "sigma.toml")
    assert len(points) >= 3
    last = []
    for point in points:
        arcs = [arc for arc in facts["cells"][point["cell"]]["arcs"]
                if arc["pin"] == point["pin"] and arc["related_pin"] == point["related"]]
        assert arcs, point["name"]
        index_1, index_2 = arcs[0]["index_1"], arcs[0]["index_2"]
        slew, load = interval(index_1, point["slew"]), interval(index_2, point["load"])
        assert slew is not None and load is not None, point["name"]
        last.append(slew == len(index_1) - 2 and load == len(index_2) - 2)
    assert any(last)


# ---- verdict rows ------------------------------------------------------------

def judged_row(std_dev=10.0):
    return {"point": "inv_inside", "table": "cell_rise", "start": "held", "draws": 1000, "nominal": 30.0,
            "first_order_std_dev": 9.0, "moments": tabled(std_dev=std_dev),
            "sample": sampled(plain={"mean_shift": 10.1, "std_dev": 10.2, "skewness": 0.4,
                                     "std_dev_error_pct": 2.2})}


PENDING   = {"point": "nand2_r_last", "reason": "left out: a failure", "cell": NAND2, "corner": "tt_aged",
             "verdict": "left out, pending"}
UNWAIVED  = {"point": "nand2_r_last", "reason": "left out: a failure", "cell": NAND2, "corner": "tt_aged"}
FAILED    = {"point": "inv_inside", "reason": "first edge from the held start: pass flag 0", "verdict": "FAIL"}


@pytest.mark.parametrize("rows, count, passed", [
    ([PENDING], 1, True),
    ([judged_row(), PENDING], 4, True),
    ([judged_row()], 3, True),
    ([UNWAIVED], 1, False),
    ([judged_row(), FAILED], 4, False),
    ([judged_row(std_dev=11.01)], 3, False),
    ([], 0, False),
], ids=["pending only", "judged and pending", "judged", "left out unwaived", "reason fails", "moment fails",
        "empty"])
def test_check_rows(rows, count, passed):
    report, found = sigma.check_rows(rows)
    assert (len(report), found) == (count, passed)


def test_report_row_of_a_judged_moment():
    report, _ = sigma.check_rows([judged_row(std_dev=11.01)])
    assert [row["verdict"] for row in report] == ["pass", "FAIL", "pass"]
    assert (report[1]["table_value"], report[1]["sample_value"], report[1]["plain_value"]) == (11.01, 10.0, 10.2)


def test_probe_rows_are_judged_and_never_gate():
    probe = dict(judged_row(std_dev=11.01), probe="listed miss: a made-up weakness")
    report, passed = sigma.check_rows([judged_row(), probe, dict(FAILED, probe="listed miss")])
    assert passed
    assert [row["verdict"] for row in report] == ["pass"] * 3 + ["pass (probe)", "FAIL (probe)", "pass (probe)",
                                                                   "FAIL (probe)"]
    # probes alone decide nothing
    assert sigma.check_rows([dict(judged_row(), probe="listed miss")])[1] is False


@pytest.mark.parametrize("slew, load, message", [
    (14.0, 4.1, None),
    (20.1, 4.1, "slew 20.1 lies within 1% of the index value 20.0"),
    (14.0, 5.71, "load 5.71 lies within 1% of the index value 5.76"),
    (19.79, 4.1, None),
    (320.0, 4.1, "slew 320.0 lies outside the base index"),
    (14.0, 0.5, "load 0.5 lies outside the base index"),
], ids=["inside", "slew near", "load near", "slew just clear", "slew at the end", "load below"])
def test_points_off_the_grid(slew, load, message):
    arc = characterise.Arc("Y", "A", "negative_unate", None, None, [], [], [({}, False)],
                           [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
    point = {"name": "inv_inside", "slew": slew, "load": load}
    if message is None:
        sigma.off_grid(point, arc)
    else:
        with pytest.raises(KuvasError, match=message):
            sigma.off_grid(point, arc)


# ---- control variates --------------------------------------------------------

# ==============================================================================
# Hand calculation of a figure that bends with one shift and follows another
# ==============================================================================
# Y = 100 exp(a (x1 - m1)) + b (x2 - m2), a = 15 /V, b = 300 ps/V, with x1 of
# mean m1 = 0.2 V and sigma 0.0277 V, x2 of mean m2 = 0.15 V and sigma 0.012 V:
#   N1       = 2 * 0.04 / 0.0277^2                               = 104.263055689505
#   eta1     = 0.0277^2 / 0.4                                    = 0.001918225 V
#   N2       = 2 * 0.0225 / 0.012^2                              = 312.5
#   eta2     = 0.012^2 / 0.3                                     = 0.00048 V
# With the compound Poisson MGF M(t) = exp(N1 (1 / (1 - t eta1) - 1)), worked
# outside the code with decimal arithmetic at 40 digits, and exp(-a m1) = exp(-3):
#   M(15)                                                        = 21.9524209783778
#   M(30)                                                        = 581.937777496951
#   M(45)                                                        = 18963.6099393929
#   mean     = 100 exp(-3) M(15)                                 = 109.294668409063
#   var 1    = 1e4 exp(-6) (M(30) - M(15)^2)                     = 2479.47078390256
#   third 1  = 1e6 exp(-9) (M(45) - 3 M(30) M(15) + 2 M(15)^3)   = 221756.290999691
#   var 2    = b^2 sigma2^2 = 90000 * 1.44e-4                    = 12.96
#   third 2  = b^3 6 N2 eta2^3 = 2.7e7 * 1875 * 1.10592e-10      = 5.59872
#   std_dev  = sqrt(2479.47078390256 + 12.96)                    = 49.9242504590961
#   skewness = 221761.889719691 / 2492.43078390256^1.5           = 1.78218282441695
# ==============================================================================
CURVE_MEAN = 109.294668409063
CURVE_STD  = 49.9242504590961
CURVE_SKEW = 1.78218282441695
CURVE_LAWS = [defects.Distribution(0.2, 0.0277), defects.Distribution(0.15, 0.012)]


def curve_draws(size, seed=1):
    generator = np.random.default_rng(seed)
    shifts = np.column_stack([defects.draws(law, generator, size) for law in CURVE_LAWS])
    values = 100 * np.exp(15 * (shifts[:, 0] - 0.2)) + 300 * (shifts[:, 1] - 0.15)
    return values, shifts


def test_control_variates_against_closed_form():
    values, shifts = curve_draws(1000)
    found = defects.controlled_moments(values, shifts, CURVE_LAWS, 100.0)
    assert found["mean"] == pytest.approx(CURVE_MEAN, rel=5e-4)
    assert found["std_dev"] == pytest.approx(CURVE_STD, rel=1e-2)
    assert found["skewness"] == pytest.approx(CURVE_SKEW, rel=5e-2)
    # bounds above three bootstrap errors
    assert 3 * found["mean_error"] < 5e-4 * CURVE_MEAN
    assert 3 * found["std_dev_error"] < 1e-2
    assert 3 * found["skewness_error"] < 5e-2 * CURVE_SKEW


def mgf(t, law):
    return math.exp(law.count * (1 / (1 - t * law.impact) - 1))


@pytest.mark.xfail(strict=True, reason="listed miss: on a curve steeper than any cell's (skewness 2.67), the "
                                       "controlled skewness of seed 5 lies 10.1% below the closed form, six of its "
                                       "bootstrap errors of 1.6%, so the undecided rule can't see that bias")
def test_control_variates_on_a_steeper_curve():
    # Y = 100 exp(20 (x1 - m1)) + 300 (x2 - m2), the closed form from the MGF as above with a = 20 /V
    first, second = CURVE_LAWS
    scale = math.exp(-20 * first.mean)
    variance = (1e4 * scale ** 2 * (mgf(40, first) - mgf(20, first) ** 2) + 9e4 * second.sigma ** 2)
    third = (1e6 * scale ** 3 * (mgf(60, first) - 3 * mgf(40, first) * mgf(20, first) + 2 * mgf(20, first) ** 3)
             + 2.7e7 * 6 * second.count * second.impact ** 3)
    skewness = third / variance ** 1.5
    generator = np.random.default_rng(5)
    shifts = np.column_stack([defects.draws(law, generator, 1000) for law in CURVE_LAWS])
    values = 100 * np.exp(20 * (shifts[:, 0] - 0.2)) + 300 * (shifts[:, 1] - 0.15)
    found = defects.controlled_moments(values, shifts, CURVE_LAWS, 100.0, resamples=200)
    assert abs(found["skewness"] - skewness) <= 3 * found["skewness_error"]


# 1 + 2 * 7 powers + 4 products = 19 terms, 95 draws
@pytest.mark.parametrize("size, enough", [(95, True), (94, False)])
def test_least_draws(size, enough):
    values, shifts = curve_draws(size)
    if enough:
        assert math.isfinite(defects.controlled_moments(values, shifts, CURVE_LAWS, 100.0, resamples=50)["skewness"])
    else:
        with pytest.raises(KuvasError, match="94 draws for 19 terms; at least 95 are needed"):
            defects.controlled_moments(values, shifts, CURVE_LAWS, 100.0, resamples=50)


@pytest.mark.parametrize("change", [
    lambda shifts: shifts[:, :1],
    lambda shifts: shifts[:-1],
    lambda shifts: shifts.T,
    lambda shifts: np.where(np.arange(shifts.size).reshape(shifts.shape) == 7, math.nan, shifts),
], ids=["one device", "one draw less", "transposed", "nan"])
def test_garbled_shifts_fail(change):
    values, shifts = curve_draws(200)
    with pytest.raises(KuvasError, match="control variates: shifts of shape"):
        defects.controlled_moments(values, change(shifts), CURVE_LAWS, 100.0, resamples=50)


# ---- Monte Carlo rows --------------------------------------------------------

# ==============================================================================
# Hand calculation of the first-order spreads
# ==============================================================================
# Two chunks of 60 draws; nominal figures (ps) and each device's step alone:
#   start   delay   slew    delay steps   slew steps
#   low     30      20      3, 4          6, 8
#   high    32      18      5, 12         8, 15
#   held    25      15      0.6, 0.8      2.0, 1.5
# first-order spread, the root-sum-square of the steps:
#   low     delay sqrt(9 + 16)          = 5      slew sqrt(36 + 64)   = 10
#   high    delay sqrt(25 + 144)        = 13     slew sqrt(64 + 225)  = 17
#   held    delay sqrt(0.36 + 0.64)     = 1      slew sqrt(4 + 2.25)  = 2.5
# The delay takes high and the slew low; swapped, the other way round.
# ==============================================================================
LAYOUT      = [("first", "low"), ("first", "high"), ("second", "held")]
CHUNK_DRAWS = 60
NOMINAL     = {"low": {"delay": 30.0, "slew": 20.0}, "high": {"delay": 32.0, "slew": 18.0},
               "held": {"delay": 25.0, "slew": 15.0}}
STEPS       = {"low": {"delay": (3.0, 4.0), "slew": (6.0, 8.0)}, "high": {"delay": (5.0, 12.0), "slew": (8.0, 15.0)},
               "held": {"delay": (0.6, 0.8), "slew": (2.0, 1.5)}}
FIRST_ORDER = {"low": {"delay": 5.0, "slew": 10.0}, "high": {"delay": 13.0, "slew": 17.0},
               "held": {"delay": 1.0, "slew": 2.5}}
GAINS       = {"low": (100.0, 40.0), "high": (150.0, 20.0), "held": (80.0, 60.0)}   # ps/V of each device


def start_value(name, measure, nominal, shifts):
    """A made-up figure (s) of one start with the given shifts (V)."""
    first, second = GAINS[name]
    scale = 1.0 if measure == "delay" else 0.7
    return (nominal[name][measure] + scale * (first * (shifts[0] - CURVE_LAWS[0].mean)
                                              + second * (shifts[1] - CURVE_LAWS[1].mean))) * PS


def montecarlo_runs(nominal, failed=None):
    """Chunks, first-order runs and drawn shifts of one point; failed = (chunk or None, run) fails a run."""
    generator = np.random.default_rng(7)
    drawn = np.column_stack([defects.draws(law, generator, 2 * CHUNK_DRAWS) for law in CURVE_LAWS]).tolist()
    means = [law.mean for law in CURVE_LAWS]
    chunks = []
    for first in (0, CHUNK_DRAWS):
        chunk = []
        for _, name in LAYOUT:
            for shifts in [means] + drawn[first:first + CHUNK_DRAWS]:
                chunk.append(engine.Point(True, {measure: start_value(name, measure, nominal, shifts)
                                                 for measure in ("delay", "slew")} | {"window": 1e-10}))
        chunks.append(chunk)
    steps = []
    for _, name in LAYOUT:
        steps.append(engine.Point(True, {measure: nominal[name][measure] * PS for measure in ("delay", "slew")}))
        for device in (0, 1):
            steps.append(engine.Point(True, {measure: (nominal[name][measure] + STEPS[name][measure][device]) * PS
                                             for measure in ("delay", "slew")}))
    if failed:
        chunk, run = failed
        (chunks[chunk] if chunk is not None else steps)[run] = engine.Point(False, {}, "pass flag 0")
    return chunks, steps, drawn


def evaluated(nominal, monkeypatch, failed=None):
    monkeypatch.setattr(sigma, "sample", lambda values, shifts, laws, center: {
        "values": values, "shifts": shifts, "laws": laws, "nominal": center})
    cell, arc = synthetic_cell(), synthetic_arc([10.0, 20.0], [1.0, 2.0])
    chunks, steps, drawn = montecarlo_runs(nominal, failed)
    point = {"name": "made_up", "slew": 15.0, "load": 1.5}
    return sigma.evaluate(cell, arc, 0, point, LAYOUT, chunks, steps, drawn, CURVE_LAWS), drawn


@pytest.mark.parametrize("swapped", [False, True])
def test_each_figure_takes_its_slower_start(swapped, monkeypatch):
    nominal = dict(NOMINAL, low=NOMINAL["high"], high=NOMINAL["low"]) if swapped else NOMINAL
    rows, drawn = evaluated(nominal, monkeypatch)
    slower = {"delay": "low" if swapped else "high", "slew": "high" if swapped else "low"}
    expected = [("cell_fall", slower["delay"], "delay"), ("fall_transition", slower["slew"], "slew"),
                ("cell_rise", "held", "delay"), ("rise_transition", "held", "slew")]
    assert [(row["table"], row["start"]) for row in rows] == [(table, name) for table, name, _ in expected]
    for row, (_, name, measure) in zip(rows, expected):
        values = [start_value(name, measure, nominal, shifts) / PS for shifts in drawn]
        assert row["sample"]["values"] == pytest.approx(values, rel=1e-12)
        assert row["sample"]["shifts"] is drawn and row["sample"]["laws"] is CURVE_LAWS
        assert row["sample"]["nominal"] == pytest.approx(nominal[name][measure], rel=1e-12)
        assert row["nominal"] == pytest.approx(nominal[name][measure], rel=1e-12)
        assert row["first_order_std_dev"] == pytest.approx(FIRST_ORDER[name][measure], rel=1e-9)
        assert (row["point"], row["draws"]) == ("made_up", 2 * CHUNK_DRAWS)


@pytest.mark.parametrize("failed, message", [
    ((1, 5), "made_up first edge from the low start: pass flag 0"),
    ((0, 2 * (CHUNK_DRAWS + 1)), "made_up second edge from the held start: pass flag 0"),
    ((None, 4), "made_up first edge from the high start: pass flag 0"),
], ids=["draw", "nominal", "first-order step"])
def test_failed_run_fails_the_point(failed, message, monkeypatch):
    with pytest.raises(KuvasError, match=message):
        evaluated(NOMINAL, monkeypatch, failed)


def test_sample_of_a_row():
    values, shifts = curve_draws(200)
    found = sigma.sample(list(values), shifts.tolist(), CURVE_LAWS, 100.0)
    plain = defects.sample_moments(values)
    assert found["plain"]["std_dev"] == pytest.approx(plain["std_dev"], rel=1e-12)
    assert found["plain"]["mean_shift"] == pytest.approx(plain["mean"] - 100.0, rel=1e-12)
    assert found["plain"]["std_dev_error_pct"] == pytest.approx(100 * defects.bootstrap_error(values), rel=1e-12)
    assert found["mean_shift"] == pytest.approx(CURVE_MEAN - 100.0, rel=1e-3)
    assert found["std_dev"] == pytest.approx(CURVE_STD, rel=5e-2)
    assert found["std_dev_error_pct"] > 0 and found["skewness_error"] > 0


# ---- Liberty with moment tables ----------------------------------------------

# ==============================================================================
# Hand calculation of the written moment tables
# ==============================================================================
# Base grid slew 10, 40, 160 ps by load 1, 4, 16 fF; SHAPE, rows over slew:
#   1.0  1.6  3.1
#   1.3  2.2  4.0
#   2.1  3.4  6.5
# Inside, slew 25 and load 3: u = 15 / 30 = 0.5, v = 2 / 3
#   (1/6) 1.0 + (1/6) 1.3 + (1/3) 1.6 + (1/3) 2.2 = 9.9 / 6        = 1.65
# Last interval, slew 130 and load 7: u = 90 / 120 = 0.75, v = 3 / 12 = 0.25
#   0.1875 * 2.2 + 0.5625 * 3.4 + 0.0625 * 4.0 + 0.1875 * 6.5    = 3.79375
# The tables read by columns would give 1.6 and 4.09375. Table t of TABLES
# (0 to 3) holds mean shift 0.5 S + t, standard deviation 0.25 S + t and
# skewness 0.1 S - 0.01 t; ocv_sigma repeats the standard deviation.
# The nominal tables on the 5 x 5 grid hold 10 + t + slew / 10 + load, so
# cell_fall at slew 25, load 3 is 11 + 2.5 + 3 = 16.5.
# ==============================================================================
SHAPE   = [[1.0, 1.6, 3.1], [1.3, 2.2, 4.0], [2.1, 3.4, 6.5]]
BASE_1  = [10.0, 40.0, 160.0]
BASE_2  = [1.0, 4.0, 16.0]
FINE_1  = [10.0, 20.0, 40.0, 80.0, 160.0]
FINE_2  = [1.0, 2.0, 4.0, 8.0, 16.0]
BETWEEN = {"inside": (25.0, 3.0, 1.65), "last": (130.0, 7.0, 3.79375)}
SCALES  = {"ocv_mean_shift": (0.5, 1.0), "ocv_std_dev": (0.25, 1.0), "ocv_skewness": (0.1, -0.01),
           "ocv_sigma": (0.25, 1.0)}


def moment_model():
    tables = {table: [[10 + t + x / 10 + y for y in FINE_2] for x in FINE_1]
              for t, table in enumerate(liberty.TABLES)}
    moments = {table: {"mean_shift": [[0.5 * value + t for value in row] for row in SHAPE],
                       "std_dev": [[0.25 * value + t for value in row] for row in SHAPE],
                       "skewness": [[0.1 * value - 0.01 * t for value in row] for row in SHAPE]}
               for t, table in enumerate(liberty.TABLES)}
    timing = liberty.Timing("A", "negative_unate", None, None, FINE_1, FINE_2, tables, moments, BASE_1, BASE_2)
    return liberty.CellModel(INVERTER, "tt_aged", "R", 0.04374, HEADER, {"A": {"rise": 0.6, "fall": 0.62}},
                             {"Y": "!A"}, {"Y": [timing]})


@pytest.fixture(scope="module")
def moment_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / f"{INVERTER}.lib"
    liberty.write_cell(path, moment_model(), "corner tt_aged")
    return path


def read_back(path, table, where):
    slew, load, _ = BETWEEN[where]
    return startcheck.table_value(path, {"name": where, "cell": INVERTER, "pin": "Y", "related": "A", "side": {},
                                         "table": table, "slew": slew, "load": load})


@pytest.mark.parametrize("where", list(BETWEEN))
@pytest.mark.parametrize("prefix", list(SCALES))
def test_moment_tables_read_back_off_the_grid(moment_file, prefix, where):
    scale, step = SCALES[prefix]
    for t, table in enumerate(liberty.TABLES):
        expected = scale * BETWEEN[where][2] + step * t
        assert read_back(moment_file, f"{prefix}_{table}", where) == pytest.approx(expected, rel=1e-9), table


def test_moment_tables_sit_beside_the_finer_grid(moment_file):
    text = moment_file.read_text()
    assert read_back(moment_file, "cell_fall", "inside") == pytest.approx(16.5, rel=1e-12)
    assert text.count("sigma_type : early_and_late;") == len(liberty.TABLES) * len(liberty.MOMENTS)
    assert f"lu_table_template ({liberty.template_name(BASE_1, BASE_2)}) {{" in text
    assert f"lu_table_template ({liberty.template_name(FINE_1, FINE_2)}) {{" in text
    assert f"ocv_std_dev_cell_rise ({liberty.template_name(BASE_1, BASE_2)}) {{" in text


def test_opensta_reads_the_moment_tables(moment_file, tmp_path):
    assert shutil.which("sta"), "sta is not on PATH, so this check cannot run"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {moment_file}\nreport_lib_cell asap7_kuvas_R_tt_aged/{INVERTER}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "A -> Y" in output, output


# ---- real ngspice: gate sources ----------------------------------------------

# Figures seen at slew 20 ps, load 2.88 fF: cell_fall 30.37 ps at the means
# and 35.11 ps with n at 0.18 V; cell_rise 46.50 ps and 57.16 ps with p at 0.23 V.
RAISED_N   = 0.18
RAISED_P   = 0.23
SLEW, LOAD = 20.0, 2.88
SAME_PS    = 0.01
SLOWER_PS  = 1.0


@pytest.fixture(scope="module")
def aged_inverter(tmp_path_factory, facts):
    """The aged INVx1 R with its operating points."""
    folder = tmp_path_factory.mktemp("aged")
    (folder / "netlist" / "tt_aged").mkdir(parents=True)
    text = netlist.cell_netlist(netlist.read_kit("R"), INVERTER, "tt_aged", eol_profile())
    (folder / "netlist" / "tt_aged" / f"{INVERTER}.sp").write_text(text)
    corner = read_library(LIBRARY)["corner"]["tt_aged"]
    return with_operating_points(characterise.prepare(INVERTER, "tt_aged", corner, facts, folder / "netlist"), folder)


def slowest(points, layout, variants):
    """{variant: {figure: s}} of a deck with devices, each edge from its slowest start."""
    found = {}
    for variant in range(variants):
        runs = points[variant::variants]
        assert all(run.ok for run in runs), [run.reason for run in runs]
        found[variant] = {f"{measure}_{edge}": max(run.values[measure] for run, own in zip(runs, layout) if own == edge)
                          for edge in ("first", "second") for measure in ("delay", "slew")}
    return found


def test_gate_source_shift_equals_a_rewritten_netlist(aged_inverter, tmp_path):
    cell = aged_inverter
    arc = cell.arcs[0]
    devices = sigma.gate_devices(cell.netlist.read_text(), cell.name)
    assert [device[:2] for device in devices] == [("VAGE_N0", "n"), ("VAGE_N1", "p")]
    n_mean, p_mean = devices[0][3], devices[1][3]

    # means, n raised, p raised
    shifts = [[n_mean, RAISED_N, n_mean], [-p_mean, -p_mean, -RAISED_P]]
    _, named = characterise.state_starts(cell, arc, 0)
    layout = [edge for edge in ("first", "second") for _ in named[edge]]
    runs = [(SLEW, LOAD, edge, index) for edge in ("first", "second") for _, index in named[edge]]
    deck = characterise.state_deck(cell, arc, 0, runs, "sigma-test", devices=[device[0] for device in devices],
                                   shifts=shifts)

    # n gate source rewritten
    copy = tmp_path / "netlist" / "tt_aged" / f"{cell.name}.sp"
    copy.parent.mkdir(parents=True)
    text, count = re.subn(r"(?m)^(VAGE_N0 \S+ \S+ DC )\S+$", rf"\g<1>{RAISED_N}", cell.netlist.read_text())
    assert count == 1
    copy.write_text(text)
    plain = characterise.arc_deck(dataclasses.replace(cell, netlist=copy.resolve()), arc, 0, [(SLEW, LOAD)])

    # both decks
    cache = engine.Cache(tmp_path / "cache")
    results = engine.run_decks([(cache, deck), (cache, plain)], tmp_path / "run")
    found = slowest(results[deck.key], layout, 3)
    (rewritten,) = results[plain.key]
    assert rewritten.ok, rewritten.reason
    # same figures
    for figure in FIGURES:
        assert abs(found[1][figure] - rewritten.values[figure]) / PS < SAME_PS, figure

    # slower edges
    figure_of = characterise.table_figures(arc, 0)
    fall, rise = figure_of["cell_fall"], figure_of["cell_rise"]
    assert (found[1][fall] - found[0][fall]) / PS > SLOWER_PS
    assert (found[2][rise] - found[0][rise]) / PS > SLOWER_PS


# ---- deck lists and threads ----------------------------------------------------

def test_monte_carlo_deck_lists_stay_under_the_compose_limit(aged_inverter):
    # ngspice's compose leaves a vector empty past about a thousand values, so a
    # chunk of draws, its nominal set and the trailing zero must stay below that.
    cell = aged_inverter
    arc = cell.arcs[0]
    devices = sigma.gate_devices(cell.netlist.read_text(), cell.name)
    laws = sigma.distributions(devices, eol_profile())
    point = {"name": "inv_inside", "cell": cell.name, "slew": SLEW, "load": LOAD}
    _, decks, first_order, drawn = sigma.point_decks(cell, arc, 0, point, devices, laws)
    assert len(drawn) == sigma.DRAWS and len(decks) == sigma.DRAWS // sigma.CHUNK
    for deck in decks + [first_order]:
        lists = [line.split()[3:] for line in deck.text.splitlines() if line.startswith("compose ")]
        assert lists and max(len(values) for values in lists) <= 999


def test_one_blas_thread():
    import os
    assert os.environ["OPENBLAS_NUM_THREADS"] == "1" and os.environ["OMP_NUM_THREADS"] == "1"


def test_probes_read_and_say_why():
    points = sigma.read_points(ROOT / "sigma_probes.toml")
    assert points and all(point["probe"].startswith("listed miss") for point in points)
    assert not {point["name"] for point in points} & {point["name"] for point in sigma.read_points(ROOT / "sigma.toml")}


# ---- comments ----------------------------------------------------------------

def test_comment_says_where_no_tables_are(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text("\n".join(line for line in (ROOT / "profiles" / "test_eol.toml").read_text().splitlines()
                              if not line.startswith(("s_n", "s_p"))) + "\n")
    assert sigma.comment(ageing.load_profile(bare), True) == \
        "moment tables: none, profile test_eol gives no s_n and s_p"
    assert sigma.comment(eol_profile(), False) == "moment tables: none, the cell is outside the sigma set of this build"
    assert sigma.comment(eol_profile(), True) == ("moment tables: per-device shift draws, s_n 0.0341 s_p 0.0388 "
                                                  "V^0.45, exponent 0.55, nfin_ref 3, 5-node quadrature")


def test_sigma_command_passes_every_option_the_characteriser_reads(monkeypatch, tmp_path):
    # kuvas sigma without --check characterises with moment tables; a Namespace that lacks
    # an option of kuvas characterise stopped it with an AttributeError
    import argparse
    parser = argparse.ArgumentParser()
    characterise.add_arguments(parser)
    wanted = set(vars(parser.parse_args(["--corners", "tt_aged", "--cells", INVERTER])))
    seen = {}
    monkeypatch.setattr(characterise, "command", lambda args: seen.setdefault("args", args) and 0)
    own = argparse.ArgumentParser()
    sigma.add_arguments(own)
    sigma.command(own.parse_args(["--cells", INVERTER, "--corners", "tt_aged"]))
    assert wanted <= set(vars(seen["args"])), wanted - set(vars(seen["args"]))
