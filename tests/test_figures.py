# ------------------------------------------------------------------------------
# test_figures.py    Shift figure, step study and cost figures
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import statistics
import subprocess
import threading
import time
from pathlib import Path

import pytest

from kuvas import KuvasError, costs, derate, engine, stepstudy
from test_characterise import written_cell

ROOT = Path(__file__).resolve().parents[1]


# ---- fresh-to-aged figure ----------------------------------------------------

def tables(*entries):
    return {("INVx1_ASAP7_75t_R", "Y", "A", "", "cell_rise"): dict(entries)}


def test_shift_figure_by_hand():
    fresh = tables(((5, 1), 10.0), ((5, 2), 100.0), ((10, 1), 30.0))
    aged = tables(((5, 1), 14.0), ((5, 2), 130.0), ((10, 1), 41.0))
    # 10 -> 14 ps: 4 / max(0.7, 2) = 2.0; 100 -> 130 ps: 30 / 6.5 = 4.615385;
    # 30 -> 41 ps: 11 / max(2.05, 2) = 5.365854
    figures = derate.shift_figures(fresh, aged)
    assert sorted(figures) == pytest.approx([2.0, 4.615385, 5.365854], rel=1e-6)
    assert statistics.median(figures) == pytest.approx(4.615385, rel=1e-6)


def test_shift_figure_sense():
    # A slower fresh library than aged gives a negative figure, never a positive one.
    assert derate.shift_figures(tables(((5, 1), 50.0)), tables(((5, 1), 40.0))) == [pytest.approx(-5.0)]


@pytest.mark.parametrize("aged_ps, expected", [(39.9, 9.9 / 2.0), (40.1, 10.1 / 2.005)])
def test_shift_figure_floor_just_past_40_ps(aged_ps, expected):
    assert derate.shift_figures(tables(((5, 1), 30.0)), tables(((5, 1), aged_ps))) == [pytest.approx(expected)]


def test_shift_figure_only_shared_points():
    fresh = tables(((5, 1), 10.0), ((7.5, 1), 12.0))
    aged = tables(((5, 1), 14.0), ((6, 1), 15.0))
    assert derate.shift_figures(fresh, aged) == [pytest.approx(2.0)]


def test_shift_figure_missing_arc():
    with pytest.raises(KuvasError, match="aged library lacks"):
        derate.shift_figures(tables(((5, 1), 10.0)), {})


def test_shift_figure_no_shared_entry():
    with pytest.raises(KuvasError, match="share no delay entry"):
        derate.shift_figures(tables(((5, 1), 10.0)), tables(((6, 1), 10.0)))


# ---- shift check -------------------------------------------------------------

@pytest.mark.parametrize("medians", [{"R": 4.001, "SL": 3.999}, {"SL": 3.999, "R": 4.001}])
def test_short_flavours_just_past_the_bound(medians):
    assert derate.short_flavours(medians) == ["SL"]


def test_short_flavours_at_the_bound_and_nan():
    assert derate.short_flavours({"R": 4.0}) == []
    assert derate.short_flavours({"L": float("nan")}) == ["L"]


def small_library(path, name, rise, fall):
    """One inverter with a 1x2 delay table per edge."""
    def table(kind, values):
        return (f'        {kind} (delay_2) {{ index_1 ("10"); index_2 ("1, 2"); '
                f'values ("{values[0]}, {values[1]}"); }}\n')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"library ({name}) {{\n  cell (INVx1_ASAP7_75t_R) {{\n    pin (Y) {{\n"
                    "      timing () {\n        related_pin : \"A\";\n"
                    + table("cell_rise", rise) + table("cell_fall", fall)
                    + "      }\n    }\n  }\n}\n")


def run_check(tmp_path, aged_ps):
    """Fresh 100 ps everywhere; the aged median entry is aged_ps."""
    for corner, rise, fall in (("tt", (100, 100), (100, 100)),
                               ("tt_aged", (200, aged_ps), (aged_ps, 100))):
        name = f"asap7_kuvas_R_{corner}"
        small_library(tmp_path / corner / f"{name}.lib", name, rise, fall)
    parser = argparse.ArgumentParser()
    derate.add_arguments(parser)
    return derate.command(parser.parse_args(["--check", "--lib", str(tmp_path),
                                             "--flavours", "R"]))


def test_shift_check_just_above_four(tmp_path, capsys):
    # figures 10, 4.0013 twice and 0, median (125.01 - 100) / (0.05 * 125.01) = 4.0013
    assert run_check(tmp_path, 125.01) == 0
    assert "R: median (aged - fresh) / max(0.05 aged, 2 ps) = 4.00 over 4" in capsys.readouterr().out


def test_shift_check_just_below_four(tmp_path):
    # (124.99 - 100) / (0.05 * 124.99) = 3.9987
    with pytest.raises(KuvasError, match=r"below 4 in R \(3.999\)"):
        run_check(tmp_path, 124.99)


def test_shift_check_missing_library(tmp_path):
    name = "asap7_kuvas_R_tt"
    small_library(tmp_path / "tt" / f"{name}.lib", name, (100, 100), (100, 100))
    parser = argparse.ArgumentParser()
    derate.add_arguments(parser)
    with pytest.raises(KuvasError, match="asap7_kuvas_R_tt_aged.lib"):
        derate.command(parser.parse_args(["--check", "--lib", str(tmp_path), "--flavours", "R"]))


def test_delay_tables_of_a_written_cell(tmp_path):
    path = written_cell(tmp_path, "INVx1_ASAP7_75t_R", [5.0, 20.0, 80.0])
    found = derate.delay_tables(path)
    assert {key[4] for key in found} == {"cell_rise", "cell_fall"}
    assert all(len(entries) == 9 for entries in found.values())


@pytest.mark.parametrize("text", ["library (x) { cell (A) { pin (Y) {", ""])
def test_delay_tables_of_a_garbled_library(tmp_path, text):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(KuvasError):
        derate.delay_tables(path)


def test_delay_tables_of_a_missing_library(tmp_path):
    with pytest.raises(KuvasError, match="absent.lib"):
        derate.delay_tables(tmp_path / "absent.lib")


# ---- step-halving study ------------------------------------------------------

@pytest.mark.parametrize("normal, halved", [(20e-12, 20.1e-12), (20.1e-12, 20e-12)])
def test_step_change_both_orders(normal, halved):
    assert stepstudy.change(normal, halved) == pytest.approx(abs(halved - normal) / normal * 100)


def test_step_change_just_past_the_bound():
    assert stepstudy.change(100.0, 100.49) <= stepstudy.BOUND_PCT < stepstudy.change(100.0, 100.51)


def test_step_change_of_zero():
    with pytest.raises(KuvasError):
        stepstudy.change(0.0, 1e-12)


# ---- cost figures ------------------------------------------------------------

def cost_files(tmp_path, corner, decks, statuses, wall_s=10.0, workers=2):
    folder = tmp_path / "cells" / corner
    folder.mkdir(parents=True)
    (folder / "costs.json").write_text(json.dumps({"corner": corner, "corners": ["tt", "tt_aged"], "wall_s": wall_s,
                                                   "workers": workers, "decks": decks}))
    for status in statuses:
        record = {"corner": corner, "ok": True, "rounds": 2, "sweeps": 1, "arcs": {"A->Y": [7, 7]}} | status
        (folder / f"{status['cell']}.status.json").write_text(json.dumps(record))


def deck(name, cpu_s, points):
    return {"deck": name, "cpu_s": cpu_s, "peak_kb": 1000 * points, "points": points}


def test_cost_summary_by_hand(tmp_path):
    # Both corners ran in one pool of 2 workers for 10 s, so the core use is
    # 19.0 core-s / (10 s x 2) = 0.95, counted once for the two files. The
    # sigma decks' 0.7 core-s count apart from the arc decks and the cells'.
    cost_files(tmp_path, "tt", [deck("tt/INVx1_ASAP7_75t_R/truth/plain", 0.1, 2),
                                deck("tt/INVx1_ASAP7_75t_R/capacitance/A/none", 0.2, 1),
                                deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 10.0, 100),
                                deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 5.0, 20),
                                deck("tt/INVx1_ASAP7_75t_L/A->Y/none", 1.0, 10)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 120, "entries": 60},
                {"cell": "INVx1_ASAP7_75t_L", "points": 10, "entries": 0, "ok": False}])
    cost_files(tmp_path, "tt_aged", [deck("tt_aged/INVx1_ASAP7_75t_R/A->Y/none", 2.0, 10),
                                     deck("tt_aged/INVx1_ASAP7_75t_R/sigma/A->Y/none", 0.6, 30),
                                     deck("tt_aged/INVx1_ASAP7_75t_R/sigma/pairs-0/A->Y/none", 0.1, 5)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5}])
    found = costs.summary(tmp_path / "cells")
    assert found["core_seconds"] == pytest.approx(19.0)
    assert found["transient_points"] == 140
    assert found["seconds_per_point"] == pytest.approx(18.0 / 140)
    assert found["peak_mb"] == pytest.approx(100000 / 1024)
    assert found["points_per_entry"] == pytest.approx(140 / 65)
    assert found["core_use"] == pytest.approx(0.95)
    assert found["sigma"] == {"decks": 2, "runs": 35, "pair_runs": 5, "core_s": pytest.approx(0.7),
                              "peak_mb": pytest.approx(30000 / 1024)}
    assert found["wall_s"] == pytest.approx(10.0)
    # a cell's core-seconds are those of its own decks at its own corner
    assert [(cell["cell"], cell["corner"], cell["core_s"]) for cell in found["cells"]] == [
        ("INVx1_ASAP7_75t_L", "tt", pytest.approx(1.0)), ("INVx1_ASAP7_75t_R", "tt", pytest.approx(15.3)),
        ("INVx1_ASAP7_75t_R", "tt_aged", pytest.approx(2.0))]
    assert found["kinds"] == [
        {"kind": "INVx1", "corner": "tt", "cells": 2, "points": 130, "entries": 60, "core_s": pytest.approx(16.3),
         "sigma_core_s": 0.0, "transients": None, "sigma_runs": [0, 0]},
        {"kind": "INVx1", "corner": "tt_aged", "cells": 1, "points": 10, "entries": 5, "core_s": pytest.approx(2.0),
         "sigma_core_s": pytest.approx(0.7), "transients": None, "sigma_runs": None}]
    assert found["transients_per_entry"] is None


def test_sigma_runs_per_device_per_base_point_by_hand(tmp_path, capsys):
    # INVx1 R ran 300 sigma runs and INVx1 L 500, each of 2 devices on 49 base points:
    # 800 / 196 = 4.08 runs per device per base point for the kind
    cost_files(tmp_path, "tt_aged", [deck("tt_aged/INVx1_ASAP7_75t_R/sigma/nominal/A->Y/none", 3.0, 300),
                                     deck("tt_aged/INVx1_ASAP7_75t_L/sigma/nominal/A->Y/none", 5.0, 500)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5,
                 "sigma": {"runs": 300, "devices": 2, "base_points": 49}},
                {"cell": "INVx1_ASAP7_75t_L", "points": 10, "entries": 5,
                 "sigma": {"runs": 500, "devices": 2, "base_points": 49}}])
    (row,) = costs.summary(tmp_path / "cells")["kinds"]
    assert row["sigma_runs"] == [800, 196] and costs.sigma_rate(row) == "4.08"
    assert costs.main([str(tmp_path / "cells")]) == 0
    assert "sigma      8.0 core-s, 4.08 runs per device per base point" in capsys.readouterr().out


def test_sigma_runs_of_a_build_without_base_points(tmp_path):
    # builds before the screen kept no base points, so the figure is not given
    cost_files(tmp_path, "tt_aged", [deck("tt_aged/INVx1_ASAP7_75t_R/sigma/A->Y/none", 3.0, 300)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5, "sigma": {"runs": 300, "devices": 2}}])
    (row,) = costs.summary(tmp_path / "cells")["kinds"]
    assert row["sigma_runs"] is None and costs.sigma_rate(row) == "-"


def test_core_use_of_two_separate_runs(tmp_path):
    # corners run one after the other: (4 + 2) core-s over (10 x 2 + 5 x 4) core-s of pool time
    cost_files(tmp_path, "tt", [deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 4.0, 10)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5}], wall_s=10.0, workers=2)
    cost_files(tmp_path, "tt_aged", [deck("tt_aged/INVx1_ASAP7_75t_R/A->Y/none", 2.0, 10)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5}], wall_s=5.0, workers=4)
    assert costs.summary(tmp_path / "cells")["core_use"] == pytest.approx(6.0 / 40.0)


@pytest.mark.parametrize("lacks", ["entries", "corner"])
def test_cost_summary_of_a_garbled_status(tmp_path, lacks):
    cost_files(tmp_path, "tt", [deck("tt/INVx1_ASAP7_75t_R/truth/plain", 0.1, 2)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 3, "entries": 1}])
    path = tmp_path / "cells" / "tt" / "INVx1_ASAP7_75t_R.status.json"
    record = json.loads(path.read_text())
    del record[lacks]
    path.write_text(json.dumps(record))
    with pytest.raises(KuvasError, match=f"INVx1_ASAP7_75t_R.status.json lacks {lacks}"):
        costs.summary(tmp_path / "cells")


def test_cost_summary_of_a_costs_file_without_its_corner(tmp_path):
    cost_files(tmp_path, "tt", [deck("tt/INVx1_ASAP7_75t_R/truth/plain", 0.1, 2)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 3, "entries": 1}])
    path = tmp_path / "cells" / "tt" / "costs.json"
    path.write_text(path.read_text().replace('"corner"', '"place"'))
    with pytest.raises(KuvasError, match="costs.json lacks corner"):
        costs.summary(tmp_path / "cells")


def test_costs_file_of_a_build_before_the_one_pool(tmp_path):
    # decks named without their corner and no worker count: the cell still gets its own
    # decks, and the core use is not known
    folder = tmp_path / "cells" / "tt"
    folder.mkdir(parents=True)
    (folder / "costs.json").write_text(json.dumps({"corner": "tt", "wall_s": 5.0, "decks": [
        deck("INVx1_ASAP7_75t_R/A->Y/none", 4.0, 10), deck("INVx1_ASAP7_75t_L/A->Y/none", 1.0, 10)]}))
    (folder / "INVx1_ASAP7_75t_R.status.json").write_text(json.dumps(
        {"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "ok": True, "points": 10, "entries": 4, "arcs": {}}))
    found = costs.summary(tmp_path / "cells")
    assert [(cell["cell"], cell["core_s"]) for cell in found["cells"]] == [("INVx1_ASAP7_75t_R", pytest.approx(4.0))]
    assert found["core_use"] != found["core_use"]


def test_costs_before_and_after(tmp_path, capsys):
    cost_files(tmp_path / "after", "tt", [deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 2.0, 10)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 10, "entries": 5, "transients": 25}])
    cost_files(tmp_path / "before", "tt", [deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 6.0, 30)],
               [{"cell": "INVx1_ASAP7_75t_R", "points": 30, "entries": 5}], wall_s=20.0)
    assert costs.main([str(tmp_path / "after" / "cells"), "--before", str(tmp_path / "before" / "cells")]) == 0
    out = capsys.readouterr().out
    assert "before: 6 core-seconds, 20 s wall, 15% of the pool's core time used, 6.00 points per written entry" in out
    assert "tt       INVx1         6.00 ->  2.00 points,     - ->  5.00 transients per entry      6.0 ->      2.0 core-s" \
        in out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_transients_per_written_entry(tmp_path, capsys, order):
    # 230 + 40 runs for 60 + 20 entries of INVx1 at tt: 3.375 a written entry; the L cell left
    # out counts its runs too, as it does its points
    statuses = [{"cell": "INVx1_ASAP7_75t_R", "points": 120, "entries": 60, "transients": 230},
                {"cell": "INVx1_ASAP7_75t_L", "points": 25, "entries": 20, "transients": 40}]
    cost_files(tmp_path, "tt", [deck("tt/INVx1_ASAP7_75t_R/A->Y/none", 2.0, 230)], [statuses[i] for i in order])
    found = costs.summary(tmp_path / "cells")
    assert found["transients_per_entry"] == pytest.approx(270 / 80)
    assert found["kinds"][0]["transients"] == 270
    assert costs.main([str(tmp_path / "cells")]) == 0
    out = capsys.readouterr().out
    assert "transients per written entry: 3.38" in out and "1.81 points and  3.38 transients per entry" in out


def test_costs_of_a_missing_build(tmp_path, capsys):
    assert costs.main([str(tmp_path / "nothing")]) == 1
    assert "no costs.json" in capsys.readouterr().err


def test_cost_summary_of_an_unreadable_costs_file(tmp_path):
    cost_files(tmp_path, "tt", [], [])
    (tmp_path / "cells" / "tt" / "costs.json").write_text('{"decks": [')
    with pytest.raises(KuvasError, match="can't be read"):
        costs.summary(tmp_path / "cells")


def test_cost_summary_of_nothing(tmp_path):
    with pytest.raises(KuvasError, match="no costs.json"):
        costs.summary(tmp_path)


# Listed miss: this case compares two separate runs of the probe, and under load
# their CPU times differ beyond its bounds (1.58 against 2.38 s in one CI run
# while other jobs shared the machine). The case below reads the same process.
@pytest.mark.xfail(strict=False, reason="two separate ngspice runs differ in CPU time under load")
def test_cost_of_one_deck_against_proc(tmp_path):
    """A deck's CPU time and peak memory from the pool agree with /proc read while ngspice runs."""
    deck = engine.Deck("probe", (ROOT / "tests" / "cases" / "figures_probe.sp").read_text(), ("value",), 1)
    text, cost = engine._run(deck, tmp_path / "run")
    assert "kuvas point 0 pass 1" in text
    folder = next((tmp_path / "run").iterdir())
    process = subprocess.Popen(["ngspice", "-b", "-o", "again.log", "deck.sp"], cwd=folder,
                               env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    peak_kb, ticks = 0, 0
    while process.poll() is None:
        try:
            status = Path(f"/proc/{process.pid}/status").read_text()
            fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            break
        found = re.search(r"VmHWM:\s+(\d+) kB", status)
        peak_kb = max(peak_kb, int(found.group(1)) if found else 0)
        ticks = max(ticks, int(fields[11]) + int(fields[12]))
        time.sleep(0.01)
    seconds = ticks / os.sysconf("SC_CLK_TCK")
    # The probe ends in a pause, so the last reading holds nearly all of its work.
    assert 0.67 < cost["cpu_s"] / seconds < 1.5
    assert 0.8 < cost["peak_kb"] / peak_kb < 1.25


def test_cost_of_one_deck_against_proc_of_the_same_process(tmp_path):
    """The pool's CPU time and peak memory of a deck against /proc read from that very process."""
    deck = engine.Deck("probe", (ROOT / "tests" / "cases" / "figures_probe.sp").read_text(), ("value",), 1)
    runs = (tmp_path / "run").resolve()
    done = {}
    worker = threading.Thread(target=lambda: done.update(zip(("text", "cost"), engine._run(deck, tmp_path / "run"))))
    worker.start()
    peak_kb, ticks, seen = 0, 0, set()
    while worker.is_alive():
        for entry in Path("/proc").iterdir():
            if not entry.name.isdigit():
                continue
            try:
                if (entry / "comm").read_text().strip() != "ngspice" or (entry / "cwd").resolve().parent != runs:
                    continue
                status = (entry / "status").read_text()
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            seen.add(entry.name)
            found = re.search(r"VmHWM:\s+(\d+) kB", status)
            peak_kb = max(peak_kb, int(found.group(1)) if found else 0)
            ticks = max(ticks, int(fields[11]) + int(fields[12]))
        time.sleep(0.01)
    worker.join()
    assert len(seen) == 1, seen
    assert "kuvas point 0 pass 1" in done["text"]
    seconds = ticks / os.sysconf("SC_CLK_TCK")
    # The probe ends in a pause, so the last reading holds nearly all of its work.
    assert 0.67 < done["cost"]["cpu_s"] / seconds < 1.5
    assert 0.8 < done["cost"]["peak_kb"] / peak_kb < 1.25
