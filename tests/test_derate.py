# ------------------------------------------------------------------------------
# test_derate.py    Derate ratios, Tcl files and the OpenSTA derate check
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kuvas import KuvasError, derate

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STA   = ROOT / "sta"


def arc(cell="INVx1_ASAP7_75t_R", table="cell_rise", related="A"):
    return (cell, "Y", related, "", table)


def senses_of(*groups, sense="negative_unate"):
    return {key: sense for group in groups for key in group}


def tables(entries, cell="INVx1_ASAP7_75t_R", table="cell_rise"):
    return {arc(cell, table): dict(entries)}


# ---- ratios ---------------------------------------------------------------------

# fresh -> aged in ps at five points:
#   -4.44 -> 13.80   negative, below the floor, increase 18.24 ps
#    0.35 -> 15.94   near zero, ratio 45.5 if it counted, increase 15.59 ps
#   39.99 -> 60.00   just below 40 ps, ratio 1.5004 if it counted, increase 20.01 ps
#   40.00 -> 59.00   at the floor, ratio 1.475
#  100.00 -> 130.00  ratio 1.3
FRESH = [((5, 1), -4.44), ((5, 2), 0.35), ((10, 1), 39.99), ((10, 2), 40.0), ((20, 1), 100.0)]
AGED  = [((5, 1), 13.80), ((5, 2), 15.94), ((10, 1), 60.00), ((10, 2), 59.0), ((20, 1), 130.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_floor_and_largest(order):
    fresh, aged = tables(FRESH[::order]), tables(AGED[::order])
    ratios, small, used = derate.cell_ratios(fresh, aged, {"INVx1_ASAP7_75t_R"}, senses_of(fresh))
    # cell_rise of an inverter is derated under the falling input
    assert sorted(ratios["INVx1_ASAP7_75t_R"]["fall"]) == pytest.approx([1.3, 1.475])
    assert ratios["INVx1_ASAP7_75t_R"]["rise"] == []
    assert sorted(small["INVx1_ASAP7_75t_R"]) == pytest.approx([15.59, 18.24, 20.01])
    row = derate.summary_row("R", used, small)
    assert (row["least"], row["largest"], row["entries"]) == (pytest.approx(1.3), pytest.approx(1.475), 2)
    assert row["largest_increase_below_ps"] == pytest.approx(20.01)


@pytest.mark.parametrize("order", [1, -1])
def test_flavour_line_takes_the_largest_cell(order):
    # ratios are filed by input edge already
    ratios = {"INVx1_ASAP7_75t_R": {"rise": [1.31, 1.2], "fall": [1.1]},
              "NOR2xp33_ASAP7_75t_R": {"rise": [1.29], "fall": [1.4, 1.05]}}
    ratios = dict(list(ratios.items())[::order])
    lines = derate.derate_lines("lib_tt", ratios)
    assert lines[:2] == ["set_timing_derate -late -cell_delay -rise 1.3100",
                         "set_timing_derate -late -cell_delay -fall 1.4000"]
    assert "set_timing_derate -late -cell_delay -fall 1.4000 [get_lib_cells lib_tt/NOR2xp33_ASAP7_75t_R]" in lines
    assert "set_timing_derate -late -cell_delay -rise 1.3100 [get_lib_cells lib_tt/INVx1_ASAP7_75t_R]" in lines


def test_cell_without_entries_above_the_floor_has_no_line_of_its_own():
    ratios = {"INVx1_ASAP7_75t_R": {"rise": [1.31], "fall": [1.1]},
              "INVx8_ASAP7_75t_R": {"rise": [], "fall": []}}
    lines = derate.derate_lines("lib_tt", ratios)
    assert not [line for line in lines if "INVx8" in line]


def test_no_entry_above_the_floor_fails():
    with pytest.raises(KuvasError, match="no rise delay entry of at least 40 ps"):
        derate.derate_lines("lib_tt", {"INVx1_ASAP7_75t_R": {"rise": [], "fall": [1.1]}})


@pytest.mark.parametrize("ratio, written", [(1.23451, "1.2346"), (1.2345, "1.2345"),
                                            (1.23449999, "1.2345"), (1.0, "1.0000")])
def test_round_up(ratio, written):
    assert f"{derate.round_up(ratio):.4f}" == written


# ---- cells and arcs the libraries do not share ------------------------------------------

PENDING = """\
kuvas:liberty:ss_aged/present          not built
kuvas_full:liberty:XNOR2xp5_ASAP7_75t_*/*/present   not characterised
sample:AOI22xp33_ASAP7_75t_L           not in the sample yet
"""


def test_present_rows_of_a_pending_list():
    assert derate.present_rows(PENDING) == ["ss_aged/present", "XNOR2xp5_ASAP7_75t_*/*/present"]


@pytest.mark.parametrize("missing_from", ["aged", "fresh"])
def test_cell_missing_from_one_library_fails(missing_from):
    both = {**tables(FRESH), **tables(FRESH, cell="NOR2xp33_ASAP7_75t_R")}
    one = tables(FRESH)
    fresh, aged = (both, one) if missing_from == "aged" else (one, both)
    corner = "tt_aged" if missing_from == "aged" else "tt"
    with pytest.raises(KuvasError, match=f"NOR2xp33_ASAP7_75t_R is missing at {corner}"):
        derate.shared_cells(fresh, aged, ("tt", "tt_aged"))
    waived = [f"NOR2xp33_ASAP7_75t_*/{corner}/present"]
    assert derate.shared_cells(fresh, aged, ("tt", "tt_aged"), waived) == {"INVx1_ASAP7_75t_R"}


def test_present_row_of_another_corner_does_not_waive():
    both = {**tables(FRESH), **tables(FRESH, cell="NOR2xp33_ASAP7_75t_R")}
    with pytest.raises(KuvasError, match="missing at tt_aged"):
        derate.shared_cells(both, tables(FRESH), ("tt", "tt_aged"), ["NOR2xp33_ASAP7_75t_R/tt/present"])


@pytest.mark.parametrize("lacking", ["aged", "fresh"])
def test_arc_missing_from_one_library_fails(lacking):
    whole = {**tables(FRESH), **tables(FRESH, table="cell_fall")}
    part = tables(FRESH)
    fresh, aged = (whole, part) if lacking == "aged" else (part, whole)
    with pytest.raises(KuvasError, match=f"{lacking} library lacks cell_fall of INVx1_ASAP7_75t_R A->Y"):
        derate.cell_ratios(fresh, aged, {"INVx1_ASAP7_75t_R"}, senses_of(fresh, aged))


def test_arc_of_a_cell_outside_the_shared_set_is_ignored():
    fresh = {**tables(FRESH), **tables(FRESH, cell="NOR2xp33_ASAP7_75t_R")}
    ratios, _, _ = derate.cell_ratios(fresh, tables(AGED), {"INVx1_ASAP7_75t_R"}, senses_of(fresh))
    assert list(ratios) == ["INVx1_ASAP7_75t_R"]


@pytest.mark.parametrize("sense, rise, fall", [("positive_unate", [1.3], [1.1]),
                                               ("negative_unate", [1.1], [1.3]),
                                               ("non_unate", [1.1, 1.3], [1.1, 1.3])])
def test_table_filed_under_the_input_edge(sense, rise, fall):
    fresh = {**tables([((20, 1), 100.0)]), **tables([((20, 1), 100.0)], table="cell_fall")}
    aged = {**tables([((20, 1), 130.0)]), **tables([((20, 1), 110.0)], table="cell_fall")}
    ratios, _, used = derate.cell_ratios(fresh, aged, {"INVx1_ASAP7_75t_R"}, senses_of(fresh, sense=sense))
    assert sorted(ratios["INVx1_ASAP7_75t_R"]["rise"]) == pytest.approx(rise)
    assert sorted(ratios["INVx1_ASAP7_75t_R"]["fall"]) == pytest.approx(fall)
    assert sorted(used) == pytest.approx([1.1, 1.3])


def test_unknown_sense_fails():
    fresh = tables(FRESH)
    with pytest.raises(KuvasError, match="timing_sense ''"):
        derate.cell_ratios(fresh, tables(AGED), {"INVx1_ASAP7_75t_R"}, {key: "" for key in fresh})


# ==============================================================================
# OpenSTA on a one-cell path
# ==============================================================================
# tests/cases/derate_R_tt.lib holds INVx1 with 2x2 tables over slews 10, 40 ps
# and loads 1, 5 fF; its aged twin multiplies cell_rise by 1.25 and cell_fall by
# 1.10. At 20 ps and 2.88 fF, (2.88 - 1) / 4 = 0.47 and (20 - 10) / 30 = 1/3:
#   cell_rise  45 + 0.47 * 15 = 52.05, 50 + 0.47 * 20 = 59.40, 52.05 + 7.35 / 3 = 54.5 ps
#   cell_fall  42 + 0.47 * 13 = 48.11, 48 + 0.47 * 18 = 56.46, 48.11 + 8.35 / 3 = 50.893333 ps
# Derated, the rising output is 54.5 * 1.25 = 68.125 ps and the falling one
# 50.893333 * 1.10 = 55.982667 ps. A factor on the wrong edge gives 59.95 and
# 63.616667 ps, and one applied twice 85.15625 ps.
RISE_DERATED = 68.125
FALL_DERATED = 55.982667


@pytest.fixture
def libraries(tmp_path):
    for corner in ("tt", "tt_aged"):
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"derate_R_{corner}.lib", folder / f"asap7_kuvas_R_{corner}.lib")
    return tmp_path / "lib"


def write_derates(libraries, out, pending=None):
    parser = argparse.ArgumentParser()
    derate.add_arguments(parser)
    pending = pending or (ROOT / "signoff" / "pending")
    args = parser.parse_args(["--tcl", str(out), "--lib", str(libraries), "--flavours", "R",
                              "--pending", str(pending)])
    return derate.command(args)


def test_derate_file_of_the_case_libraries(libraries, tmp_path):
    assert write_derates(libraries, tmp_path / "derate") == 0
    text = (tmp_path / "derate" / "R.tcl").read_text()
    assert "# profile derate_case sha256 000000000000 dVth_n 50.00 mV dVth_p 60.00 mV" in text
    assert "Generated by kuvas derate --tcl" in text
    assert "# -rise and -fall name the input edge of an arc" in text
    # the inverter's cell_rise (1.25) belongs to its falling input, cell_fall (1.10) to its rising one
    assert "set_timing_derate -late -cell_delay -fall 1.2500\n" in text
    assert "set_timing_derate -late -cell_delay -rise 1.1000\n" in text
    summary = (tmp_path / "derate" / "summary.csv").read_text().splitlines()
    assert summary[1] == "R,1.1000,1.1750,1.2500,8,0,"


def run_tcl(script, **values):
    for tool in ("sta", "tclsh"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the derate check cannot run"
    command = ["tclsh", str(STA / script)] if script == "derate_check.tcl" else \
        ["sta", "-no_init", "-no_splash", "-exit", str(STA / script)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT,
                            env=dict(os.environ, TOP="decoder4to16", **{k: str(v) for k, v in values.items()}))
    return result.returncode, result.stdout + result.stderr


def arrival(output):
    found = re.search(r"^kuvas arrival (\S+) from", output, re.M)
    assert found, output
    return float(found.group(1))


@pytest.mark.parametrize("edge, expected", [("rise", RISE_DERATED), ("fall", FALL_DERATED)])
def test_opensta_applies_the_written_factor_to_its_edge(libraries, tmp_path, edge, expected):
    write_derates(libraries, tmp_path / "derate")
    code, output = run_tcl("arrival.tcl", LIBERTY=libraries / "tt" / "asap7_kuvas_R_tt.lib",
                           NETLIST=CASES / "derate_one_inverter.v", DERATE=tmp_path / "derate" / "R.tcl",
                           EDGE=edge)
    assert code == 0, output
    assert arrival(output) == pytest.approx(expected, abs=0.001)


def check(libraries, derate_file, netlist="derate_one_inverter.v"):
    return run_tcl("derate_check.tcl", FLAVOUR="R", FRESH_LIB=libraries / "tt" / "asap7_kuvas_R_tt.lib",
                   AGED_LIB=libraries / "tt_aged" / "asap7_kuvas_R_tt_aged.lib",
                   NETLIST=CASES / netlist, DERATE_TCL=derate_file)


def test_derate_check_at_equality_passes(libraries, tmp_path):
    write_derates(libraries, tmp_path / "derate")
    code, output = check(libraries, tmp_path / "derate" / "R.tcl")
    assert code == 0, output
    assert "derated 68.12 ps (a to y), aged 68.12 ps (a to y), +0.00 ps, margin +0.0%" in output


@pytest.mark.parametrize("factor, passes", [("1.2501", True), ("1.2499", False)])
def test_derate_check_just_past_the_aged_arrival(libraries, tmp_path, factor, passes):
    derate_file = tmp_path / "hand.tcl"
    derate_file.write_text(f"set_timing_derate -late -cell_delay -fall {factor}\n"
                           f"set_timing_derate -late -cell_delay -rise 1.1\n")
    code, output = check(libraries, derate_file)
    assert (code == 0) == passes, output
    if not passes:
        assert "faster than the aged one" in output


def test_derate_check_fails_on_an_unlinked_cell(libraries, tmp_path):
    write_derates(libraries, tmp_path / "derate")
    code, output = check(libraries, tmp_path / "derate" / "R.tcl", netlist="derate_unlinked.v")
    assert code != 0
    assert "u2 (NAND2xp33_ASAP7_75t_R)" in output
    assert "OpenSTA failed" in output


def test_derate_check_fails_on_a_missing_netlist(libraries, tmp_path):
    write_derates(libraries, tmp_path / "derate")
    code, output = check(libraries, tmp_path / "derate" / "R.tcl", netlist="absent.v")
    assert code != 0
    assert "OpenSTA failed" in output or "printed no arrival" in output
