# ------------------------------------------------------------------------------
# test_characterise.py    Truth tables, arcs, settling, capacitance, refinement, merge
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kuvas import KuvasError, characterise, cli, engine, kit, levels, liberty, logic, merge, netlist, refine
from kuvas.library import read_library

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "library.toml"
REAL    = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R",
           "NOR2xp33_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]
PS, FF  = 1e-12, 1e-15
NAMES   = ("delay_first", "delay_second", "slew_first", "slew_second")

# Header of the kit's R flavour at tt, as kuvas kit records it.
HEADER = {
    "delay_model": "table_lookup", "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
    "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW", "capacitive_load_unit": [1, "ff"],
    "input_threshold_pct_fall": 50, "input_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
    "slew_lower_threshold_pct_fall": 10, "slew_lower_threshold_pct_rise": 10,
    "slew_upper_threshold_pct_fall": 90, "slew_upper_threshold_pct_rise": 90,
    "slew_derate_from_library": 1, "nom_process": 1, "nom_temperature": 25, "nom_voltage": 0.7,
    "operating_conditions": {"name": "PVT_0P7V_25C", "process": 1, "temperature": 25, "voltage": 0.7},
    "default_operating_conditions": "PVT_0P7V_25C",
    "voltage_map": {"VDD": 0.7, "VSS": 0, "GND": 0},
    "input_voltage": {"name": "default_VDD_VSS_input", "vil": 0, "vih": 0.7, "vimin": 0, "vimax": 0.7},
    "output_voltage": {"name": "default_VDD_VSS_output", "vol": 0, "voh": 0.7, "vomin": 0, "vomax": 0.7},
}


# ---- synthetic cells and arcs ----------------------------------------------------

def synthetic_cell(name="INVx1_ASAP7_75t_R", header=HEADER):
    facts = {"flavour": name.rsplit("_", 1)[1], "area": 0.04374, "inputs": ["A"], "outputs": ["Y"], "arcs": []}
    return characterise.Cell(name, "tt", facts, dict(header), Path("unused.sp"), Path("unused.pm"),
                             0.7, 25, ["VSS", "VDD", "A", "Y"], PS, FF)


def synthetic_arc(index_1, index_2, states=(({}, False),)):
    return characterise.Arc("Y", "A", "negative_unate", None, None, list(index_1), list(index_2), list(states))


def wide_grid(arc):
    xs = sorted(set(arc.index_1) | set(refine.midpoints(arc.index_1)))
    ys = sorted(set(arc.index_2) | set(refine.midpoints(arc.index_2)))
    return [(x, y) for x in xs for y in ys]


def fill(arc, function, number=0):
    """Simulated values in seconds, as a deck prints them, from function(x, y) -> {name: ps}."""
    arc.simulated[number] = {point: {name: value * PS for name, value in function(*point).items()}
                             for point in wide_grid(arc)}


def plane(x, y):
    return {"delay_first": 3.0 + 0.4 * x + 2.5 * y, "delay_second": 4.0 + 0.3 * x + 3.0 * y,
            "slew_first": 5.0 + 0.8 * x + 4.0 * y, "slew_second": 6.0 + 0.7 * x + 5.0 * y}


def bumped(base, bumps):
    """base with bumps {(x, y, name): ps} added at single points off the grid."""
    def function(x, y):
        values = base(x, y)
        for (bx, by, name), bump in bumps.items():
            if (bx, by) == (x, y):
                values[name] += bump
        return values
    return function


# ---- refinement: no miss ------------------------------------------------------------

KIT_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
KIT_LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


@pytest.mark.parametrize("function", [
    plane,
    lambda x, y: {name: value + 0.01 * x * y for name, value in plane(x, y).items()},
], ids=["plane", "bilinear"])
def test_exact_surface_needs_no_refinement(function):
    cell, arc = synthetic_cell(), synthetic_arc(KIT_SLEWS, KIT_LOADS)
    fill(arc, function)
    assert characterise.misses(arc, cell) == []
    assert characterise.grow(cell, arc) is True
    assert (arc.index_1, arc.index_2, arc.failed) == (KIT_SLEWS, KIT_LOADS, "")


# ---- refinement: limits ---------------------------------------------------------------

# On this grid delay_second is cell_rise (the output falls with the input rising) and
# equals 98 ps at slew 15, load 2, so 2% of it is 2.0 ps and the relative limit holds.
# slew_first is fall_transition and equals 10 ps at slew 30, load 3, where 0.8 ps holds.
SMALL_SLEWS, SMALL_LOADS = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0]


def curved(x, y):
    return {"delay_first": 20.0 + x + y, "delay_second": 60.0 + 2.0 * x + 4.0 * y,
            "slew_first": 1.0 + 0.1 * x + 2.0 * y, "slew_second": 10.0 + x + 2.0 * y}


def refined(bumps):
    cell, arc = synthetic_cell(), synthetic_arc(SMALL_SLEWS, SMALL_LOADS)
    assert curved(15.0, 2.0)["delay_second"] == 98.0 and curved(30.0, 3.0)["slew_first"] == 10.0
    fill(arc, bumped(curved, bumps))
    done = characterise.grow(cell, arc)
    return done, arc


@pytest.mark.parametrize("bumps, index_1, index_2", [
    ({(15.0, 2.0, "delay_second"): 1.99},  SMALL_SLEWS, SMALL_LOADS),
    ({(15.0, 2.0, "delay_second"): 2.01},  [10.0, 15.0, 20.0, 40.0], SMALL_LOADS),
    ({(15.0, 2.0, "delay_second"): -1.91}, SMALL_SLEWS, SMALL_LOADS),
    ({(15.0, 2.0, "delay_second"): -1.93}, [10.0, 15.0, 20.0, 40.0], SMALL_LOADS),
    ({(30.0, 3.0, "slew_first"): 0.79},    SMALL_SLEWS, SMALL_LOADS),
    ({(30.0, 3.0, "slew_first"): 0.81},    [10.0, 20.0, 30.0, 40.0], [1.0, 2.0, 3.0, 4.0]),
    ({(30.0, 3.0, "slew_first"): -0.81},   [10.0, 20.0, 30.0, 40.0], [1.0, 2.0, 3.0, 4.0]),
    ({(20.0, 1.5, "slew_second"): 0.81},   SMALL_SLEWS, [1.0, 1.5, 2.0, 4.0]),
    ({(15.0, 2.0, "delay_second"): 2.01, (30.0, 3.0, "slew_first"): 0.81},
     [10.0, 15.0, 20.0, 30.0, 40.0], [1.0, 2.0, 3.0, 4.0]),
], ids=["2% inside", "2% past", "2% inside below", "2% past below", "0.8 ps inside", "0.8 ps past",
        "0.8 ps past below", "load midpoint only", "both"])
def test_midpoints_join_where_they_miss(bumps, index_1, index_2):
    # below the plane the limit shrinks: 2% of 98 - 1.91 is 1.9218 ps, of 98 - 1.93 is 1.9214 ps
    done, arc = refined(bumps)
    assert (arc.index_1, arc.index_2) == (index_1, index_2)
    assert done is (index_1 == SMALL_SLEWS and index_2 == SMALL_LOADS)
    assert arc.failed == ""


def test_miss_names_its_table():
    cell, arc = synthetic_cell(), synthetic_arc(SMALL_SLEWS, SMALL_LOADS)
    fill(arc, bumped(curved, {(30.0, 3.0, "slew_first"): 0.81}))
    (miss,) = characterise.misses(arc, cell)
    assert miss[:3] == (30.0, 3.0, "fall_transition")
    assert miss[3] == pytest.approx(0.81, abs=1e-6)


# ---- refinement: growth limit ---------------------------------------------------------

def test_fifteen_points_are_allowed():
    cell, arc = synthetic_cell(), synthetic_arc([float(x) for x in range(1, 15)], [1.0, 2.0])
    fill(arc, bumped(plane, {(7.5, 1.0, "delay_first"): 5.0}))
    assert characterise.grow(cell, arc) is False
    assert len(arc.index_1) == characterise.MOST_POINTS == 15
    assert 7.5 in arc.index_1 and arc.failed == ""


@pytest.mark.parametrize("first, last, table, slew", [
    (("delay_second", 5.0), ("slew_first", 7.0), "fall_transition", 14.5),
    (("slew_first", 7.0), ("delay_second", 5.0), "fall_transition", 1.5),
])
def test_sixteenth_point_fails_the_arc(first, last, table, slew):
    cell, arc = synthetic_cell(), synthetic_arc([float(x) for x in range(1, 16)], [1.0, 2.0])
    fill(arc, bumped(plane, {(1.5, 1.0, first[0]): first[1], (14.5, 1.0, last[0]): last[1]}))
    assert characterise.grow(cell, arc) is True
    assert len(arc.index_1) == 15
    assert f"{table} misses by 7.00 ps" in arc.failed
    assert f"slew {slew} " in arc.failed
    assert "A->Y" in arc.failed


def test_load_axis_limit():
    cell, arc = synthetic_cell(), synthetic_arc([1.0, 2.0], [float(y) for y in range(1, 16)])
    fill(arc, bumped(plane, {(1.0, 9.5, "delay_first"): 3.0}))
    assert characterise.grow(cell, arc) is True
    assert "cell_fall misses by 3.00 ps" in arc.failed


# ---- slowest state ---------------------------------------------------------------

def two_states(order):
    """Two falling states whose slowness swaps between (10, 1) and (20, 2)."""
    values = {
        "B=1": {(10.0, 1.0): {"delay_first": 30, "delay_second": 25, "slew_first": 12, "slew_second": 14},
                (20.0, 2.0): {"delay_first": 40, "delay_second": 33, "slew_first": 16, "slew_second": 18}},
        "B=0": {(10.0, 1.0): {"delay_first": 20, "delay_second": 27, "slew_first": 15, "slew_second": 11},
                (20.0, 2.0): {"delay_first": 45, "delay_second": 31, "slew_first": 13, "slew_second": 19}},
    }
    sides = {"B=1": {"B": 1}, "B=0": {"B": 0}}
    arc = synthetic_arc([10.0, 20.0], [1.0, 2.0], [(sides[name], False) for name in order])
    for number, name in enumerate(order):
        arc.simulated[number] = {point: {key: value * PS for key, value in entries.items()}
                                 for point, entries in values[name].items()}
    return arc


@pytest.mark.parametrize("order", [("B=1", "B=0"), ("B=0", "B=1")])
def test_worst_picks_the_slowest_state_per_point(order):
    cell, arc = synthetic_cell(), two_states(order)
    first = characterise.worst(arc, cell, (10.0, 1.0))
    second = characterise.worst(arc, cell, (20.0, 2.0))
    assert first == pytest.approx({"cell_fall": 30, "cell_rise": 27, "fall_transition": 15, "rise_transition": 14})
    assert second == pytest.approx({"cell_fall": 45, "cell_rise": 33, "fall_transition": 16, "rise_transition": 19})


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_a_rising_and_a_falling_state(swap):
    # state "rises" gives cell_rise from delay_first, state "falls" from delay_second
    rises = ({"B": 0}, True), {"delay_first": 30, "delay_second": 20, "slew_first": 9, "slew_second": 7}
    falls = ({"B": 1}, False), {"delay_first": 25, "delay_second": 35, "slew_first": 8, "slew_second": 6}
    states = [falls, rises] if swap else [rises, falls]
    cell, arc = synthetic_cell(), synthetic_arc([1.0, 2.0], [1.0, 2.0], [state for state, _ in states])
    for number, (_, values) in enumerate(states):
        arc.simulated[number] = {(1.0, 1.0): {key: value * PS for key, value in values.items()}}
    assert characterise.worst(arc, cell, (1.0, 1.0)) == pytest.approx(
        {"cell_rise": 35, "cell_fall": 25, "rise_transition": 9, "fall_transition": 8})


# ---- arcs of a truth table ------------------------------------------------------

def planned(truth, inputs, arcs):
    """A synthetic cell with the given truth table and kit arcs [(related, when)], arcs planned."""
    cell = synthetic_cell("XNOR2xp5_ASAP7_75t_SL")
    cell.facts = dict(cell.facts, inputs=list(inputs),
                      arcs=[{"pin": "Y", "related_pin": related, "when": when, "sdf_cond": when,
                             "index_1": [5.0, 10.0], "index_2": [1.0, 2.0]} for related, when in arcs])
    cell.truth = {"Y": truth}
    characterise.plan_arcs(cell)
    return cell


def test_when_that_admits_no_state_names_cell_pin_and_condition():
    # XNOR2 with a when that names the related pin: A & B never holds across an edge of A
    cell = planned((1, 0, 0, 1), ["A", "B"], [("A", "A & B"), ("B", "A")])
    assert cell.failures == ["XNOR2xp5_ASAP7_75t_SL: arc A->Y when 'A & B': the condition admits no sensitising state"]
    assert [(arc.related, arc.sense) for arc in cell.arcs] == [("B", "positive_unate")]


def test_pin_that_never_moves_the_output_is_refused():
    cell = planned((0, 1, 0, 1), ["A", "B"], [("A", None), ("B", None)])
    assert cell.failures == ["XNOR2xp5_ASAP7_75t_SL: arc A->Y: A never moves Y in the truth table, so the arc has no state"]


def test_garbled_when_fails_the_cell():
    cell = planned((1, 0, 0, 1), ["A", "B"], [("A", "B &")])
    assert len(cell.failures) == 1 and cell.failures[0].startswith("XNOR2xp5_ASAP7_75t_SL: arc A->Y when 'B &': ")


def test_when_arcs_and_the_default_share_their_states():
    # AOI22xp33 pin A1: three when arcs of one state each and a default arc over all
    # three; the default holds no sweep of its own.
    inputs = ["A1", "A2", "B1", "B2"]
    truth = logic.table("!((A1 & A2) | (B1 & B2))", inputs)
    whens = ["A2 & B1 & !B2", "A2 & !B1 & B2", "A2 & !B1 & !B2", None]
    cell = planned(truth, inputs, [("A1", when) for when in whens])
    assert cell.failures == []
    assert [len(arc.states) for arc in cell.arcs] == [1, 1, 1, 3]
    assert len(cell.sweeps) == 3
    default = cell.arcs[3]
    for arc in cell.arcs[:3]:
        assert any(arc.simulated[0] is store for store in default.simulated.values())


# ---- writer ---------------------------------------------------------------------

def test_writer_takes_tables_as_data(tmp_path):
    rows = [[1.0, 2.0], [3.0, 4.0]]
    timing = liberty.Timing("A", "positive_unate", "B", "B", [5.0, 10.0], [1.0, 2.0],
                            {table: [[value + number for value in row] for row in rows]
                             for number, table in enumerate(liberty.TABLES)})
    model = liberty.CellModel("XNOR2xp5_ASAP7_75t_SL", "tt", "SL", 0.08748, HEADER,
                              {"A": {"rise": 0.5, "fall": 0.6}, "B": {"rise": 0.7, "fall": 0.4}},
                              {"Y": "(A & B) | (!A & !B)"}, {"Y": [timing]})
    liberty.write_cell(tmp_path / "cell.lib", model, "corner tt")
    text = (tmp_path / "cell.lib").read_text()
    assert "_range" not in text
    cell = parse_liberty(text).get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["capacitance"]) == 0.6 and float(pins["B"]["capacitance"]) == 0.7
    assert float(pins["B"]["rise_capacitance"]) == 0.7 and float(pins["B"]["fall_capacitance"]) == 0.4
    (group,) = pins["Y"].get_groups("timing")
    assert str(group["when"]).strip('"') == "B" and str(group["sdf_cond"]).strip('"') == "B"
    assert group.get_groups("fall_transition")[0].get_array("values").tolist() == [[4.0, 5.0], [6.0, 7.0]]


# ---- merge ---------------------------------------------------------------------

def written_cell(folder, name, slews, ok=True, failures=(), comment="corner tt: tt models, 0.7 V, 25 C, fresh devices",
                 header=HEADER, corner="tt"):
    """A cell file and status as kuvas characterise leaves them, from synthetic tables."""
    cell = synthetic_cell(name, header)
    cell.corner = corner
    cell.truth = {"Y": (1, 0)}
    cell.pins = {"A": {"rise": 0.62, "fall": 0.61}}
    arc = synthetic_arc(slews, [1.44, 5.76, 23.04])
    arc.simulated[0] = {(x, y): {key: value * PS for key, value in plane(x, y).items()}
                        for x in slews for y in arc.index_2}
    cell.arcs = [arc]
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    liberty.write_cell(folder / f"{name}.lib", characterise.cell_model(cell), comment)
    record = {"cell": name, "corner": corner, "ok": ok, "failures": list(failures), "points": 36, "arcs": {}}
    (folder / f"{name}.status.json").write_text(json.dumps(record))
    return folder / f"{name}.lib"


def merge_arguments(tmp_path, cells, corner="tt", stamp=None):
    return argparse.Namespace(corner=corner, flavour="R", cells=list(cells), source=str(tmp_path / "cells"),
                              out=str(tmp_path / "lib"), stamp=stamp)


def merged(tmp_path, corner="tt"):
    path = tmp_path / "lib" / corner / f"asap7_kuvas_R_{corner}.lib"
    return path, parse_liberty(path.read_text())


@pytest.mark.parametrize("order", [("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"),
                                   ("INVx8_ASAP7_75t_R", "INVx1_ASAP7_75t_R")])
def test_merge_two_cells(tmp_path, order):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 20.0, 80.0, 320.0])
    written_cell(tmp_path / "cells", "INVx8_ASAP7_75t_R", [5.0, 20.0, 80.0, 640.0])
    status = cli.main(["merge", "--corner", "tt", "--flavour", "R", "--cells", *order,
                       "--from", str(tmp_path / "cells"), "--out", str(tmp_path / "lib")])
    assert status == 0
    path, library = merged(tmp_path)
    assert library.args == ["asap7_kuvas_R_tt"]
    assert sorted(group.args[0] for group in library.get_groups("cell")) == sorted(order)
    assert float(library["default_max_transition"]) == 640.0
    assert len(library.get_groups("lu_table_template")) == 2
    assert path.read_text().count("default_max_transition") == 1


def test_failed_cell_is_left_out_whole(tmp_path, capsys):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 20.0, 80.0, 320.0])
    reason = "A->Y cell_rise misses by 3.10 ps at slew 160.0 load 11.52 with 15 points on an axis"
    # a stale file of an earlier run lies next to the failed status
    written_cell(tmp_path / "cells", "INVx8_ASAP7_75t_R", [5.0, 20.0, 80.0, 640.0], ok=False, failures=[reason])
    merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]))
    path, library = merged(tmp_path)
    assert [group.args[0] for group in library.get_groups("cell")] == ["INVx1_ASAP7_75t_R"]
    assert "INVx8" not in path.read_text()
    assert float(library["default_max_transition"]) == 320.0
    out = capsys.readouterr().out
    assert "INVx8_ASAP7_75t_R left out" in out and reason in out


def test_cell_file_missing_a_table_is_left_out(tmp_path, capsys):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 20.0, 80.0, 320.0])
    damaged = written_cell(tmp_path / "cells", "INVx8_ASAP7_75t_R", [5.0, 20.0, 80.0, 320.0])
    text = re.sub(r"(?ms)^        (cell_fall|fall_transition) \(.*?^        \}\n", "", damaged.read_text())
    assert "cell_fall" not in text and "cell_rise" in text
    damaged.write_text(text)
    try:
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]))
    except KuvasError as error:
        assert "INVx8_ASAP7_75t_R" in str(error)
        return
    path, library = merged(tmp_path)
    assert "INVx8_ASAP7_75t_R" not in [group.args[0] for group in library.get_groups("cell")]
    assert "INVx8_ASAP7_75t_R" in capsys.readouterr().out


def test_every_cell_failed(tmp_path):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 320.0], ok=False, failures=["truth table"])
    with pytest.raises(KuvasError, match="every cell"):
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R"]))
    assert not (tmp_path / "lib" / "tt" / "asap7_kuvas_R_tt.lib").exists()


def test_cell_never_characterised(tmp_path):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 320.0])
    with pytest.raises(KuvasError, match="INVx8_ASAP7_75t_R at tt was never characterised"):
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]))


@pytest.mark.parametrize("other_first", [False, True])
def test_differing_headers(tmp_path, other_first):
    hot = dict(HEADER, nom_temperature=100)
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 320.0], header=hot if other_first else HEADER)
    written_cell(tmp_path / "cells", "INVx8_ASAP7_75t_R", [5.0, 320.0], header=HEADER if other_first else hot)
    with pytest.raises(KuvasError) as error:
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]))
    expected = "nom_temperature : 25;" if other_first else "nom_temperature : 100;"
    assert expected in str(error.value)
    assert "INVx8_ASAP7_75t_R.lib" in str(error.value)


# ---- merge of aged cells -------------------------------------------------------

SELECTED = "70f12eb0b02e5385813a9eb475becca22fd8ee787ca7ea6ee34d19ac1b3b967f"
OTHER    = "0123456789ab" + "c" * 52


def aged_comment(sha256):
    return (f"corner tt_aged: tt models, 0.7 V, 25 C, aged: profile test_eol sha256 {sha256[:12]} "
            f"dVth_n 120.00 mV dVth_p 160.04 mV")


def stamp(tmp_path):
    path = tmp_path / "profile.stamp"
    path.write_text(f'profile = "profiles/test_eol.toml"\nsha256  = "{SELECTED}"\n')
    return str(path)


def test_aged_cells_of_the_selected_profile_merge(tmp_path):
    for name in ("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        written_cell(tmp_path / "cells", name, [5.0, 320.0], comment=aged_comment(SELECTED), corner="tt_aged")
    merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged", stamp(tmp_path)))
    _, library = merged(tmp_path, "tt_aged")
    assert len(library.get_groups("cell")) == 2


@pytest.mark.parametrize("stale", ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"])
def test_aged_cell_of_another_profile_is_refused(tmp_path, stale):
    for name in ("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        written_cell(tmp_path / "cells", name, [5.0, 320.0], corner="tt_aged",
                     comment=aged_comment(OTHER if name == stale else SELECTED))
    with pytest.raises(KuvasError, match=f"{stale}.lib was not built with the selected profile"):
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged",
                                      stamp(tmp_path)))
    assert not (tmp_path / "lib" / "tt_aged" / "asap7_kuvas_R_tt_aged.lib").exists()


def test_fresh_cell_in_an_aged_merge_is_refused(tmp_path):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 320.0], corner="tt_aged")
    with pytest.raises(KuvasError, match="selected profile"):
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R"], "tt_aged", stamp(tmp_path)))


# ---- merge of moment-table phrases -----------------------------------------------

DRAWN_PHRASE = "per-device shift draws, s_n 0.0341 s_p 0.0388 V^0.45, exponent 0.55, nfin_ref 3, 5-node quadrature"
OUTSIDE      = "none, the cell is outside the sigma set of this build"


def with_moments(path):
    """A written cell file given every moment table beside each of its four tables, as the sigma step writes."""
    text = path.read_text()
    for table in liberty.TABLES:
        block = re.search(rf"(?ms)^        {table} \(.*?^        \}}\n", text).group(0)
        extra = "".join(block.replace(f"        {table} (", f"        {prefix}_{table} (", 1)
                        for prefix, _ in liberty.MOMENTS)
        text = text.replace(block, block + extra)
    path.write_text(text)


@pytest.mark.parametrize("first", ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"])
def test_moment_phrases_gather_in_the_library_comment(tmp_path, first):
    for name in ("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        phrase = DRAWN_PHRASE if name == first else OUTSIDE
        path = written_cell(tmp_path / "cells", name, [5.0, 320.0], corner="tt_aged",
                            comment=f"{aged_comment(SELECTED)}; moment tables: {phrase}")
        if name == first:
            with_moments(path)
    merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged", stamp(tmp_path)))
    path, library = merged(tmp_path, "tt_aged")
    other = "INVx8_ASAP7_75t_R" if first == "INVx1_ASAP7_75t_R" else "INVx1_ASAP7_75t_R"
    comment = liberty.library_comment(path.read_text())
    assert comment.startswith(aged_comment(SELECTED) + "; moment tables: ")
    assert f"{DRAWN_PHRASE} for {first}" in comment and f"{OUTSIDE} for {other}" in comment
    assert path.read_text().count("ocv_std_dev_cell_rise") == 1


def test_one_moment_phrase_stands_alone(tmp_path):
    for name in ("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        written_cell(tmp_path / "cells", name, [5.0, 320.0], corner="tt_aged",
                     comment=f"{aged_comment(SELECTED)}; moment tables: {OUTSIDE}")
    merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged", stamp(tmp_path)))
    path, _ = merged(tmp_path, "tt_aged")
    assert liberty.library_comment(path.read_text()) == f"{aged_comment(SELECTED)}; moment tables: {OUTSIDE}"


def test_cell_silent_on_moment_tables_is_refused(tmp_path):
    written_cell(tmp_path / "cells", "INVx1_ASAP7_75t_R", [5.0, 320.0], corner="tt_aged",
                 comment=f"{aged_comment(SELECTED)}; moment tables: {OUTSIDE}")
    written_cell(tmp_path / "cells", "INVx8_ASAP7_75t_R", [5.0, 320.0], corner="tt_aged", comment=aged_comment(SELECTED))
    with pytest.raises(KuvasError, match="say nothing of moment tables"):
        merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged",
                                      stamp(tmp_path)))


def test_cell_without_the_moment_tables_it_claims_is_left_out(tmp_path, capsys):
    for name in ("INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        path = written_cell(tmp_path / "cells", name, [5.0, 320.0], corner="tt_aged",
                            comment=f"{aged_comment(SELECTED)}; moment tables: {DRAWN_PHRASE}")
        with_moments(path)
    damaged = tmp_path / "cells" / "tt_aged" / "INVx8_ASAP7_75t_R.lib"
    damaged.write_text(re.sub(r"(?ms)^        ocv_skewness_fall_transition \(.*?^        \}\n", "", damaged.read_text()))
    merge.command(merge_arguments(tmp_path, ["INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "tt_aged", stamp(tmp_path)))
    _, library = merged(tmp_path, "tt_aged")
    assert [group.args[0] for group in library.get_groups("cell")] == ["INVx1_ASAP7_75t_R"]
    assert "ocv_skewness_fall_transition of A" in capsys.readouterr().out


# ---- real ngspice: truth tables and arcs -------------------------------------------

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """Kit facts and converted fresh netlists of the R cells."""
    folder = tmp_path_factory.mktemp("real")
    facts = kit.build_facts(LIBRARY, REAL)
    flavour = netlist.read_kit("R")
    (folder / "netlist" / "tt").mkdir(parents=True)
    for name in REAL:
        (folder / "netlist" / "tt" / f"{name}.sp").write_text(netlist.cell_netlist(flavour, name, "tt"))
    corner = read_library(LIBRARY)["corner"]["tt"]
    return {"facts": facts, "corner": corner, "netlists": folder / "netlist"}


def prepared(real, name):
    return characterise.prepare(name, "tt", real["corner"], real["facts"], real["netlists"])


def with_operating_points(cell, folder):
    """The cell with its truth table and operating points from real truth-table decks."""
    cache = engine.Cache(Path(folder) / "cache")
    characterise.operating_points([cell], lambda pairs: engine.run_decks([(cache, deck) for _, deck in pairs],
                                                                         Path(folder) / "run"))
    assert cell.failures == [], cell.failures
    return cell


@pytest.fixture(scope="module")
def every_cell(tmp_path_factory):
    """Kit facts and converted fresh netlists of the nine cells in every flavour."""
    folder = tmp_path_factory.mktemp("every")
    library = read_library(LIBRARY)
    names = [f"{base}_ASAP7_75t_{flavour}" for flavour in library["flavours"] for base in library["library"]["cells"]]
    facts = kit.build_facts(LIBRARY, names)
    (folder / "netlist" / "tt").mkdir(parents=True)
    for flavour in library["flavours"]:
        converted = netlist.read_kit(flavour)
        for name in names:
            if name.endswith(f"_{flavour}"):
                (folder / "netlist" / "tt" / f"{name}.sp").write_text(netlist.cell_netlist(converted, name, "tt"))
    return {"facts": facts, "corner": library["corner"]["tt"], "netlists": folder / "netlist", "names": names}


def test_truth_tables_and_arcs_match_the_kit(every_cell, tmp_path):
    # Every cell of the specification in every flavour: the function derived from the
    # DC truth table equals the kit's over every input vector, and the arc list
    # (related_pin, timing_sense, timing_type, when, sdf_cond) equals the kit's.
    assert len(every_cell["names"]) == 27
    cells = [prepared(every_cell, name) for name in every_cell["names"]]
    cache = engine.Cache(tmp_path / "cache")
    characterise.operating_points(cells, lambda pairs: engine.run_decks([(cache, deck) for _, deck in pairs],
                                                                        tmp_path / "run"))
    for cell in cells:
        assert cell.failures == [], cell.name
        for pin in cell.outputs:
            derived = logic.sum_of_products(cell.inputs, cell.truth[pin])
            kit_table = logic.table(cell.facts["kit_function"][pin], cell.inputs)
            assert logic.table(derived, cell.inputs) == kit_table == cell.truth[pin], cell.name
        ours = [(arc.pin, arc.related, arc.sense, "combinational", arc.when, arc.sdf_cond) for arc in cell.arcs]
        theirs = [(arc["pin"], arc["related_pin"], arc["timing_sense"], arc["timing_type"], arc["when"],
                   arc["sdf_cond"]) for arc in cell.facts["arcs"]]
        assert ours == theirs, cell.name
        sweeps = {"AOI22xp33": 12, "OAI21xp5": 5, "MAJIxp5": 6, "XNOR2xp5": 4, "NAND3xp33": 3}
        assert len(cell.sweeps) == sweeps.get(cell.facts["base"], len(cell.inputs)), cell.name


# ---- real ngspice: a point that does not settle ---------------------------------------

def test_point_that_does_not_settle_fails(real, tmp_path):
    # The first settling window is 10 * load * the cell's rough drive resistance, so any
    # load alone settles. With 1 ohm in place of the 12 kOhm estimate, 1e6 fF leaves a
    # window of about 10 ns after three doublings against a time constant of microseconds,
    # while 2.88 fF still settles within its doublings in the same deck.
    cell = with_operating_points(prepared(real, "INVx1_ASAP7_75t_R"), tmp_path)
    cell.resistance = lambda: 1.0
    arc = synthetic_arc(cell.facts["index_1"], cell.facts["index_2"])
    deck = characterise.arc_deck(cell, arc, 0, [(20.0, 2.88), (20.0, 1e6)])
    settled, unsettled = engine.run_decks([(engine.Cache(tmp_path / "cache"), deck)], tmp_path / "run")[deck.key]
    assert settled.ok, settled.reason
    assert 5 < settled.values["delay_first"] / PS < 60
    assert not unsettled.ok
    assert "pass flag 0" in unsettled.reason


def test_deck_of_one_point(real, tmp_path):
    # A refinement round can leave a single midpoint, and ngspice makes a one-value
    # compose a scalar that it can't index.
    cell = with_operating_points(prepared(real, "INVx1_ASAP7_75t_R"), tmp_path)
    arc = synthetic_arc(cell.facts["index_1"], cell.facts["index_2"])
    deck = characterise.arc_deck(cell, arc, 0, [(20.0, 2.88)])
    (point,) = engine.run_decks([(engine.Cache(tmp_path / "cache"), deck)], tmp_path / "run")[deck.key]
    assert point.ok, point.reason
    assert 5 < point.values["delay_first"] / PS < 60


# ---- real ngspice: pin capacitance against a series resistor -----------------------------

RESISTANCE = 100e3

# A step through 100 kOhm into pin A, the output loaded with the capacitance deck's own
# load (the middle load index, 5.76 fF). The time constant is read as the area between
# the step and the pin voltage over the swing, which for a linear RC is R C, the same as
# the time to 63.2%. The 63.2% time itself does not give a pin's charge capacitance:
# the gate charges nonlinearly and the output swings through the Miller capacitance
# partly after that time. It gave 0.477 fF rising and 0.471 fF falling with the load,
# 0.783 and 0.785 fF without it, and 0.80 fF at 1 MOhm, against a charge capacitance
# of 0.615 fF, so it can't be held to 15%.
#
# Figures seen: the deck gave rise 0.6152 fF and fall 0.6145 fF, the resistor 0.6145 fF
# both ways. Rise and fall differ by 0.1%, far below the 15% tolerance, so a rise and
# fall swap can't be seen here; a factor of 2 can.
RC_DECK = """\
* pin capacitance through a series resistor
.include "{model}"
.include "{netlist}"
.temp 25
.option klu method=gear reltol=1e-4 chgtol=1e-18
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vstep step 0 PWL(0 0 10p 0 11p {vdd} 20n {vdd} 20.001n 0)
Rseries step a {resistance}
X1 {ports} {cell}
Cload y 0 {load}
.control
tran 0.1p 40n 0 5p
let drop = v(step) - v(a)
meas tran area_rise integ drop from=10p to=20n
meas tran area_fall integ drop from=20n to=40n
let cap_rise = area_rise / ({vdd} * {resistance})
let cap_fall = -area_fall / ({vdd} * {resistance})
echo "result cap_rise=$&cap_rise cap_fall=$&cap_fall"
quit
.endc
.end
"""


def series_resistor_capacitance(cell, load, folder):
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk / 'osdi' / 'bsimcmg.osdi'}\n")
    nodes = {"VDD": "vdd", "VSS": "vss", "A": "a", "Y": "y"}
    (folder / "rc.sp").write_text(RC_DECK.format(
        model=pdk / "ngspice" / "7nm_TT.pm", netlist=cell.netlist, vdd=cell.vdd, resistance=RESISTANCE,
        ports=" ".join(nodes[port] for port in cell.ports), cell=cell.name, load=load))
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    found = re.search(r"^result cap_rise=(\S+) cap_fall=(\S+)$", done.stdout, re.M)
    assert found, f"series resistor deck printed no result:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return float(found.group(1)) / FF, float(found.group(2)) / FF


def test_pin_capacitance_against_a_series_resistor(real, tmp_path):
    cell = with_operating_points(prepared(real, "INVx1_ASAP7_75t_R"), tmp_path)
    deck = characterise.capacitance_deck(cell, "A", {})
    points = engine.run_decks([(engine.Cache(tmp_path / "cache"), deck)], tmp_path / "run")[deck.key]
    characterise.read_capacitance(cell, "A", points)
    assert cell.failures == []

    load = cell.facts["index_2"][len(cell.facts["index_2"]) // 2] * cell.load
    assert load == pytest.approx(5.76 * FF)
    rise, fall = series_resistor_capacitance(cell, load, tmp_path / "rc")
    assert 0.3 < rise < 1.2 and 0.3 < fall < 1.2
    assert cell.pins["A"]["rise"] == pytest.approx(rise, rel=0.15)
    assert cell.pins["A"]["fall"] == pytest.approx(fall, rel=0.15)


# ---- real ngspice: progress on stderr ---------------------------------------------

PROGRESS = re.compile(r"^kuvas characterise tt/INVx1_ASAP7_75t_R/(.+): deck (\d+) done \((.+)\), (\d+) running or "
                      r"waiting, (\d+) points and ([\d.]+) core-s simulated so far$")


def test_progress_line_for_each_deck(real, tmp_path, capsys):
    cell = prepared(real, "INVx1_ASAP7_75t_R")
    cell.facts = dict(cell.facts, arcs=[dict(arc, index_1=[10.0, 20.0], index_2=[1.44, 2.88])
                                        for arc in cell.facts["arcs"]], index_1=[10.0, 20.0], index_2=[1.44, 2.88])
    characterise.characterise([cell], tmp_path / "cache", tmp_path / "run", [])
    assert cell.failures == []
    lines = [PROGRESS.match(line) for line in capsys.readouterr().err.splitlines()]
    assert all(lines)
    # one truth-table deck per simulator setting first, then the two passes of entries, then
    # one capacitance deck and two arc decks: the 2 x 2 grid, then its 5 midpoints, which a
    # two-point axis can't screen out
    settings = len(characterise.SETTINGS)
    assert sorted(line.group(1) for line in lines[:settings]) == sorted(f"truth/{name}" for name, _ in characterise.SETTINGS)
    assert [line.group(1) for line in lines[settings:settings + 2]] == ["levels/entry1", "levels/entry2"]
    assert sorted(line.group(1) for line in lines[settings + 2:]) == ["A->Y/none", "A->Y/none", "capacitance/A/none"]
    assert [int(line.group(2)) for line in lines] == list(range(1, settings + 6))
    assert int(lines[-1].group(4)) == 0
    # runs: 2 vectors a truth deck, one entry into each vector a pass, a rising and a falling
    # capacitance run, and a rising and a falling run at each of 4 + 5 points (no inner node)
    assert int(lines[-1].group(5)) == 2 * settings + 2 + 2 + 2 + 2 * (4 + 5)
    spent = [float(line.group(3).split()[0]) for line in lines]
    assert float(lines[-1].group(6)) == pytest.approx(sum(spent), abs=0.05 * len(spent))
    # a second build reads every deck from the cache and says so
    again = prepared(real, "INVx1_ASAP7_75t_R")
    again.facts = cell.facts
    characterise.characterise([again], tmp_path / "cache", tmp_path / "run", [])
    lines = capsys.readouterr().err.splitlines()
    assert all("(from the cache)" in line for line in lines) and len(lines) == settings + 5
    assert lines[-1].endswith("done (from the cache), 0 running or waiting, 0 points and 0.0 core-s simulated so far")


# ---- real ngspice: the truth table's rail limit -------------------------------------

DIVIDER_CELL = """\
* deliberate test cell: Y is a divider between A and VSS, at {share} of A
.subckt DIVIDER VSS VDD A Y
R1 A Y {upper}
R2 Y VSS {lower}
.ends
"""


@pytest.mark.parametrize("share, row", [(0.905, (0, 1)), (0.895, None), (0.105, None), (0.095, (0, 0))])
def test_truth_table_rail_limit(tmp_path, share, row):
    # An output within 10% of a rail reads as that rail; one just past 10% fails the cell.
    netlist = tmp_path / "DIVIDER.sp"
    netlist.write_text(DIVIDER_CELL.format(share=share, upper=f"{(1 - share) * 1e6:g}", lower=f"{share * 1e6:g}"))
    cell = characterise.Cell("DIVIDER", "tt", {"inputs": ["A"], "outputs": ["Y"], "arcs": [],
                                                 "index_1": [5.0, 20.0]},
                             dict(HEADER), netlist,
                             engine.model_card("tt"), 0.7, 25, ["VSS", "VDD", "A", "Y"], PS, FF)
    cache = engine.Cache(tmp_path / "cache")
    characterise.operating_points([cell], lambda pairs: engine.run_decks([(cache, deck) for _, deck in pairs],
                                                                         tmp_path / "run"))
    if row is None:
        assert len(cell.failures) == 1 and "is no rail" in cell.failures[0]
    else:
        assert cell.failures == [] and cell.truth == {"Y": row}
        # the high vector's node voltages come with it, the divider's node among them
        assert cell.operating[(1,)][1]["v(pin_y)"] == pytest.approx(0.7 * share, rel=1e-4)


# ---- operating points: the first setting that finds one ------------------------------

def op_point(level, node=0.3, ok=True):
    values = {"out_Y": level, "v(pin_y)": level, "v(x1.n_m0_d)": node}
    return engine.Point(ok, values if ok else {}, "" if ok else "out_Y missing; ngspice: Error: Transient op failed")


@pytest.mark.parametrize("served", range(4))
def test_first_setting_with_an_operating_point_serves_the_vector(served):
    # vector A=1 is found only from setting `served` on; every later one would do too
    cell = synthetic_cell()
    outcomes = [[op_point(0.7, 0.1 * number), op_point(0.0, 0.1 * number, ok=number >= served)]
                for number in range(len(characterise.SETTINGS))]
    characterise.read_operating(cell, outcomes)
    assert cell.failures == []
    name = characterise.SETTINGS[served][0]
    assert cell.operating[(1,)] == (name, {"v(pin_y)": 0.0, "v(x1.n_m0_d)": pytest.approx(0.1 * served)})
    assert cell.operating[(0,)][0] == "plain"


def test_no_setting_finds_the_operating_point():
    # the vector is left to a hold transient
    cell = synthetic_cell()
    outcomes = [[op_point(0.7), op_point(0.0, ok=False)] for _ in characterise.SETTINGS]
    characterise.read_operating(cell, outcomes)
    assert cell.failures == [] and list(cell.operating) == [(0,)]


def test_truth_needs_every_setting():
    with pytest.raises(KuvasError, match="1 truth-table decks read, 4 expected"):
        characterise.read_operating(synthetic_cell(), [[op_point(0.7), op_point(0.0)]])


@pytest.mark.parametrize("reason, again", [
    ("no result line", True), ("cap_rise not measured; ngspice: Error: Transient op failed", True),
    ("delay_first not measured; ngspice: Error: Transient op failed, timestep too small; pass flag 0", True),
    ("deck error: Error: unknown subckt", True), ("pass flag 0", False), ("delay_first not measured; pass flag 0", False),
    # a point that did not settle: the deck drops its last try, so the measures print errors
    ("delay_first not measured; ngspice: Error: measure limited to tran, dc, sp, or ac analysis; pass flag 0", False),
    ("ngspice: Error: measure  out_y  find(AT) : out of interval", False),
])
def test_simulator_failure(reason, again):
    assert characterise.simulator_failure(reason) is again


def settled_cell(tmp_path, served="plain"):
    """A real inverter netlist with a synthetic operating point for each vector."""
    netlist = tmp_path / "INVx1_ASAP7_75t_R.sp"
    netlist.write_text(RC_INVERTER)
    cell = characterise.Cell("INVx1_ASAP7_75t_R", "tt", {"inputs": ["A"], "outputs": ["Y"], "arcs": [
        {"index_1": [5.0, 20.0, 80.0], "index_2": [1.44, 2.88, 5.76]}], "flavour": "R"}, dict(HEADER), netlist,
        engine.model_card("tt"), 0.7, 25, ["VSS", "VDD", "A", "Y"], PS, FF)
    cell.operating = {(0,): (served, {"v(pin_y)": 0.7}), (1,): ("plain", {"v(pin_y)": 0.0})}
    cell.nodes = ["pin_y"]
    cell.ranges = {(0,): levels.settled({"pin_y": 0.7}), (1,): levels.settled({"pin_y": 0.0})}
    cell.facts["area"] = 0.04374
    return cell


RC_INVERTER = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nR1 Y VDD 1k\n.ends\n"


@pytest.mark.parametrize("first_reason, settings_run, ok", [
    ("no result line", ["plain", "rshunt 1e12"], True),
    ("pass flag 0", ["plain"], False),
    ("cap_rise not measured; ngspice: Error: measure limited to tran, dc, sp, or ac analysis; pass flag 0", ["plain"], False),
])
def test_capacitance_runs_again_only_after_a_simulator_failure(tmp_path, first_reason, settings_run, ok):
    cell = settled_cell(tmp_path)
    seen = []

    def run(pairs):
        found = {}
        for _, deck in pairs:
            setting = next(name for name, options in characterise.SETTINGS if f".option {options}\n" in deck.text)
            seen.append(setting)
            good = setting != "plain"
            found[deck.key] = deck.points([engine.Point(good, {"cap": cap} if good else {}, "" if good else first_reason)
                                           for cap in (0.6e-15, 0.5e-15)])
        return found

    characterise.pin_capacitance([cell], run)
    assert seen == settings_run
    assert (cell.failures == []) is ok
    if ok:
        assert cell.pins["A"] == {"rise": pytest.approx(0.6), "fall": pytest.approx(0.5)}


def test_capacitance_starts_plain_from_held_levels(tmp_path):
    # the rising run starts from the held levels of A=0 and the falling run from those of A=1
    cell = settled_cell(tmp_path, served="reltol 1e-3")
    deck = characterise.capacitance_deck(cell, "A", {})
    assert f".option {dict(characterise.SETTINGS)['plain']}\n" in deck.text
    assert ".ic v(pin_y)={ic_0}\n" in deck.text
    assert "let level = k * 0 + (1 - k) * 0.7\n" in deck.text


def test_later_setting():
    assert characterise.later_setting("plain") == "rshunt 1e12"
    assert characterise.later_setting("reltol 1e-3") == "rshunt 1e10"
    assert characterise.later_setting("rshunt 1e10") is None


# ---- a sweep that ngspice could not run moves, whole, to the next setting ------------

def fake_run(failing_slew_ps, surface):
    """Stands in for engine._run: plain arc decks fail their runs at one slew with an
    operating-point error; every other deck runs, its delays and slews surface(slew, load)."""
    def run(deck, run_root):
        cost = {"cpu_s": 0.01, "peak_kb": 1000, "points": deck.count}
        if deck.nodes:
            return "".join(f"kuvas begin {k}\npin_y = {level}\nkuvas point {k} pass 1 out_Y={level}\n"
                           for k, level in enumerate((0.7, 0.0))), cost
        if "/levels/" in deck.name:
            return "".join(f"kuvas begin {k}\nkuvas point {k} pass 1 l0=0.35\n" for k in range(deck.count)), cost
        if deck.names == ("cap",):
            return "kuvas begin 0\nkuvas point 0 pass 1 cap=6e-16\nkuvas begin 1\nkuvas point 1 pass 1 cap=5e-16\n", cost
        plain = f".option {dict(characterise.SETTINGS)['plain']}\n" in deck.text

        def column(name):
            return [float(word) for word in re.search(rf"compose {name} values (.*) 0\n", deck.text).group(1).split()]

        lines = []
        for k, (slew, load, rising) in enumerate(zip(column("slews"), column("loads"), column("rising"))):
            lines.append(f"kuvas begin {k}")
            if plain and abs(slew - failing_slew_ps * PS) < 1e-18:
                lines += ["Error: Transient op failed, timestep too small",
                          f"kuvas point {k} pass 0 delay=1e99 slew=1e99 window=1e-10"]
                continue
            # the plain setting reads 1 ps slower, so a mixed table would show
            edge = "first" if rising else "second"
            values = {name: (value + (1.0 if plain else 0.0)) * PS for name, value in surface(slew / PS, load / FF).items()}
            lines.append(f"kuvas point {k} pass 1 delay={values['delay_' + edge]!r} slew={values['slew_' + edge]!r} "
                         "window=1e-10")
        return "\n".join(lines) + "\n", cost
    return run


@pytest.mark.parametrize("midpoints, simulated", [("all", 25), ("screen", 9)])
@pytest.mark.parametrize("failing_slew, setting", [(20.0, "rshunt 1e12"), (1.0, "plain")])
def test_sweep_moves_whole_to_the_next_setting(tmp_path, monkeypatch, failing_slew, setting, midpoints, simulated):
    # on a plane the screen reads no curvature, so it simulates the 3 x 3 grid alone; the full
    # set adds every candidate once the grid has run, so the 9 grid points run again in both
    cell = settled_cell(tmp_path)
    cell.facts["arcs"] = [{"pin": "Y", "related_pin": "A", "when": None, "sdf_cond": None,
                           "index_1": [5.0, 20.0, 80.0], "index_2": [1.44, 2.88, 5.76]}]
    monkeypatch.setattr(characterise.engine, "_run", fake_run(failing_slew, plane))
    characterise.characterise([cell], tmp_path / "cache", tmp_path / "run", [], midpoints=midpoints)
    assert cell.failures == []
    (arc,) = cell.arcs
    store = arc.simulated[0]
    assert len(store) == simulated
    offset = 1.0 if setting == "plain" else 0.0
    for (slew, load), values in store.items():
        assert values["delay_first"] / PS == pytest.approx(plane(slew, load)["delay_first"] + offset)
    assert cell.sweep_settings == ({} if setting == "plain" else {("A", "Y", ()): setting})
    assert cell.retried["arcs"] == (0 if setting == "plain" else 9)


def bent(x, y):
    """A plane whose delays bend at slew 35 ps, 1 ps per ps steeper after it."""
    values = plane(x, y)
    values["delay_first"] += max(0.0, x - 35.0)
    return values


def test_screen_grows_the_grid_of_the_full_set(tmp_path, monkeypatch):
    # On slews 10 to 50 the bend adds 0, 0, 0, 5 and 15 ps, so the chord misses by 2.5 ps
    # at 35 and nowhere else. The quadratics through 20, 30, 40 and through 30, 40, 50 read
    # 5 / 100 of curvature, 0.625 ps at a midpoint, and 3 * 0.625 ps passes the bound of at
    # most 0.82 ps: the screen runs 25, 35 and 45 on the five loads of the wide grid (15
    # points). The misses at 35 join the grid, and those between loads bring the loads 1.5
    # and 3 with them, so 10 points fill the 6 x 5 grid. Its screen reads 0.625 ps again at
    # 32.5 and 37.5, on 9 loads (18 points), where the chords hold. The full set runs the
    # 9 x 5 wide grid (45 points) and then the 54 new points of the 11 x 9 one. Both end on
    # the same grid.
    monkeypatch.setattr(characterise.engine, "_run", fake_run(-1.0, bent))
    grids, points = {}, {}
    for midpoints in characterise.MIDPOINTS:
        (tmp_path / midpoints).mkdir()
        cell = settled_cell(tmp_path / midpoints)
        cell.facts["arcs"] = [{"pin": "Y", "related_pin": "A", "when": None, "sdf_cond": None,
                               "index_1": [10.0, 20.0, 30.0, 40.0, 50.0], "index_2": [1.0, 2.0, 4.0]}]
        characterise.characterise([cell], tmp_path / midpoints / "cache", tmp_path / midpoints / "run", [],
                                  midpoints=midpoints)
        assert cell.failures == []
        (arc,) = cell.arcs
        grids[midpoints] = (arc.index_1, arc.index_2)
        points[midpoints] = cell.points
        assert arc.steps == 1 and characterise.misses(arc, cell) == []
    assert grids["screen"] == grids["all"] == ([10.0, 20.0, 30.0, 35.0, 40.0, 50.0], [1.0, 1.5, 2.0, 3.0, 4.0])
    assert points == {"all": 45 + 54, "screen": 15 + 15 + 10 + 18}


# ---- deck order and arc groups -------------------------------------------------------

def spent(name, cpu_s, points):
    return {"deck": name, "cpu_s": cpu_s, "peak_kb": 1, "points": points}


@pytest.mark.parametrize("swap", [False, True])
def test_estimate_from_the_last_build(swap):
    # the truth-table deck is far cheaper a point than the arc decks and prices no arc deck
    history = {"tt/X/A->Y/none": [10.0, 100], "tt/X/B->Y/none": [40.0, 100], "tt/X/truth/plain": [0.1, 100]}
    if swap:
        history = dict(reversed(list(history.items())))
    estimate = characterise.estimator(history, [])
    deck = lambda name: engine.Deck(name, name, ("value",), 50)
    assert estimate(deck("tt/X/A->Y/none")) == pytest.approx(5.0)        # its own 0.1 s a point
    assert estimate(deck("tt/X/B->Y/none")) == pytest.approx(20.0)
    assert estimate(deck("tt/X/C->Y/none")) == pytest.approx(12.5)       # the cell's arcs, 50 s over 200 points
    assert estimate(deck("tt_aged/Y/A->Y/none")) == pytest.approx(12.5)  # every arc deck
    assert estimate(deck("tt/X/truth/plain")) == pytest.approx(0.05)


def test_estimate_with_nothing_run():
    deck = engine.Deck("tt/X/A->Y/none", "", ("value",), 50)
    assert characterise.estimator({}, [])(deck) == pytest.approx(50 * characterise.DEFAULT_RATE)


def test_estimate_from_this_build_comes_first():
    costs = []
    estimate = characterise.estimator({"tt/X/A->Y/none": [10.0, 100]}, costs)
    deck = engine.Deck("tt/X/A->Y/none", "", ("value",), 10)
    assert estimate(deck) == pytest.approx(1.0)
    costs.append(spent("tt/X/A->Y/none", 3.0, 10))
    assert estimate(deck) == pytest.approx(3.0)


def test_rates_carry_decks_the_cache_served():
    # a build that ran only A->Y keeps the last known rate of B->Y
    found = characterise.rates([spent("tt/X/A->Y/none", 3.0, 10), spent("tt/X/A->Y/none", 1.0, 10)],
                               {"tt/X/A->Y/none": [10.0, 100], "tt/X/B->Y/none": [40.0, 100]})
    assert found == {"tt/X/A->Y/none": [4.0, 20], "tt/X/B->Y/none": [40.0, 100]}


def test_last_rates_of_a_costs_file(tmp_path, capsys):
    path = tmp_path / "costs.json"
    assert characterise.last_rates(path) == {}
    path.write_text(json.dumps({"decks": [spent("tt/X/A->Y/none", 3.0, 10)]}))
    assert characterise.last_rates(path) == {"tt/X/A->Y/none": [3.0, 10]}
    path.write_text(json.dumps({"decks": [], "rates": {"tt/X/A->Y/none": [4.0, 20]}}))
    assert characterise.last_rates(path) == {"tt/X/A->Y/none": [4.0, 20]}
    path.write_text('{"decks": [')
    assert characterise.last_rates(path) == {}
    assert "can't be read" in capsys.readouterr().err


def test_arcs_that_share_sweeps_are_refined_together():
    inputs = ["A1", "A2", "B1", "B2"]
    truth = logic.table("!((A1 & A2) | (B1 & B2))", inputs)
    whens = ["A2 & B1 & !B2", "A2 & !B1 & B2", "A2 & !B1 & !B2", None]
    cell = planned(truth, inputs, [("A1", when) for when in whens] + [("B1", None)])
    groups = characterise.sweep_groups(cell)
    assert [[arc.label for arc in group] for group in groups] == [
        ["A1->Y when A2 & B1 & !B2", "A1->Y when A2 & !B1 & B2", "A1->Y when A2 & !B1 & !B2", "A1->Y"], ["B1->Y"]]


# ---- real ngspice: a point that can't run ends its deck ---------------------------------

BROKEN_CELL = """\
* deliberate test cell: two sources hold Y at different levels, so no operating point exists
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
V1 Y VSS 0.3
V2 Y VSS 0.4
.ends
"""


def test_point_that_can_not_run_ends_its_deck(tmp_path):
    cell = settled_cell(tmp_path)
    cell.netlist.write_text(BROKEN_CELL)
    arc = synthetic_arc([5.0, 20.0], [1.44, 2.88])
    deck = characterise.arc_deck(cell, arc, 0, [(5.0, 1.44), (20.0, 1.44), (20.0, 2.88)])
    text, _ = engine._run(deck, tmp_path / "run")
    runs = engine.parse_log(text, deck.names, deck.count)
    assert "kuvas begin 1" not in text
    assert runs[0].reason.startswith("no result line after its begin line; ngspice: ")
    assert [run.reason for run in runs[1:]] == ["no result line"] * 5
    # the point that began says why; the two after it never ran
    points = deck.points(runs)
    assert points[0].reason.startswith("first edge from the held start: no result line after its begin line")
    assert [point.reason for point in points[1:]] == ["no result line", "no result line"]
    assert all(characterise.simulator_failure(point.reason) for point in points)
