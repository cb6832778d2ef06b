# ------------------------------------------------------------------------------
# test_levels.py    Held levels, reachable ranges, starts and the start check
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from kuvas import KuvasError, characterise, engine, levels, pending, startcheck, startfigures

PS = 1e-12


# ---- reachable ranges ----------------------------------------------------------

def two_vector_flow(into_one, into_zero):
    """Entries on one input: into vector 1 the node ends at into_one(start), into 0 at
    into_zero(start); the node floats in both vectors."""
    held = {(0,): levels.settled({"n": 0.1}, ["n"]), (1,): levels.settled({"n": 0.5}, ["n"])}
    seen = []

    def simulate(runs):
        seen.append([(vector, name, start["n"]) for vector, _, _, name, start in runs])
        return [{"n": (into_one if vector == (1,) else into_zero)(start["n"])} for vector, *_, start in runs]

    return levels.drive_reach(held, simulate), seen


def test_reachable_range_by_hand():
    # Pass 1 enters each vector from the other's held level: into 1 from 0.1 gives
    # 0.5 * 0.1 + 0.3 = 0.35, into 0 from 0.5 gives 0.25. Pass 2 enters from both ends of
    # the pass-1 ranges, [0.1, 0.25] and [0.35, 0.5]: into 1 gives 0.35 and 0.425, into 0
    # gives 0.175 and 0.25. So vector 0 spans 0.1 to 0.25 and vector 1 0.35 to 0.5.
    ranges, seen = two_vector_flow(lambda v: 0.5 * v + 0.3, lambda v: 0.5 * v)
    assert seen[0] == [((0,), "held", 0.5), ((1,), "held", 0.1)]
    assert seen[1] == [((0,), "low", 0.35), ((0,), "high", 0.5), ((1,), "low", 0.1), ((1,), "high", 0.25)]
    assert ranges[(0,)]["low"]["n"] == pytest.approx(0.1) and ranges[(0,)]["high"]["n"] == pytest.approx(0.25)
    assert ranges[(1,)]["low"]["n"] == pytest.approx(0.35) and ranges[(1,)]["high"]["n"] == pytest.approx(0.5)
    assert ranges[(0,)]["held"]["n"] == 0.1


def test_reachable_range_with_falling_entries():
    # entries that end below the start: into 1 gives 0.9 - 0.5 v, into 0 gives 0.2 - 0.5 v
    # pass 1: into 1 from 0.1 -> 0.85, into 0 from 0.5 -> -0.05
    # pass 2: into 1 from -0.05 and 0.1 -> 0.925 and 0.85; into 0 from 0.5 and 0.85 -> -0.05, -0.225
    ranges, _ = two_vector_flow(lambda v: 0.9 - 0.5 * v, lambda v: 0.2 - 0.5 * v)
    assert ranges[(1,)]["low"]["n"] == pytest.approx(0.5) and ranges[(1,)]["high"]["n"] == pytest.approx(0.925)
    assert ranges[(0,)]["low"]["n"] == pytest.approx(-0.225) and ranges[(0,)]["high"]["n"] == pytest.approx(0.1)


def test_driven_node_keeps_its_held_level():
    held = {(0,): levels.settled({"n": 0.0, "out": 0.7}, ["n"]), (1,): levels.settled({"n": 0.7, "out": 0.0}, ["n"])}
    ranges = levels.drive_reach(held, lambda runs: [{"n": 0.3, "out": 0.35} for _ in runs])
    assert ranges[(0,)]["low"]["out"] == ranges[(0,)]["high"]["out"] == 0.7
    assert ranges[(0,)]["low"]["n"] == 0.0 and ranges[(0,)]["high"]["n"] == 0.3


def test_entry_result_count_must_match():
    held = {(0,): levels.settled({"n": 0.1}, ["n"]), (1,): levels.settled({"n": 0.5}, ["n"])}
    with pytest.raises(KuvasError, match="1 entry results for 2 runs"):
        levels.drive_reach(held, lambda runs: [{"n": 0.2}])


@pytest.mark.parametrize("high, count", [(0.1199, 1), (0.1201, 2)])
def test_two_starts_from_20_mV(high, count):
    entry = {"held": {"n": 0.1}, "low": {"n": 0.1}, "high": {"n": high}, "floating": ["n"]}
    found = levels.starts(entry)
    assert len(found) == count
    if count == 2:
        assert found == [("low", {"n": 0.1}), ("high", {"n": high})]


# ---- held levels -------------------------------------------------------------

def test_hold_of_a_driven_node_must_agree():
    # 0.1% of 0.7 V is 0.7 mV; a floating node may move and takes both levels
    short, long = {"out": 0.7, "n": 0.30}, {"out": 0.7, "n": 0.36}
    found = levels.read_hold("A=1", short, long, 0.7, ["n"])
    assert found["held"] == long and found["low"]["n"] == 0.30 and found["high"]["n"] == 0.36
    assert levels.read_hold("A=1", {"out": 0.6993}, {"out": 0.7}, 0.7, [])["held"]["out"] == 0.7
    with pytest.raises(KuvasError, match="driven node out at 0.6992 V after 1 ms and 0.7 V after 10 ms"):
        levels.read_hold("A=1", {"out": 0.6992}, {"out": 0.7}, 0.7, [])


def test_a_shunted_level_is_never_a_node_level(tmp_path):
    # vector A=1 was found only with rshunt 1e12, so its levels come from a hold, which
    # starts from the shunted point as a guess and nothing more
    netlist = tmp_path / "INVx1_ASAP7_75t_R.sp"
    netlist.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nR1 Y VDD 1k\n.ends\n")
    cell = characterise.Cell("INVx1_ASAP7_75t_R", "tt", {"inputs": ["A"], "outputs": ["Y"], "arcs": [],
                                                         "index_1": [5.0]}, {}, netlist, engine.model_card("tt"),
                             0.7, 25, ["VSS", "VDD", "A", "Y"], PS, 1e-15)
    cell.operating = {(0,): ("plain", {"v(pin_y)": 0.7}), (1,): ("rshunt 1e12", {"v(pin_y)": 0.0123})}
    flow = characterise.node_levels(cell)
    ((_, deck),) = next(flow)
    assert deck.name == "tt/INVx1_ASAP7_75t_R/levels/settle/1"
    assert "compose table_0 values 0.0123 0\n" in deck.text and "compose stops values 1e-09 0\n" in deck.text
    assert cell.held_by == {(0,): "operating point"}
    ((_, deck),) = flow.send({deck.key: [engine.Point(True, {"l0": 0.0004})]})
    assert deck.name == "tt/INVx1_ASAP7_75t_R/levels/hold/1"
    assert "compose table_0 values 0.0004 0\n" in deck.text and "compose stops values 0.001 0.01 0\n" in deck.text
    # with no setting but a shunt, the hold is all there is; a failed hold fails the cell
    failed = [engine.Point(False, {}, "no result line after its begin line")] * 2
    with pytest.raises(StopIteration):
        flow.send({deck.key: failed})
    assert cell.failures == ["hold of {'A': 1}: no result line after its begin line"]


# ---- which nodes float -------------------------------------------------------

NAND2 = """\
.subckt NAND2 VSS VDD A B Y
MN1 Y A MID VSS nmos_rvt
MN2 MID B VSS VSS nmos_rvt
MP1 Y A VDD VDD pmos_rvt
MP2 Y B VDD VDD pmos_rvt
R1 MID mid2 0.1
.ends
"""


@pytest.mark.parametrize("a, b, loose", [(1, 0, []), (0, 1, []), (0, 0, ["x1.mid", "x1.mid2"]), (1, 1, [])])
def test_floating_stack_node(a, b, loose):
    # With both inputs low the stack node between the n devices has no conducting path.
    # With A high it reaches Y through the upper n device, whose gate is 0.4 V above the
    # node at 0.3 V, and with B high it is at VSS.
    ports = {"VSS": "vss", "VDD": "vdd", "A": "pin_a", "B": "pin_b", "Y": "pin_y"}
    elements = levels.circuit(NAND2, "NAND2", ports)
    y = 0.0 if a and b else 0.7
    found = {"vdd": 0.7, "vss": 0.0, "pin_a": 0.7 * a, "pin_b": 0.7 * b, "pin_y": y, "x1.mid": 0.3, "x1.mid2": 0.3}
    assert levels.floating(elements, found, ["vdd", "vss", "pin_a", "pin_b"], 0.7) == loose


def test_floating_needs_every_gate_level():
    elements = levels.circuit(NAND2, "NAND2", {"VSS": "vss", "VDD": "vdd", "A": "pin_a", "B": "pin_b", "Y": "pin_y"})
    with pytest.raises(KuvasError, match="no level of node 'pin_b'"):
        levels.floating(elements, {"vdd": 0.7, "vss": 0, "pin_a": 0, "pin_y": 0.7, "x1.mid": 0, "x1.mid2": 0},
                        ["vdd", "vss"], 0.7)


def test_source_tied_nodes_get_no_start():
    text = ".subckt C VSS VDD A Y\nVAGE_N0 A g_aged DC 0.15\nMN0 Y g_aged VSS VSS nmos_rvt\n.ends\n"
    elements = levels.circuit(text, "C", {"VSS": "vss", "VDD": "vdd", "A": "pin_a", "Y": "pin_y"})
    assert ("source", "pin_a", "x1.g_aged", 0.15) in elements
    assert levels.free_nodes(["pin_a", "pin_y", "x1.g_aged"], ["A"], elements) == ["pin_y"]


# ---- the slower start --------------------------------------------------------

def run(delay, slew):
    return engine.Point(True, {"delay": delay * PS, "slew": slew * PS, "window": 1e-10})


@pytest.mark.parametrize("swap", [False, True])
def test_each_table_takes_the_slower_start(swap):
    # rising edge: low start 30 ps / 12 ps, high start 28 ps / 15 ps, so delay from low and
    # slew from high; falling edge from one start
    order = [("first", "low"), ("first", "high"), ("second", "held")]
    runs = [run(30, 12), run(28, 15), run(20, 9)]
    if swap:
        order[0], order[1], runs[0], runs[1] = order[1], order[0], runs[1], runs[0]
    (point,) = characterise.fold_runs([order], runs)
    assert point.values["delay_first"] == pytest.approx(30 * PS) and point.values["slew_first"] == pytest.approx(15 * PS)
    assert point.values["delay_second"] == pytest.approx(20 * PS) and point.values["slew_second"] == pytest.approx(9 * PS)
    assert point.values["split"] == 1
    assert point.values["spread"] == pytest.approx(3 / 15)


def test_a_failed_start_fails_the_point():
    order = [("first", "low"), ("first", "high"), ("second", "held")]
    runs = [run(30, 12), engine.Point(False, {}, "pass flag 0"), run(20, 9)]
    (point,) = characterise.fold_runs([order], runs)
    assert not point.ok and point.reason == "first edge from the high start: pass flag 0"
    with pytest.raises(KuvasError, match="2 runs for a layout of 3"):
        characterise.fold_runs([order], runs[:2])


# ---- start check -------------------------------------------------------------

@pytest.mark.parametrize("table, run_ps, ok", [
    (94.99, 100.0, False), (95.01, 100.0, True),     # 5% of 100 ps is 5 ps
    (17.99, 20.0, False), (18.01, 20.0, True),       # 2 ps is more than 5% of 20 ps
    (130.0, 100.0, True),                            # a slower table passes
])
def test_start_gate(table, run_ps, ok):
    assert startcheck.judge(table, run_ps)[0] is ok


@pytest.mark.parametrize("table, run_ps, ok", [
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False), (95.01, 100.0, True),
    (22.01, 20.0, False), (21.99, 20.0, True), (17.99, 20.0, False), (18.01, 20.0, True),
])
def test_start_gate_on_both_sides(table, run_ps, ok):
    assert startcheck.judge(table, run_ps, both=True)[0] is ok


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_run_of_a_case(order):
    runs = dict(list({"own": 29.06, "own.A1": 28.57, "own.B1": 29.07}.items())[::order])
    assert startcheck.slowest(runs) == ("own.B1", 29.07)
    with pytest.raises(KuvasError, match="no run"):
        startcheck.slowest({})


def test_case_with_entries_is_judged_on_both_sides_against_the_slowest():
    # the written 31.14 ps is 2.08 ps above the slowest run, past the 2 ps that 5% of 29.06 ps
    # falls short of; a case without entries passes the same slower table
    case = {"name": "e", "cell": "AOI22xp33_ASAP7_75t_R", "corner": "tt_aged", "table": "fall_transition",
            "entered": ["B1", "A1", "A2"]}
    runs = {"e": 29.06, "e.B1": 29.06, "e.A1": 28.57, "e.A2": 29.03}
    rows, passed = startcheck.check([[case, 31.14, runs, ""]], "")
    assert not passed and rows[0]["sides"] == "both" and rows[0]["run_ps"] == 29.06
    assert rows[0]["error_ps"] == pytest.approx(2.08)
    assert startcheck.check([[case, 31.0, runs, ""]], "")[1]
    assert not startcheck.check([[case, 27.0, runs, ""]], "")[1]
    single = {key: value for key, value in case.items() if key != "entered"}
    assert startcheck.check([[single, 31.14, {"e": 29.06}, ""]], "")[1]


CASE = """\
[[case]]
name    = "c1"
why     = "test"
cell    = "MAJIxp5_ASAP7_75t_R"
corner  = "tt_aged"
pin     = "Y"
related = "B"
edge    = "fall"
side    = {A = 0, C = 1}
begin   = {A = 1, B = 0, C = 1}
history = ["B rise", "A fall"]
slew    = 12.91
load    = 0.55
table   = "rise_transition"
"""


def test_case_history(tmp_path):
    path = tmp_path / "starts.toml"
    path.write_text(CASE)
    (case,) = startcheck.read_cases(path)
    assert startcheck.sequence(case) == [{"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 1}, {"A": 0, "B": 1, "C": 1}]


@pytest.mark.parametrize("change, message", [
    (('history = ["B rise", "A fall"]', 'history = ["B rise"]'), "ends at .* not at"),
    (('history = ["B rise", "A fall"]', 'history = ["B fall", "A fall"]'), "B can't fall from 0"),
    (('history = ["B rise", "A fall"]', 'history = ["B up"]'), "is no 'PIN rise|fall'"),
    (('table   = "rise_transition"', 'table   = "rise"'), "can't be read"),
    (('slew    = 12.91', 'slew    = -1'), "positive numbers"),
    (('why     = "test"\n', ''), "missing why"),
    (('why     = "test"', 'because = "test"'), "unknown key because"),
])
def test_garbled_case_fails(tmp_path, change, message):
    path = tmp_path / "starts.toml"
    path.write_text(CASE.replace(*change))
    with pytest.raises(KuvasError, match=message):
        startcheck.read_cases(path)


ENTERED = CASE.replace('begin   = {A = 1, B = 0, C = 1}\nhistory = ["B rise", "A fall"]',
                       'begin   = {A = 0, B = 1, C = 1}\nhistory = []\nentered = ["A", "C"]')


def test_entries_of_a_case(tmp_path):
    path = tmp_path / "starts.toml"
    path.write_text(ENTERED)
    (case,) = startcheck.read_cases(path)
    runs = startcheck.histories(case)
    assert [run["name"] for run in runs] == ["c1", "c1.A", "c1.C"]
    assert [(run["begin"], run["history"]) for run in runs] == [
        ({"A": 0, "B": 1, "C": 1}, []), ({"A": 1, "B": 1, "C": 1}, ["A fall"]), ({"A": 0, "B": 1, "C": 0}, ["C rise"])]
    for run in runs:
        assert startcheck.sequence(run)[-1] == {"A": 0, "B": 1, "C": 1}


@pytest.mark.parametrize("entered, message", [
    ('["B"]', "must name side inputs"), ('["A", "A"]', "each once"), ('["D"]', "must name side inputs"),
    ('[]', "must be a list"), ('"A"', "must be a list"),
])
def test_garbled_entries_fail(tmp_path, entered, message):
    path = tmp_path / "starts.toml"
    path.write_text(ENTERED.replace('entered = ["A", "C"]', f"entered = {entered}"))
    with pytest.raises(KuvasError, match=message):
        startcheck.read_cases(path)


def test_missing_cases_fail(tmp_path):
    with pytest.raises(KuvasError, match="can't read start cases"):
        startcheck.read_cases(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(KuvasError, match="must hold"):
        startcheck.read_cases(tmp_path / "empty.toml")


def test_left_out_cell_passes_only_under_a_present_row():
    case = {"name": "c1", "cell": "MAJIxp5_ASAP7_75t_R", "corner": "tt_aged"}
    built = [[case, None, None, "left out: hold failed"]]
    rows, passed = startcheck.check(built, "kuvas:liberty:MAJIxp5_ASAP7_75t_R/tt_aged/present  held level unproven\n")
    assert passed and rows[0]["verdict"] == "left out, pending"
    rows, passed = startcheck.check(built, "")
    assert not passed
    rows, passed = startcheck.check([[case, None, None, "can't read the status file"]],
                                    "kuvas:liberty:MAJIxp5_ASAP7_75t_R/tt_aged/present  x\n")
    assert not passed
    assert startcheck.check([], "")[1] is False


def test_start_rows_may_not_wait():
    assert pending.accuracy_rows([("edge:start", "one case misses")]) == [("edge:start", "one case misses")]


def test_written_cases_read():
    cases = startcheck.read_cases(Path(__file__).resolve().parents[1] / "starts.toml")
    assert {case["cell"] for case in cases} >= {"MAJIxp5_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_L"}


# ---- tables of the starts ----------------------------------------------------

def status(cell, spread, span, held_by="operating point"):
    return {"cell": cell, "corner": "tt", "ok": True,
            "starts": {"sweeps": 2, "two_starts": 1, "points": 10, "edges": 20, "split": 3,
                       "largest": {"arc": "A->Y", "side": {"B": 1}, "slew": 5.0, "load": 0.36, "spread": spread}},
            "levels": {"00": {"held_by": held_by, "span_mV": span}, "01": {"held_by": "hold", "span_mV": 1.0}}}


@pytest.mark.parametrize("swap", [False, True])
def test_start_figures_take_the_largest(swap):
    records = [status("NAND2xp33_ASAP7_75t_R", 0.04, 400.0), status("NAND2xp33_ASAP7_75t_L", 0.02, 500.0)]
    rows = startfigures.kind_rows(records[::-1] if swap else records)
    row = rows[("NAND2xp33", "tt")]
    assert row["cells"] == 2 and row["held"] == 2 and row["vectors"] == 4 and row["span"] == 500.0
    assert row["two"] == 2 and row["sweeps"] == 4 and row["split"] == 6 and row["edges"] == 40
    assert row["largest"]["spread"] == 0.04 and row["largest"]["cell"] == "NAND2xp33_ASAP7_75t_R"
    assert startfigures.where(row["largest"]) == "R A->Y B=1, 5 ps 0.36 fF"


def test_start_figures_need_their_status(tmp_path):
    with pytest.raises(KuvasError, match="no status file"):
        startfigures.read_status(tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "X.status.json").write_text('{"cell": "X"}')
    with pytest.raises(KuvasError, match="holds no starts or levels"):
        startfigures.read_status(tmp_path)


def test_table_of_the_when_arc_off_the_grid():
    # A->Y when B, cell_rise, at 240 ps and 17.28 fF: the middle of the last interval of
    # both axes, between 46.8082, 80.7656, 43.2614 and 78.4333 ps, which average 62.317125
    path = Path(__file__).resolve().parent / "cases" / "start_table_XNOR2xp5_SL.lib"
    case = {"name": "c", "cell": "XNOR2xp5_ASAP7_75t_SL", "pin": "Y", "related": "A", "side": {"B": 1},
            "slew": 240.0, "load": 17.28, "table": "cell_rise"}
    assert startcheck.table_value(path, case) == pytest.approx(62.317125, abs=1e-6)
    assert startcheck.table_value(path, dict(case, side={"B": 0})) != pytest.approx(62.317125, abs=1e-3)
    with pytest.raises(KuvasError, match="holds no cell"):
        startcheck.table_value(path, dict(case, cell="NAND2xp33_ASAP7_75t_R"))
    with pytest.raises(KuvasError, match="can't read"):
        startcheck.table_value(path.with_name("none.lib"), case)


def test_ports_on_continuation_lines():
    # the second port line of a header carries wires too
    text = ".subckt TOP VSS VDD\n+ A Y\nX1 A Y VSS INNER\n.ends\n.subckt INNER in\n+ out gnd\nR1 in out 1\n.ends\n"
    elements = levels.circuit(text, "TOP", {"VSS": "vss", "VDD": "vdd", "A": "pin_a", "Y": "pin_y"})
    assert elements == [("wire", "pin_a", "pin_y", None)]


@pytest.mark.parametrize("values", [(-0.3, 0.4), (-0.0, 0.4), (0.0035, -0.0), (-1e-300, -0.0)])
def test_negative_levels_keep_their_place(tmp_path, values):
    # ngspice reads "0.2 -0.3" in a compose list as 0.2 - 0.3, one value, and "-0" the same way,
    # which moved every later start of an entry deck one place on
    deck = tmp_path / "list.sp"
    deck.write_text("* test deck\nV1 a 0 1\nR1 a 0 1\n.control\ncompose table values 0.2 "
                    + " ".join(engine.control_word(value) for value in values) + " 0.7 0\n"
                    + "let count = length(table)\nlet second = table[1]\nlet last = table[3]\n"
                    + "echo \"count $&count second $&second last $&last\"\nquit\n.endc\n.end\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"count (\S+) second (\S+) last (\S+)", done.stdout)
    assert found, done.stdout[-500:]
    assert [float(word) for word in found.groups()] == [5, pytest.approx(values[0], abs=1e-12), 0.7]


def test_control_words_never_join_the_word_before():
    assert [engine.control_word(value) for value in (0.2, -0.3, 0.0, -0.0)] == ["0.2", "(-0.3)", "0", "0"]
    for value in (0.0, -0.0, 1e-300, -1e-300, 0.7, -0.7, 5e-324, -5e-324, 123456789.0, -1.5e12):
        word = engine.control_word(value)
        assert word[0].isdigit() or (word.startswith("(-") and word.endswith(")")), word
        assert float(word.strip("()")) == pytest.approx(value, rel=1e-6, abs=0)


def test_spread_is_read_against_2_ps():
    # delays of 0.06 and 0.18 ps differ by 0.12 ps, 6% of 2 ps and not 67% of 0.18 ps
    order = [("first", "low"), ("first", "high"), ("second", "held")]
    (point,) = characterise.fold_runs([order], [run(0.06, 58.9), run(0.18, 59.6), run(39.2, 62.5)])
    assert point.values["spread"] == pytest.approx(max(0.12 / 2.0, 0.7 / 59.6))


# ---- the start check's own holds -----------------------------------------------

STATUS_ENTRY = {"held": {"x1.n": 0.35, "pin_y": 0.7}, "floating": {"x1.n": [0.2, 0.35, 0.5]}}


def own_range(n_low, n_high, y=0.7):
    """A hold's range of the first vector: x1.n floating between n_low and n_high, pin_y driven."""
    return {"held": {"x1.n": n_high, "pin_y": y}, "low": {"x1.n": n_low, "pin_y": y},
            "high": {"x1.n": n_high, "pin_y": y}, "floating": ["x1.n"]}


@pytest.mark.parametrize("y, n_high, ok", [
    (0.7, 0.49, True),
    (0.70069, 0.49, True), (0.70071, 0.49, False),     # 0.1% of 0.7 V is 0.7 mV
    (0.65, 0.49, False),                               # the held level of a driven node 50 mV off
    (0.7, 0.5199, True), (0.7, 0.5201, False),         # a floating node 20 mV past its range
])
def test_own_hold_against_the_status_file(y, n_high, ok):
    problems = startcheck.level_problems(STATUS_ENTRY, own_range(0.3, n_high, y), 0.7)
    assert (problems == []) is ok
    if not ok:
        assert "after the check's hold" in problems[0]


def test_status_range_50_mV_off_fails():
    # the status file's range of x1.n moved 50 mV down leaves 0.49 V of the hold outside it
    entry = {"held": {"x1.n": 0.30, "pin_y": 0.7}, "floating": {"x1.n": [0.15, 0.30, 0.45]}}
    (problem,) = startcheck.level_problems(entry, own_range(0.3, 0.49), 0.7)
    assert "x1.n at 0.4900 V" in problem and "0.1500 to 0.4500 V" in problem


@pytest.mark.xfail(strict=True, reason="listed miss T8: a floating node's held level 50 mV off, its range "
                                       "left as it was, passes, because the check holds a floating node to its "
                                       "range alone")
def test_held_level_of_a_floating_node_50_mV_off_fails():
    entry = {"held": {"x1.n": 0.40, "pin_y": 0.7}, "floating": {"x1.n": [0.2, 0.40, 0.5]}}
    assert startcheck.level_problems(entry, own_range(0.34, 0.35), 0.7)


@pytest.mark.parametrize("entry, message", [
    (None, "holds no levels"),
    ({"held": "garbled"}, "holds no levels"),
    ({"held": {"x1.n": 0.35}, "floating": {}}, "that the status file does not"),
])
def test_status_levels_that_can_not_be_read_fail(entry, message):
    problems = startcheck.level_problems(entry, own_range(0.3, 0.4), 0.7)
    assert problems and message in problems[0]


def hold_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(engine, "osdi_file", lambda: tmp_path / "bsimcmg.osdi")
    for name in ("bsimcmg.osdi", "model.pm"):
        (tmp_path / name).write_text("")
    netlist = tmp_path / "INVx1_ASAP7_75t_R.sp"
    netlist.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nR1 Y VDD 1k\n.ends\n")
    return characterise.Cell("INVx1_ASAP7_75t_R", "tt", {"inputs": ["A"], "outputs": ["Y"], "arcs": []}, {},
                             netlist, tmp_path / "model.pm", 0.7, 25, ["VSS", "VDD", "A", "Y"], PS, 1e-15)


def answer(decks, levels_of, found_by):
    """Points of the check's decks: truth decks find vector 0 at pin_y = 0.6543 V with the setting
    found_by (none where it is None); levels_of(deck name, run number) gives pin_y of a hold,
    None for a failed run."""
    results = {}
    for deck in decks:
        if "/truth/" in deck.name:
            found = deck.name.endswith(f"/{found_by}")
            results[deck.key] = [engine.Point(found, {"v(pin_y)": 0.6543} if found else {}, "" if found else "op")
                                 for _ in range(deck.count)]
            continue
        points = []
        for number in range(deck.count):
            level = levels_of(deck.name, number)
            points.append(engine.Point(level is not None, {} if level is None else {"l0": level},
                                       "" if level is not None else "pass flag 0"))
        results[deck.key] = points
    return results


def drive_hold(cell, levels_of, found_by="rshunt 1e12"):
    seen = []

    def run(decks):
        seen.extend(decks)
        return answer(decks, levels_of, found_by)
    return startcheck.own_holds({"c": startcheck.hold_flow(cell, (0,))}, run)["c"], seen


def test_operating_point_without_a_shunt_gives_the_levels(tmp_path, monkeypatch):
    found, seen = drive_hold(hold_cell(tmp_path, monkeypatch), lambda name, number: 0.1, "reltol 1e-3")
    assert found["held"] == found["low"] == {"pin_y": 0.6543}
    assert not [deck for deck in seen if "/levels/" in deck.name]


@pytest.mark.parametrize("found_by, guess", [("rshunt 1e12", "0.6543"), (None, "0")])
def test_own_hold_starts_from_the_operating_point(tmp_path, monkeypatch, found_by, guess):
    # the first setting that finds the operating point gives the first guess, 0 V where none
    # does; a shunted point gives no levels, so the vector is held
    cell = hold_cell(tmp_path, monkeypatch)
    found, seen = drive_hold(cell, lambda name, number: 0.6999, found_by)
    assert found["held"] == {"pin_y": 0.6999} and found["floating"] == []
    settle = next(deck for deck in seen if deck.name.endswith("/settle/0"))
    assert f"compose table_0 values {guess} 0" in settle.text
    assert [deck.name.split("/", 2)[2] for deck in seen if "/levels/" in deck.name] == [
        "levels/settle/0", "levels/hold/0"]


@pytest.mark.parametrize("failing, message", [
    (lambda name, number: None if "settle" in name else 0.7, "settling hold of {'A': 0}"),
    (lambda name, number: None if "hold" in name and number == 1 else 0.7, "hold of {'A': 0}: pass flag 0"),
    # a driven node that moves by more than 0.1% of VDD between the 1 ms and the 10 ms hold
    (lambda name, number: 0.7 - 0.001 * number if "hold" in name else 0.7, "more than 0.1% of VDD apart"),
])
def test_own_hold_that_fails_fails_its_cases(tmp_path, monkeypatch, failing, message):
    found, _ = drive_hold(hold_cell(tmp_path, monkeypatch), failing)
    assert isinstance(found, str) and message in found


# ---- two passes of entries (finding G4) ----------------------------------------

NAND3 = "NAND3xp33_ASAP7_75t_R"


@pytest.fixture(scope="module")
def nand3_ranges(tmp_path_factory):
    """The ranges of NAND3xp33 R at tt_aged after two and after three passes of entries, and the
    vectors that start its arcs."""
    from kuvas import ageing, kit, netlist
    from kuvas.library import read_library
    root = Path(__file__).resolve().parents[1]
    folder = tmp_path_factory.mktemp("nand3")
    (folder / "netlist" / "tt_aged").mkdir(parents=True)
    profile = ageing.load_profile(root / "profiles" / "test_eol.toml")
    (folder / "netlist" / "tt_aged" / f"{NAND3}.sp").write_text(
        netlist.cell_netlist(netlist.read_kit("R"), NAND3, "tt_aged", profile))
    facts = kit.build_facts(root / "library.toml", [NAND3])
    corner = read_library(root / "library.toml")["corner"]["tt_aged"]
    cache = engine.Cache(folder / "cache")
    found = {}
    for passes in (2, 3):
        cell = characterise.prepare(NAND3, "tt_aged", corner, facts, folder / "netlist")
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(levels, "PASSES", passes)
            characterise.operating_points([cell], lambda pairs: engine.run_decks(
                [(cache, deck) for _, deck in pairs], folder / "run"))
        assert cell.failures == []
        found[passes] = cell.ranges
    starting = {characterise.bits(side | {arc.related: level}, cell.inputs)
                for arc in cell.arcs for side, _ in arc.states for level in (0, 1)}
    return found, starting


def widened(found, vectors):
    """The most a third pass widened a floating node of the vectors (V)."""
    return max((max(found[2][vector]["low"][node] - found[3][vector]["low"][node],
                    found[3][vector]["high"][node] - found[2][vector]["high"][node])
                for vector in vectors for node in found[2][vector]["floating"]), default=0.0)


def test_third_pass_moves_no_arc_start(nand3_ranges):
    # A third pass raised one stack node of A low, B high and C low by 30 mV, a vector that
    # starts no arc; the vectors that start arcs moved by 0.03 mV at most.
    found, starting = nand3_ranges
    assert widened(found, starting) < 0.001


@pytest.mark.xfail(strict=True, reason="listed miss G4: two passes of entries are no fixed point; a third "
                                       "pass widens NAND3xp33 R tt_aged A=0 B=1 C=0 by 30.3 mV")
def test_two_passes_are_a_fixed_point(nand3_ranges):
    found, _ = nand3_ranges
    assert widened(found, found[2]) < levels.SPAN / 4


def test_flows_run_together_round_by_round():
    # flow "a" asks twice, "b" once and then fails; each round runs what every live flow asked
    def flow(name, rounds, fail=False):
        for number in range(rounds):
            results = yield [f"{name}{number}"]
            assert results == {"round": True}
        if fail:
            raise KuvasError(f"{name} failed")
        return name.upper()

    asked = []

    def run(decks):
        asked.append(sorted(decks))
        return {"round": True}
    found = characterise.drive(levels.together({"a": flow("a", 2), "b": flow("b", 1, fail=True)}), run)
    assert asked == [["a0", "b0"], ["a1"]]
    assert found["a"] == "A" and isinstance(found["b"], KuvasError) and str(found["b"]) == "b failed"
