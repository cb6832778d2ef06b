# ------------------------------------------------------------------------------
# test_studies.py    Point-cost and midpoint studies
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from kuvas import KuvasError, characterise, engine, kit, midpointstudy, netlist, pointstudy
from kuvas.library import read_library

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "library.toml"


# ---- point study: reading a measured deck --------------------------------------

def usage(total, transient, accepted, rejected):
    return (f"Total iterations = {total}\nTransient iterations = {transient}\n"
            f"Transient timepoints = {accepted + rejected}\nAccepted timepoints = {accepted}\n"
            f"Rejected timepoints = {rejected}\n")


def cost(point, number, steps, before, first, first_quiet, second_quiet):
    return (f"kuvas cost {point} try {number} timepoints {steps} before {before} first {first} "
            f"first_quiet {first_quiet} second_quiet {second_quiet}\n")


# Point 0 runs once; point 1 runs twice, its first window too short.
LOG = ("kuvas begin 0\n" + usage(1010, 1000, 300, 40) + cost(0, 0, 300, 10, 150, 50, 30)
       + "kuvas point 0 pass 1\nkuvas begin 1\n" + usage(506, 500, 150, 20) + cost(1, 0, 150, 10, 70, 0, 0)
       + usage(1206, 1200, 400, 60) + cost(1, 1, 400, 20, 200, 80, 40) + "kuvas point 1 pass 1\n")


def test_breakdown_by_hand():
    tries = pointstudy.read_tries(LOG, 2)
    assert [len(found) for found in tries.values()] == [1, 2]
    found = pointstudy.breakdown(tries, 3.0)
    # the kept tries: 300 and 400 steps; edge 1 is (150 - 50) and (200 - 80), edge 2 is
    # (300 - 10 - 150 - 30) and (400 - 20 - 200 - 40); the discarded try took 506 of
    # 1010 + 506 + 1206 = 2722 iterations
    assert found["points"] == 2 and found["cpu_ms"] == pytest.approx(1500.0)
    assert found["operating_iterations"] == pytest.approx(8.0)
    assert found["transient_iterations"] == pytest.approx(1100.0)
    assert found["again_pct"] == pytest.approx(100 * 506 / 2722)
    assert found["again_points"] == 1
    assert (found["timepoints"], found["before"], found["first_edge"], found["first_quiet"]) == (350, 15, 110, 65)
    assert (found["second_edge"], found["second_quiet"], found["rejected"]) == (125, 35, 50)


@pytest.mark.parametrize("broken, says", [
    (lambda text: text.replace("Accepted timepoints = 150\n", ""), "0 lines of accepted"),
    (lambda text: text.replace("first_quiet 0 ", "first_quiet x "), "garbled cost line"),
    (lambda text: text.replace("try 1 ", "try 2 "), "out of order"),
    (lambda text: text.replace("kuvas cost 1 try 0", "kuvas cost 5 try 0"), "out of order"),
    (lambda text: text.split("kuvas begin 1")[0], "no cost line for points [1]"),
])
def test_broken_measured_deck_fails(broken, says):
    with pytest.raises(KuvasError, match=says.replace("[", r"\[").replace("]", r"\]")):
        pointstudy.read_tries(broken(LOG), 2)


# ---- point study: a real deck against ngspice's own count --------------------------

def test_measured_steps_against_the_simulator(tmp_path):
    # The deck counts its time points from the time vector; ngspice counts the points it
    # accepted on its own. The two must agree for every try.
    name = "INVx1_ASAP7_75t_R"
    facts = kit.build_facts(LIBRARY, [name])
    (tmp_path / "netlist" / "tt").mkdir(parents=True)
    (tmp_path / "netlist" / "tt" / f"{name}.sp").write_text(netlist.cell_netlist(netlist.read_kit("R"), name, "tt"))
    cell = characterise.prepare(name, "tt", read_library(LIBRARY)["corner"]["tt"], facts, tmp_path / "netlist")
    cache = engine.Cache(tmp_path / "cache")
    characterise.operating_points([cell], lambda pairs: engine.run_decks([(cache, deck) for _, deck in pairs],
                                                                         tmp_path / "run"))
    arc = cell.arcs[0]
    deck = characterise.arc_deck(cell, arc, 0, [(10.0, 1.44), (80.0, 11.52)], measure=True)
    text, spent = engine._run(deck, tmp_path / "run")
    assert all(run.ok for run in engine.parse_log(text, deck.names, deck.count))
    # each run is one edge: its steps before the edge and from the edge on add up
    tries = pointstudy.read_tries(text, deck.count)
    for found in tries.values():
        for figures in found:
            assert figures["timepoints"] == figures["accepted"]
            assert 0 < figures["before"] < figures["first"] < figures["timepoints"]
            assert figures["before"] + figures["first"] == figures["timepoints"]
            assert figures["first_quiet"] < figures["first"]
    assert pointstudy.breakdown(tries, spent["cpu_s"])["cpu_ms"] > 0
    # the measures do not change what the deck prints for a point
    plain = characterise.arc_deck(cell, arc, 0, [(10.0, 1.44), (80.0, 11.52)])
    assert "rusage" not in plain.text and "rusage" in deck.text
    again = engine.run_decks([(cache, plain)], tmp_path / "run")[plain.key]
    measured = deck.points(engine.parse_log(text, deck.names, deck.count))
    assert [point.values for point in again] == [point.values for point in measured]


# ---- midpoint study ------------------------------------------------------------------

def study_files(tmp_path, records, mode="all"):
    for corner in {record["corner"] for record in records}:
        folder = tmp_path / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "costs.json").write_text(json.dumps({"corner": corner, "midpoints": mode, "decks": []}))
    for record in records:
        (tmp_path / record["corner"] / f"{record['cell']}.status.json").write_text(json.dumps(record))
    return tmp_path


def miss(arc, table, error_ps):
    return {"arc": arc, "slew": 60.0, "load": 0.36, "table": table, "error_ps": error_ps, "error_pct": 3.6}


def record(cell, corner, counts, skipped=(), ok=True, closest=None, tables=(0, 0)):
    return {"cell": cell, "corner": corner, "ok": ok, "failures": [] if ok else ["A->Y misses"],
            "midpoints": dict(zip(("candidates", "screened", "missed"), counts), skipped=list(skipped),
                              tables=tables[0], unread=tables[1], closest=closest)}


def near(reading):
    return {"arc": "B->Y", "slew": 60.0, "load": 0.36, "table": "rise_transition", "reading": reading}


def test_midpoint_summary_by_hand(tmp_path):
    records = [record("MAJIxp5_ASAP7_75t_R", "tt", (100, 40, 5), [miss("B->Y when (!A * C)", "rise_transition", 0.863)],
                      closest=near(0.9), tables=(6, 2)),
               record("MAJIxp5_ASAP7_75t_L", "tt", (80, 30, 2), closest=near(1.6), tables=(3, 0)),
               record("INVx1_ASAP7_75t_R", "tt_aged", (50, 10, 0))]
    read = midpointstudy.read_study(study_files(tmp_path, records))
    rows, skipped = midpointstudy.summary(read)
    assert rows == [
        {"kind": "INVx1", "corner": "tt_aged", "cells": 1, "candidates": 50, "screened": 10, "missed": 0,
         "tables": 0, "unread": 0, "skipped": 0},
        {"kind": "MAJIxp5", "corner": "tt", "cells": 2, "candidates": 180, "screened": 70, "missed": 7,
         "tables": 9, "unread": 2, "skipped": 1}]
    assert [(found["cell"], found["arc"], found["error_ps"]) for found in skipped] == [
        ("MAJIxp5_ASAP7_75t_R", "B->Y when (!A * C)", 0.863)]
    text = midpointstudy.report(rows, skipped, "run X", midpointstudy.closest(read))
    words = " ".join(text.split())
    assert "Of the 9 tables that missed at their candidates, the screen's reading of the table itself " \
           "reached the bound at 7; the other 2 were picked" in words
    assert "the rise_transition of MAJIxp5_ASAP7_75t_R at tt, B->Y at slew 60 and load 0.36: its own reading " \
           "was 0.90 of the bound" in words
    assert "Misses the screen would have skipped: 1." in text
    assert "MAJIxp5_ASAP7_75t_R  tt      B->Y when (!A * C)  60    0.36  rise_transition  0.863       3.60" in text
    assert "all               3      230         80        7       1" in text


def test_midpoint_study_of_a_screened_build_is_refused(tmp_path):
    with pytest.raises(KuvasError, match="not 'all'"):
        midpointstudy.read_study(study_files(tmp_path, [record("INVx1_ASAP7_75t_R", "tt", (1, 1, 0))], "screen"))


def test_midpoint_study_of_a_failed_cell_is_refused(tmp_path):
    with pytest.raises(KuvasError, match="INVx1_ASAP7_75t_R at tt failed"):
        midpointstudy.read_study(study_files(tmp_path, [record("INVx1_ASAP7_75t_R", "tt", (1, 1, 0), ok=False)]))


@pytest.mark.parametrize("damage", [lambda study: study.pop("missed"), lambda study: study.update(screened="7"),
                                    lambda study: study.pop("unread"),
                                    lambda study: study["skipped"][0].pop("table")])
def test_midpoint_study_of_a_garbled_status_is_refused(tmp_path, damage):
    found = record("INVx1_ASAP7_75t_R", "tt", (1, 1, 1), [miss("A->Y", "cell_rise", 1.0)])
    damage(found["midpoints"])
    with pytest.raises(KuvasError, match="holds no midpoint counts"):
        midpointstudy.read_study(study_files(tmp_path, [found]))


def test_midpoint_study_of_nothing(tmp_path):
    with pytest.raises(KuvasError, match="not built"):
        midpointstudy.read_study(tmp_path)


@pytest.mark.parametrize("readings", [(1.2, 0.4), (0.4, 1.2)])
def test_closest_miss_is_the_least_reading(readings):
    records = [record("INVx1_ASAP7_75t_R", "tt", (1, 1, 1), closest=near(readings[0])),
               record("INVx1_ASAP7_75t_L", "tt", (1, 1, 1), closest=near(readings[1])),
               record("INVx1_ASAP7_75t_SL", "tt", (1, 1, 0))]
    found = midpointstudy.closest(records)
    assert found["reading"] == 0.4
    assert found["cell"] == ("INVx1_ASAP7_75t_L" if readings[0] > readings[1] else "INVx1_ASAP7_75t_R")


def test_midpoint_study_of_a_garbled_closest_miss_is_refused(tmp_path):
    found = record("INVx1_ASAP7_75t_R", "tt", (1, 1, 1), closest={"arc": "A->Y", "reading": 1.0})
    with pytest.raises(KuvasError, match="garbled closest miss"):
        midpointstudy.read_study(study_files(tmp_path, [found]))


# ---- point study: other settings ------------------------------------------------------

def measured(*delays):
    """Runs of a point-study deck, each an edge from one start."""
    return [engine.Point(True, {"delay": delay, "slew": 3.0, "window": 1e-10}) for delay in delays]


@pytest.mark.parametrize("swap", [False, True])
def test_largest_change_of_any_point(swap):
    # 10 -> 10.2 is 2%, 20 -> 20.1 is 0.5%; the other measures do not move
    points, against = measured(10.2, 20.1), measured(10.0, 20.0)
    if swap:
        points, against = points[::-1], against[::-1]
    assert pointstudy.largest_change(points, against) == pytest.approx(2.0)
    # the sense is against the second run: 10.2 -> 10 is 1.96%
    assert pointstudy.largest_change(against, points) == pytest.approx(100 * 0.2 / 10.2)


def test_largest_change_refuses_failed_and_zero_points():
    with pytest.raises(KuvasError, match="point 1 failed: pass flag 0"):
        pointstudy.largest_change(measured(1.0) + [engine.Point(False, {}, "pass flag 0")], measured(1.0, 1.0))
    with pytest.raises(KuvasError, match="point 0, delay: a measure of zero"):
        pointstudy.largest_change(measured(1.0), measured(0.0))
    with pytest.raises(KuvasError, match="1 points against 2"):
        pointstudy.largest_change(measured(1.0), measured(1.0, 1.0))
