# ------------------------------------------------------------------------------
# test_report.py    Error histograms, arc types and misses of kuvas report
# ------------------------------------------------------------------------------

import re
import argparse
import json
from pathlib import Path

import pytest

from kuvas import KuvasError, report

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ---- signed error ---------------------------------------------------------------

def test_delay_error_against_hand_calculation():
    # (64.194 - 64.18366713361752) / 64.18366713361752 * 100 = +0.0160989031 %
    error = report.item_error("delay", 64.194, [64.18366713361752, 64.18366713361752])
    assert error == pytest.approx(0.0160989031, rel=1e-8)


@pytest.mark.parametrize("states", [[38.16, 47.34], [47.34, 38.16]])
def test_delay_against_the_slowest_state_in_both_orders(states):
    # (46.02 - 47.34) / 47.34 * 100 = -2.7883397 %; against 38.16 it would read +20.6 %
    assert report.item_error("delay", 46.02, states) == pytest.approx(-2.7883397, rel=1e-7)


@pytest.mark.parametrize("states", [[31.5, 32.0], [32.0, 31.5]])
@pytest.mark.parametrize("table, expected", [(30.0, -4.7619048), (33.0, 3.125), (31.8, 0.0),
                                             (31.5, 0.0), (32.0, 0.0)])
def test_slew_error_outside_the_range(states, table, expected):
    # (30 - 31.5) / 31.5 = -4.7619048 %, (33 - 32) / 32 = +3.125 %
    assert report.item_error("slew", table, states) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("table, states", [(10.0, []), (0.0, [1.0]), (10.0, [float("nan")]),
                                           (10.0, [-1.0, 2.0])])
def test_error_without_values_fails(table, states):
    with pytest.raises(KuvasError, match="no positive finite value"):
        report.item_error("delay", table, states)


# ---- bins --------------------------------------------------------------------------

@pytest.mark.parametrize("error, label", [(0.9999, "0 to 1"), (1.0, "1 to 2"), (-0.0001, "-1 to 0"),
                                          (0.0, "0 to 1"), (-10.0, "-10 to -9"), (-10.0001, "< -10"),
                                          (9.9999, "9 to 10"), (10.0, ">= 10")])
def test_bin_edges_just_inside_and_past(error, label):
    assert report.LABELS[report.bin_index(error)] == label


def test_bin_of_nan_fails():
    with pytest.raises(KuvasError, match="cannot be binned"):
        report.bin_index(float("nan"))


@pytest.mark.parametrize("errors", [[-3.5, 3.5], [3.5, -3.5]])
def test_equal_errors_of_both_signs_in_both_orders(errors):
    counts = report.histogram(errors)
    assert counts[report.LABELS.index("-4 to -3")] == 1
    assert counts[report.LABELS.index("3 to 4")] == 1
    assert sum(counts) == 2


# ---- arc types and the compass table --------------------------------------------------

def item(name, error, status="pass"):
    match = report.ITEM.match(name)
    return report.Item(name=name, cell=match["cell"], corner=match["corner"], kind=match["kind"],
                       arc=f"{match['related']}->{match['pin']}", edge=match["edge"],
                       between=match["rest"] == "/between", when=match["when"] or "", status=status,
                       error=error, text="case")


def test_arc_types():
    # item names as signoff 1.6c writes them: the when follows the pins after an @
    groups = {("INVx1_ASAP7_75t_R", "A->Y"): {""},
              ("AOI22xp33_ASAP7_75t_L", "A1->Y"): {"", "(A2 * !B1 * !B2)", "(A2 * B1 * !B2)"},
              ("XNOR2xp5_ASAP7_75t_SL", "A->Y"): {"B", "!B"}}
    assert report.arc_type(item("INVx1_ASAP7_75t_R/tt/delay/A-Y/rise", 0), groups) == "single-state"
    assert report.arc_type(item("AOI22xp33_ASAP7_75t_L/tt/delay/A1-Y/rise/between", 0), groups) == "default"
    assert report.arc_type(item("AOI22xp33_ASAP7_75t_L/tt/delay/A1-Y@(A2&!B1&!B2)/rise", 0), groups) == "when"
    assert report.arc_type(item("AOI22xp33_ASAP7_75t_L/tt/slew/A1-Y@(A2&B1&!B2)/fall/between", 0), groups) == "when"
    assert report.arc_type(item("XNOR2xp5_ASAP7_75t_SL/tt/delay/A-Y@!B/rise", 0), groups) == "when"
    with pytest.raises(KuvasError, match="no written library holds arc B->Y"):
        report.arc_type(item("INVx1_ASAP7_75t_R/tt/delay/B-Y/rise", 0), groups)


@pytest.mark.parametrize("name, words", [
    ("AOI22xp33_ASAP7_75t_L/tt/delay/A1-Y@(!A2&B1&B2)/rise", "condition (!A2&B1&B2) is no when of arc A1->Y"),
    ("XNOR2xp5_ASAP7_75t_SL/tt/delay/A-Y/rise", "has no timing group without a when"),
    ("INVx1_ASAP7_75t_R/tt/delay/A-Y@B/rise", "condition B is no when of arc A->Y of INVx1_ASAP7_75t_R (it has none)"),
])
def test_arc_type_of_a_condition_the_library_lacks(name, words):
    groups = {("INVx1_ASAP7_75t_R", "A->Y"): {""},
              ("AOI22xp33_ASAP7_75t_L", "A1->Y"): {"", "(A2 * !B1 * !B2)", "(A2 * B1 * !B2)"},
              ("XNOR2xp5_ASAP7_75t_SL", "A->Y"): {"B", "!B"}}
    with pytest.raises(KuvasError, match=re.escape(words)):
        report.arc_type(item(name, 0), groups)


@pytest.mark.parametrize("name", ["INVx1_ASAP7_75t_R/tt/delay/A-Y/rise/extra", "INVx1_ASAP7_75t_R/tt/delay/A-Y@/rise",
                                  "INVx1_ASAP7_75t_R/tt/delay/A-Y@B@C/rise"])
def test_item_name_that_does_not_parse(name):
    assert report.ITEM.match(name) is None


@pytest.mark.parametrize("order", [1, -1])
def test_compass_keeps_the_largest_magnitude_in_both_orders(order):
    groups = {("INVx1_ASAP7_75t_R", "A->Y"): {""}, ("INVx1_ASAP7_75t_L", "A->Y"): {""}}
    items = [item("INVx1_ASAP7_75t_R/tt/delay/A-Y/rise", -1.5), item("INVx1_ASAP7_75t_L/tt/delay/A-Y/rise", 1.2),
             item("INVx1_ASAP7_75t_R/tt/slew/A-Y/fall/between", 0.7),
             item("INVx1_ASAP7_75t_L/tt_aged/slew/A-Y/fall/between", -0.9)]
    rows = report.compass(items[::order], groups)
    assert rows == [("INVx1", "single-state", -1.5, -0.9, 4)]


# ---- misses ----------------------------------------------------------------------------

PENDING = "kuvas:liberty:ss_aged/present   not built yet\n"


def test_misses_grouped_with_their_pending_key():
    items = [item("NOR2xp33_ASAP7_75t_SL/tt/delay/A-Y/rise/between", 6.1, status="fail"),
             item("NOR2xp33_ASAP7_75t_SL/tt/delay/B-Y/rise", 0.2)]
    liberty = [{"name": "ss_aged/present", "status": "fail", "text": "corner ss_aged has no lib"},
               {"name": "XNOR2xp5_ASAP7_75t_SL/tt/present", "status": "fail", "text": "not in the lib"},
               {"name": "tt/read", "status": "pass"}]
    statuses = [{"cell": "XNOR2xp5_ASAP7_75t_SL", "corner": "tt_aged", "ok": False,
                 "failures": ["slew_first misses by 3.1% after refinement"]},
                {"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "ok": True, "failures": []}]
    lines = report.misses(items, liberty, statuses, PENDING)
    assert lines == [
        "NOR2xp33_ASAP7_75t_SL A->Y",
        "    tt delay rise between points: +6.10% (case)",
        "XNOR2xp5_ASAP7_75t_SL left out",
        "    tt: not in the lib",
        "    tt_aged: slew_first misses by 3.1% after refinement",
        "ss_aged left out",
        "    corner ss_aged has no lib [kuvas:liberty:ss_aged/present]"]


def test_no_misses():
    assert report.misses([item("INVx1_ASAP7_75t_R/tt/delay/A-Y/rise", 0.1)], [], [], PENDING) == []


# ---- inputs ----------------------------------------------------------------------------

def signoff_folder(tmp_path, arcs=True, drop=None, reference=None):
    """A small signoff output folder: one inverter at tt, read from tests/cases."""
    data = json.loads((CASES / "report_small.json").read_text())
    if not arcs:
        del data["checks"]["arcs"]
    if drop:
        del data["checks"]["arcs"]["items"][1][drop]
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(data))
    (folder / "models" / "reference.tt.csv").write_text(
        reference if reference is not None else (CASES / "report_reference.csv").read_text())
    return folder


def run(tmp_path, folder, monkeypatch, tables=None):
    monkeypatch.chdir(ROOT)
    parser = argparse.ArgumentParser()
    report.add_arguments(parser)
    words = ["--signoff", str(folder), "--cells", str(tmp_path / "cells"), "--out", str(tmp_path / "out"),
             "--pending", str(ROOT / "signoff" / "pending")]
    if tables:
        words += ["--tables", str(tables)]
    return report.command(parser.parse_args(words))


def test_small_report(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, signoff_folder(tmp_path), monkeypatch, tables=tmp_path / "tables.rst") == 0
    out = capsys.readouterr().out
    # delay (44.68 - 44.66) / 44.66 = +0.0448 %, slew 81.70 inside 81.60 to 81.76: 0
    assert "R tt against ngspice: 2 entries" in out
    # kit rows: (5.1 - 5.0) / 5.0 = +2 %, (9.0 - 10.0) / 10.0 = -10 %, median -4 %
    assert "R tt against kit: 2 entries, median -4.00%, largest -10.00%" in out
    assert "no misses, 2 items read" in out
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["arcs_R_tt.png", "kit_R_tt.png"]
    tables = (tmp_path / "tables.rst").read_text()
    assert tables.startswith(".. Generated by kuvas report --tables")
    assert "no misses, 2 items read" in tables


def test_missing_arcs_section_fails(tmp_path, monkeypatch):
    with pytest.raises(KuvasError, match="has no arcs section"):
        run(tmp_path, signoff_folder(tmp_path, arcs=False), monkeypatch)


def test_item_without_table_value_fails(tmp_path, monkeypatch):
    with pytest.raises(KuvasError, match="INVx1_ASAP7_75t_R/tt/slew/A-Y/fall has no table_ps"):
        run(tmp_path, signoff_folder(tmp_path, drop="table_ps"), monkeypatch)


def test_garbled_reference_row_fails(tmp_path, monkeypatch):
    text = (CASES / "report_reference.csv").read_text().replace("9.0,10.0", "9.0,ten")
    with pytest.raises(KuvasError, match=r"reference.tt.csv:3: row .* is garbled"):
        run(tmp_path, signoff_folder(tmp_path, reference=text), monkeypatch)


def test_reference_without_rows_fails(tmp_path, monkeypatch):
    with pytest.raises(KuvasError, match="holds no reference row"):
        run(tmp_path, signoff_folder(tmp_path, reference="cell,arc,timing_type,table,index,own_ps,kit_ps\n"),
            monkeypatch)


def test_arcs_section_without_delay_or_slew_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": []}, "liberty": {"items": []}}}))
    with pytest.raises(KuvasError, match="holds no delay or slew item"):
        report.read_report(path)


def test_unreadable_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    with pytest.raises(KuvasError, match="is not JSON"):
        report.read_report(path)
    with pytest.raises(KuvasError, match="can't read"):
        report.read_report(tmp_path / "absent.json")
