# ------------------------------------------------------------------------------
# test_extract.py    Device threshold extraction and its round-trip gate
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kuvas import KuvasError, ageing, engine, extract, netlist
from kuvas.library import read_library

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LIBRARY = ROOT / "library.toml"
EOL     = ROOT / "profiles" / "test_eol.toml"
GRID    = np.round(np.arange(-150, 701) * 0.001, 9)     # VG from -0.15 to 0.7 V
ZERO    = 150                                           # index of VG = 0


def curve(function):
    return extract.Curve(GRID.copy(), np.array([function(vg) for vg in GRID], dtype=float))


def piecewise(knots):
    """Piecewise-linear drain current through (VG, ID) knots."""
    xs, ys = zip(*knots)
    return curve(lambda vg: float(np.interp(vg, xs, ys)))


# ---- ELR -----------------------------------------------------------------------

# Linear-region square law with VT = 0.30 V, VD = 0.1 V and beta = 1e-3 A/V^2:
#   0.30 to 0.40 V   ID = 0.5 beta (VG - 0.30)^2, gm rising to 0.1 beta
#   0.40 to 0.55 V   ID = beta VD (VG - VT - VD/2) = 1e-4 (VG - 0.35), gm = 1e-4 S
#   above 0.55 V     the same less beta (VG - 0.55)^2, gm falling
# The tangent at maximum gm meets ID = 0 at VT + VD/2 = 0.35 V. Leaving out the
# VD term would read 0.30 V, and gm taken over one step instead of two 0.299 V.
def square_law(vg):
    if vg < 0.30:
        return 0.0
    if vg < 0.40:
        return 0.5e-3 * (vg - 0.30) ** 2
    if vg < 0.55:
        return 1e-4 * (vg - 0.35)
    return 1e-4 * (vg - 0.35) - 1e-3 * (vg - 0.55) ** 2


def test_elr_against_hand_calculation():
    vth0, gm_max, at = extract.elr(curve(square_law))
    assert vth0 == pytest.approx(0.35, abs=1e-9)
    assert gm_max == pytest.approx(1e-4, rel=1e-9)
    assert 0.40 < at < 0.55


# Two peaks of gm on piecewise-linear curves; the tangent of the higher one counts.
#   higher second: slope 5e-5 on 0.2 to 0.3 V, 8e-5 on 0.4 to 0.5 V through (0.4, 9e-6)
#                  intercept 0.4 - 9e-6 / 8e-5 = 0.2875 V (the lower peak gives 0.16 V)
#   higher first:  slope 8e-5 on 0.2 to 0.3 V through (0.2, 2e-6)
#                  intercept 0.2 - 2e-6 / 8e-5 = 0.175 V (the lower peak gives 0.16 V)
@pytest.mark.parametrize("knots, expected, slope", [
    ([(0, 0), (0.2, 2e-6), (0.3, 7e-6), (0.4, 9e-6), (0.5, 1.7e-5), (0.7, 1.9e-5)], 0.2875, 8e-5),
    ([(0, 0), (0.2, 2e-6), (0.3, 1e-5), (0.4, 1.2e-5), (0.5, 1.7e-5), (0.7, 1.9e-5)], 0.175, 8e-5)])
def test_elr_picks_the_higher_gm_peak_in_both_orders(knots, expected, slope):
    vth0, gm_max, _ = extract.elr(piecewise(knots))
    assert vth0 == pytest.approx(expected, abs=1e-9)
    assert gm_max == pytest.approx(slope, rel=1e-9)


def test_elr_of_a_flat_curve_fails():
    with pytest.raises(KuvasError, match="never rises"):
        extract.elr(curve(lambda vg: 1e-6))


# ---- sub-threshold swing ---------------------------------------------------------

def log_piecewise(knots):
    """Drain current whose log10 is piecewise linear through (VG, log10 ID) knots."""
    xs, ys = zip(*knots)
    return curve(lambda vg: 10 ** float(np.interp(vg, xs, ys)))


def test_swing_of_an_exponential():
    # 1e-9 * 10^(VG / 0.07): 70 mV/dec everywhere
    assert extract.swing(curve(lambda vg: 1e-9 * 10 ** (vg / 0.07)), 0.35) == pytest.approx(70, rel=1e-9)


def two_slopes(first, second):
    """log10 ID at 100 mV/dec to 0.20 V, then first and second mV/dec over 50 mV each."""
    middle = -10 + 50 / first
    return [(0, -12), (0.20, -10), (0.25, middle), (0.30, middle + 50 / second), (0.7, -3)]


@pytest.mark.parametrize("first, second", [(65, 75), (75, 65)])
def test_swing_takes_the_steepest_in_both_orders(first, second):
    # window 0.20 to 0.30 V for Vth0 = 0.35 V
    assert extract.swing(log_piecewise(two_slopes(first, second)), 0.35) == pytest.approx(65, rel=1e-6)


@pytest.mark.parametrize("end, expected", [(0.197, 70), (0.203, 40)])
def test_swing_window_edge(end, expected):
    # 40 mV/dec up to end, 70 after; the window starts at 0.35 - 0.15 = 0.20 V
    top = -12 + end / 0.040
    knots = [(0, -12), (end, top), (0.7, top + (0.7 - end) / 0.070)]
    assert extract.swing(log_piecewise(knots), 0.35) == pytest.approx(expected, rel=1e-6)


# ---- log-ID inversion --------------------------------------------------------------

def test_inversion_off_the_samples():
    # 0.06 * log10(300) = 0.148627275283180 V, between the samples 0.148 and 0.149
    found = extract.gate_for_current(curve(lambda vg: 1e-9 * 10 ** (vg / 0.06)), 3e-7)
    assert found == pytest.approx(0.148627275283180, abs=1e-12)


def test_inversion_is_in_log_id():
    # ID = 1e-4 VG^2 and 1e-4 * 0.5005^2 between the samples 0.500 and 0.501:
    #   log ID: 0.5 + 0.001 * ln(1.001) / ln(1.002) = 0.500500249750291 V
    #   linear ID would give 0.5 + 0.001 * 0.00050025 / 0.001001 = 0.500499750 V
    square = curve(lambda vg: 1e-4 * max(vg, 0) ** 2 + 1e-15)
    found = extract.gate_for_current(square, 1e-4 * 0.5005 ** 2 + 1e-15)
    assert found == pytest.approx(0.500500249750291, abs=1e-10)


def test_inversion_in_the_last_interval():
    found = extract.gate_for_current(curve(lambda vg: 1e-9 * 10 ** (vg / 0.06)), 1e-9 * 10 ** (0.6995 / 0.06))
    assert found == pytest.approx(0.6995, abs=1e-12)


def test_inversion_on_a_sample_and_at_both_ends():
    fresh = curve(lambda vg: 1e-9 * 10 ** (vg / 0.06))
    assert extract.gate_for_current(fresh, fresh.id[ZERO + 250]) == pytest.approx(0.25, abs=1e-12)
    assert extract.gate_for_current(fresh, fresh.id[ZERO]) == pytest.approx(0.0, abs=1e-12)
    assert extract.gate_for_current(fresh, fresh.id[0]) == pytest.approx(-0.15, abs=1e-12)
    assert extract.gate_for_current(fresh, fresh.id[-1]) == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("scale", [1 - 1e-9, 1 + 1e-9])
def test_inversion_just_past_the_ends_fails(scale):
    fresh = curve(lambda vg: 1e-9 * 10 ** (vg / 0.06))
    end = fresh.id[0] if scale < 1 else fresh.id[-1]
    with pytest.raises(KuvasError, match="outside the fresh curve"):
        extract.gate_for_current(fresh, end * scale)


@pytest.mark.parametrize("current", [0.0, -1e-9, float("nan")])
def test_inversion_of_no_current_fails(current):
    with pytest.raises(KuvasError, match="not positive"):
        extract.gate_for_current(curve(lambda vg: 1e-9 * 10 ** (vg / 0.06)), current)


def test_inversion_on_a_curve_crossed_more_than_once_fails():
    dip = piecewise([(0, 1e-10), (0.05, 1e-9), (0.1, 4e-10), (0.7, 1e-5)])
    with pytest.raises(KuvasError, match="crossed 3 times"):
        extract.gate_for_current(dip, 6e-10)


# ---- delta and the round-trip bounds ----------------------------------------------------------

def test_delta_by_hand_and_undefined_at_zero_shift():
    assert extract.delta(0.0500, 0.0495, 0.05) == pytest.approx(0.01)
    assert extract.delta(0.0495, 0.0500, 0.05) == pytest.approx(-0.0005 / 0.0495)
    assert extract.delta(0.0, 0.0, 0.05) is None
    assert extract.delta(1e-9, 0.0, 0.0) is None


def result(cv_mv, cc_mv, applied_mv=50.0):
    state = extract.State("shift 50 mV", applied_mv / 1000, applied_mv / 1000, gated=True)
    return extract.Result(device="nmos_rvt", state=state, region="sub", applied=applied_mv / 1000,
                          vg_cv=0.3, id_cc=1e-6, vg_cc=(0.3, 0.3 + cc_mv / 1000), dvth_cv=cv_mv / 1000)


@pytest.mark.parametrize("cv, cc, missed", [
    (48.01, 48.10, []),                     # 1.99 and 1.90 mV off, delta 0.19%
    (47.99, 47.99, ["dVth_cv", "dVth_cc"]), # both 2.01 mV off
    (52.01, 52.01, ["dVth_cv", "dVth_cc"]),
    (51.99, 51.99, []),
    (47.99, 48.01, ["dVth_cv"]),
    (48.01, 47.99, ["dVth_cc"]),
    (50.00, 50.51, ["delta"]),              # (50.51 - 50.00) / 50.51 = +1.0097%
    (50.00, 50.50, []),                     # +0.9901%
    (50.51, 50.00, ["delta"]),              # -1.02%
    (50.49, 50.00, [])])                    # -0.98%
def test_round_trip_bounds_just_inside_and_past(cv, cc, missed):
    text = " ".join(result(cv, cc).misses())
    for name in ("dVth_cv", "dVth_cc", "delta"):
        assert (name in text) == (name in missed), text


def test_round_trip_miss_names_the_value():
    assert result(47.99, 48.01).misses() == ["dVth_cv 47.990 mV against 50.000 mV applied"]


def test_zero_shift_leaves_delta_undefined(tmp_path):
    text = (CASES / "profile_base.toml").read_text().replace("duty  = 0.5", "duty  = 0")
    path = tmp_path / "idle.toml"
    path.write_text(text)
    states = extract.study_states(profile=ageing.load_profile(path))
    assert states[-1].shift_n == states[-1].shift_p == 0
    idle = extract.Result(device="pmos_lvt", state=states[-1], region="above", applied=0.0, vg_cv=0.39,
                          id_cc=2e-5, vg_cc=(0.39, 0.39 + 1e-9), dvth_cv=0.0)
    assert idle.delta is None
    assert any("delta undefined" in line for line in extract.summary([idle]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_largest_error_in_both_orders(order):
    # first: errors 0.5 and 0.7 mV, delta 1.2 / 50.7 = +2.3669%
    # second: errors 0.9 and 0.2 mV, delta -0.7 / 50.2 = -1.3944%
    pair = [result(49.5, 50.7), result(50.9, 50.2)]
    pair[1].device = "pmos_slvt"
    lines = extract.summary([pair[index] for index in order])
    assert "largest error 0.9000 mV (pmos_slvt" in lines[0]
    assert "largest abs(delta) 2.3669% (nmos_rvt" in lines[1]


@pytest.mark.parametrize("shift, ok", [(0.35, True), (0.3501, False), (-0.0001, False)])
def test_study_shift_limits(shift, ok):
    state = extract.State("probe", shift, 0.01)
    if ok:
        extract.check_shifts([state], 0.7)
    else:
        with pytest.raises(KuvasError, match="probe: shift of the n device"):
            extract.check_shifts([state], 0.7)


# ---- sweep files -------------------------------------------------------------------

def test_sweep_grid_from_start_to_vdd_in_whole_steps():
    grid = extract.sweep_grid(0.7)
    assert grid[0] == extract.SWEEP_START == -0.15
    assert grid[ZERO] == 0 and grid[-1] == 0.7
    assert len(grid) == 851
    assert np.allclose(np.diff(grid), 0.001, rtol=0, atol=1e-12)
    assert np.array_equal(grid, GRID)
    with pytest.raises(KuvasError, match="VDD 0.7005 V is not a whole number"):
        extract.sweep_grid(0.7005)


def sweep_log(device, lin, sat, sign=1):
    """Log text of a sweep deck of the two curves, as ngspice prints it."""
    lines = []
    for offset, values in ((0, lin), (len(GRID), sat)):
        for index, (vg, current) in enumerate(zip(GRID, values)):
            lines.append(f"kuvas begin {index + offset}")
            lines.append(f"kuvas point {index + offset} pass 1 vg={vg:.6g} id={sign * current:.6g}")
    return "\n".join(lines) + "\n"


def parsed(text):
    return engine.parse_log(text, ("vg", "id"), 2 * len(GRID))


LIN = [1e-9 * 10 ** (vg / 0.06) for vg in GRID]
SAT = [3e-9 * 10 ** (vg / 0.06) for vg in GRID]


def test_sweep_file_read_back():
    lin, sat = extract.curves_from_points(parsed(sweep_log("nmos_rvt", LIN, SAT)), "nmos_rvt",
                                          extract.FRESH, 0.7)
    assert lin.id[300] == pytest.approx(LIN[300], rel=1e-5)
    assert sat.vg[-1] == pytest.approx(0.7)


def test_garbled_sweep_file_fails():
    text = sweep_log("nmos_rvt", LIN, SAT).replace("kuvas point 562 pass 1 vg=0.412 id=",
                                                   "kuvas point 562 pass 1 vg=0.412 id=x")
    with pytest.raises(KuvasError, match=r"nmos_rvt fresh: lin sweep point at VG 0.412 V failed: id garbled"):
        extract.curves_from_points(parsed(text), "nmos_rvt", extract.FRESH, 0.7)


def test_sweep_with_a_missing_point_fails():
    lines = sweep_log("nmos_rvt", LIN, SAT).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("kuvas point 1200 "))
    with pytest.raises(KuvasError, match=r"sat sweep point at VG 0.199 V failed: no result line"):
        extract.curves_from_points(parsed(text), "nmos_rvt", extract.FRESH, 0.7)


def test_sweep_of_wrong_length_fails():
    points = parsed(sweep_log("nmos_rvt", LIN, SAT))[:-1]
    with pytest.raises(KuvasError, match="holds 1701 points, not 1702"):
        extract.curves_from_points(points, "nmos_rvt", extract.FRESH, 0.7)


def test_sign_flipped_p_device_fails():
    text = sweep_log("pmos_rvt", LIN, SAT, sign=-1)
    with pytest.raises(KuvasError, match="pmos_rvt fresh: lin drain current .* has the wrong sign "
                                         "for a p device"):
        extract.curves_from_points(parsed(text), "pmos_rvt", extract.FRESH, 0.7)


@pytest.mark.parametrize("old, new, message", [
    ("kuvas point 1 pass 1 vg=-0.149 id=", "kuvas point 1 pass 1 vg=-0.149 id=-",
     r"lin drain current is not positive at VG -0.149 V"),
    ("kuvas point 851 pass 1 vg=-0.15 ", "kuvas point 851 pass 1 vg=0 ",
     r"sat sweep point 0 lies at VG 0 V, not -0.150 V")])
def test_sweep_point_not_positive_or_off_the_grid_fails(old, new, message):
    text = sweep_log("nmos_rvt", LIN, SAT)
    assert old in text
    with pytest.raises(KuvasError, match=message):
        extract.curves_from_points(parsed(text.replace(old, new)), "nmos_rvt", extract.FRESH, 0.7)


# ---- device netlist -------------------------------------------------------------------

@pytest.mark.parametrize("device, value", [("nmos_lvt", "0.03"), ("pmos_lvt", "-0.03")])
def test_aged_device_source_sign(device, value):
    text = netlist.device_netlist(device, 0.03, 0.9)
    source = [line.split() for line in text.splitlines() if line.startswith("VAGE_")]
    assert source == [["VAGE_N0", "g", "N0_gate_aged", "DC", value]]
    assert f"N0 d N0_gate_aged s b {device} L=2e-08 nfin=3 u0mult=0.9" in text
    assert "VAGE" not in netlist.device_netlist(device)


# ==============================================================================
# The study in ngspice: six devices, fresh, four shifts, the mobility case and the
# test profile, about 28 core-seconds
# ==============================================================================

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("extract")


@pytest.fixture(scope="module")
def study(folder):
    states = extract.study_states(profile=ageing.load_profile(EOL))
    return extract.run_study(read_library(LIBRARY), states, cache=engine.Cache(folder / "cache"),
                             run_root=folder / "run")


def test_round_trip_gate(study):
    """Every method returns each pure shift within 2 mV, with abs(delta) at most 1%."""
    _, results = study
    gated = [result for result in results if result.state.gated]
    assert len(gated) == 6 * 4 * 2
    assert {round(1000 * result.applied) for result in gated} == {10, 30, 50, 100}
    assert extract.round_trip_misses(results) == []


def test_constant_current_repeats_the_constant_voltage_point(study):
    """The fresh constant-current run at ID_cc = ID_fresh(VG_cv) returns VG_cv."""
    _, results = study
    for result in results:
        assert result.vg_cc[0] == pytest.approx(result.vg_cv, abs=1e-5), result


def test_elr_moves_by_the_shift(study):
    datasheet, _ = study
    for device in extract.DEVICES:
        fresh = datasheet[(device, "fresh")]
        for shift in extract.SHIFTS:
            aged = datasheet[(device, f"shift {1000 * shift:g} mV")]
            assert aged.vth0 - fresh.vth0 == pytest.approx(shift, abs=2e-5)
            assert aged.gm_max == pytest.approx(fresh.gm_max, rel=1e-3)
            assert aged.ss == pytest.approx(fresh.ss, rel=1e-3)
            assert aged.id_lin < fresh.id_lin and aged.id_sat < fresh.id_sat


def test_profile_state_moves_by_the_hand_calculation(study):
    from test_ageing import EOL_DVTH_N, EOL_DVTH_P
    datasheet, _ = study
    for device, expected in (("nmos_rvt", EOL_DVTH_N), ("pmos_slvt", EOL_DVTH_P)):
        moved = datasheet[(device, "profile test_eol")].vth0 - datasheet[(device, "fresh")].vth0
        assert moved == pytest.approx(expected, abs=2e-5)


def test_mobility_case_is_reported(study):
    datasheet, results = study
    mobility = [result for result in results if "U0MULT" in result.state.name]
    assert len(mobility) == 6 * 2
    assert all(result.delta is not None and not result.state.gated for result in mobility)
    for device in extract.DEVICES:
        assert datasheet[(device, "shift 50 mV U0MULT 0.9")].gm_max < datasheet[(device, "fresh")].gm_max


def test_command_writes_both_tables(study, folder, tmp_path):
    # the study's cache holds every deck, so nothing is simulated again
    parser = argparse.ArgumentParser()
    extract.add_arguments(parser)
    args = parser.parse_args(["--library", str(LIBRARY), "--out", str(tmp_path / "out"),
                              "--cache", str(folder / "cache"), "--run", str(tmp_path / "run"),
                              "--tables", str(tmp_path / "tables.rst")])
    assert extract.command(args) == 0
    devices = (tmp_path / "out" / "devices.csv").read_text().splitlines()
    assert devices[0].startswith("device,state,vth0_mV")
    assert len(devices) == 1 + 6 * 7
    roundtrip = (tmp_path / "out" / "roundtrip.csv").read_text().splitlines()
    assert len(roundtrip) == 1 + 6 * 6 * 2

    # one row of each table against the study's own figures
    _, results = study
    tables = (tmp_path / "tables.rst").read_text()
    assert tables.startswith(".. Generated by kuvas extract --tables")
    first = next(r for r in results if r.device == "pmos_lvt" and r.state.name == "shift 30 mV"
                 and r.region == "sub")
    row = next(line for line in tables.splitlines() if line.startswith("pmos_lvt   30 "))
    assert row.split()[2] == f"{1000 * (first.dvth_cv - first.applied):+.4f}"


def operating_point(tmp_path, device, gate, drain):
    """Drain current magnitude of one device from a plain ngspice operating point."""
    sign = extract.sign(device)
    deck = tmp_path / f"{device}.sp"
    deck.write_text(
        f"* second simulation of {device}\n"
        f".include {engine.model_card('tt')}\n.temp 25\n"
        f"Vg g 0 {sign * gate}\nVd d 0 {sign * drain}\n"
        f"N1 d g 0 0 {device} L=2e-08 nfin=3\n"
        ".control\nop\nlet magnitude = abs(i(Vd))\necho \"current $&magnitude\"\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(engine.spiceinit_text())
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))).stdout
    found = re.search(r"^current (\S+)", output, re.M)
    assert found, output
    return float(found.group(1))


@pytest.mark.parametrize("device", ["nmos_rvt", "pmos_slvt"])
def test_drain_currents_against_operating_points(study, tmp_path, device):
    """ID_lin and ID_sat of the sweeps against single operating points with their own deck."""
    datasheet, _ = study
    sheet = datasheet[(device, "fresh")]
    assert sheet.id_lin == pytest.approx(operating_point(tmp_path, device, 0.7, 0.1), rel=1e-4)
    assert sheet.id_sat == pytest.approx(operating_point(tmp_path, device, 0.7, 0.7), rel=1e-4)


def test_changed_shift_or_mobility_changes_the_deck_key():
    """The device text sits in the deck, so the cache key follows every aged value."""
    corner, model = extract._conditions(read_library(LIBRARY))
    keys = {extract.sweep_deck("nmos_rvt", state, corner, model).key
            for state in (extract.FRESH, extract.State("a", 0.03, 0.03),
                          extract.State("a", 0.0300001, 0.03), extract.State("a", 0.03, 0.03, 0.9))}
    assert len(keys) == 4


def test_inversion_miss_names_device_state_and_region(tmp_path):
    """A shift that leaves the fresh curve stops the study with a message naming where."""
    # nmos_slvt: Vth0 201 mV, so the aged sub-threshold point of a 350 mV shift lies
    # at -184 mV on the fresh curve, below its start at -150 mV
    states = [extract.FRESH, extract.State("shift 350 mV", 0.35, 0.35)]
    with pytest.raises(KuvasError, match=r"device nmos_slvt shift 350 mV sub: log-ID inversion: .* "
                                         r"lies outside the fresh curve"):
        extract.run_study(read_library(LIBRARY), states, devices=("nmos_slvt",),
                          cache=engine.Cache(tmp_path / "cache"), run_root=tmp_path / "run")
