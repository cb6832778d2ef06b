# ------------------------------------------------------------------------------
# test_path.py    Decoder path check: bounds, reports, sensitisation, OpenSTA loads
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from kuvas import KuvasError, engine, path

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
SAMPLES = ROOT / "samples"
REPORT  = CASES / "path_report_SL_tt_aged.txt"       # sta/path.tcl on the SL decoder at tt_aged

FUNCTIONS = {
    "INVx1_ASAP7_75t_R":     {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "NAND2xp33_ASAP7_75t_R": {"inputs": ["A", "B"], "outputs": {"Y": "!(A&B)"}},
    "NOR2xp33_ASAP7_75t_R":  {"inputs": ["A", "B"], "outputs": {"Y": "!(A|B)"}},
    "NAND3xp33_ASAP7_75t_R": {"inputs": ["A", "B", "C"], "outputs": {"Y": "!(A&B&C)"}},
}


def needs(tool):
    assert shutil.which(tool), f"{tool} is not on PATH, so this check cannot run"


# ---- bounds ------------------------------------------------------------------

@pytest.mark.parametrize("sta, spice, inside", [
    (110.0, 100.0, True), (110.01, 100.0, False),      # OpenSTA above ngspice
    (90.0, 100.0, True), (89.99, 100.0, False),        # OpenSTA below ngspice
])
def test_path_bound_both_directions(sta, spice, inside):
    assert path.within_bound(path.error_pct(sta, spice)) is inside


@pytest.mark.parametrize("spice", [0.0, -3.0, float("nan")])
def test_error_of_a_non_positive_deck_delay_fails(spice):
    with pytest.raises(KuvasError, match="not positive"):
        path.error_pct(50.0, spice)


def test_shift_figure_hand_values():
    # (100 - 60) / (0.1 * 100) = 4.0, (100 - 60.01) / 10 = 3.999
    assert path.shift_figure(60.0, 100.0) == pytest.approx(4.0)
    assert path.shift_figure(60.01, 100.0) == pytest.approx(3.999)
    # SL of finding R12: (97.62 - 61.33) / 9.762 = 3.72
    assert path.shift_figure(61.33, 97.62) == pytest.approx(3.7175, abs=1e-4)


def result(error=0.0, stage_error=0.0, flavour="R", corner="tt"):
    timed = path.TimedPath("a", "rise", "y", "fall", 100.0, [])
    deck = path.DeckTiming(100.0, [], 20.0)
    return path.Result(flavour, corner, timed, {}, deck, error, 100.0, [], stage_error)


@pytest.mark.parametrize("error, misses", [(9.99, 0), (10.0, 0), (10.01, 1), (-10.0, 0), (-10.01, 1)])
def test_gate_on_the_path_error(error, misses):
    assert len(path.gate([result(error=error)], [])) == misses


@pytest.mark.parametrize("error, misses", [(10.0, 0), (10.01, 1), (-10.01, 1)])
def test_gate_on_the_stage_decks(error, misses):
    assert len(path.gate([result(stage_error=error)], [])) == misses


@pytest.mark.parametrize("fresh, misses", [(60.0, 0), (60.01, 1), (59.99, 0)])
def test_gate_on_the_shift_figure(fresh, misses):
    shifts = [("SL", "tt", "tt_aged", fresh, 100.0, path.shift_figure(fresh, 100.0))]
    assert len(path.gate([], shifts)) == misses


def test_gate_names_each_miss_in_either_order():
    results = [result(error=12.0, flavour="R"), result(error=-3.0, flavour="L"), result(error=-11.0, flavour="SL")]
    for order in (results, results[::-1]):
        problems = path.gate(order, [])
        assert len(problems) == 2
        assert any(line.startswith("R tt") for line in problems)
        assert any(line.startswith("SL tt") for line in problems)


# ---- OpenSTA report ----------------------------------------------------------

def test_report_reads_start_stages_and_end():
    timed = path.parse_report(REPORT.read_text(), "case")
    assert (timed.start, timed.start_edge, timed.end, timed.end_edge) == ("address[0]", "fall", "wordline[0]", "rise")
    assert timed.arrival == pytest.approx(97.6228)
    assert [stage.instance for stage in timed.stages] == ["_47_", "_62_", "_63_", "_82_", "_83_"]
    first, last = timed.stages[0], timed.stages[-1]
    assert (first.cell, first.input, first.output, first.input_edge, first.edge) == \
        ("NOR2xp33_ASAP7_75t_SL", "B", "Y", "fall", "rise")
    assert (first.input_slew, first.slew, first.delay, first.load) == (20.0, 21.7374, 18.1529, 0.5472)
    assert last.load == 2.88
    assert sum(stage.delay for stage in timed.stages) == pytest.approx(timed.arrival, abs=1e-3)
    assert timed.narrowing().split()[:4] == ["fall_from", "address[0]", "fall_through", "_47_/B"]


@pytest.mark.parametrize("cut, message", [
    (r"^\s*Cap\s+Slew.*\n", "no path table"),
    (r"^Startpoint.*\n", "Startpoint"),
    (r"^.*data arrival time.*\n", "data arrival time"),
])
def test_report_without_a_section_fails(cut, message):
    text = re.sub(cut, "", REPORT.read_text(), count=1, flags=re.M)
    with pytest.raises(KuvasError, match=message):
        path.parse_report(text, "case")


def test_report_with_a_garbled_path_line_fails():
    text = REPORT.read_text().replace("14.3538   32.5066 v _62_/Y", "14.3538   32.5066 ? _62_/Y")
    with pytest.raises(KuvasError, match="can't read OpenSTA path line"):
        path.parse_report(text, "case")


def test_report_of_no_path_fails():
    with pytest.raises(KuvasError, match="Startpoint"):
        path.parse_report("No paths found.\n", "case")


# ---- mapped netlist and logic ------------------------------------------------

def test_decoder_netlist_evaluates_to_the_decoder():
    design = path.read_mapped(CASES / "path_decoder_R.v", FUNCTIONS)
    assert design.inputs == ["address[3]", "address[2]", "address[1]", "address[0]", "enable"]
    assert len(design.outputs) == 16 and len(design.instances) == 44
    for address in range(16):
        for enable in (0, 1):
            levels = {f"address[{bit}]": (address >> bit) & 1 for bit in range(4)} | {"enable": enable}
            values = path.evaluate(design, FUNCTIONS, levels)
            lines = [values[f"wordline[{line}]"] for line in range(16)]
            assert lines == [int(enable and line == address) for line in range(16)]


def test_buses_assignments_and_constants():
    design = path.read_mapped(CASES / "path_bus_and_assign.v", FUNCTIONS)
    assert design.inputs == ["address[1]", "address[0]"]
    values = path.evaluate(design, FUNCTIONS, {"address[0]": 0, "address[1]": 1})
    assert (values["wordline[1]"], values["wordline[0]"]) == (0, 1)
    values = path.evaluate(design, FUNCTIONS, {"address[0]": 1, "address[1]": 0})
    assert (values["wordline[1]"], values["wordline[0]"]) == (1, 0)


def test_mapped_cell_the_library_lacks_fails():
    cells = {name: cell for name, cell in FUNCTIONS.items() if name != "NOR2xp33_ASAP7_75t_R"}
    with pytest.raises(KuvasError, match="uses NOR2xp33_ASAP7_75t_R, which the library does not hold"):
        path.read_mapped(CASES / "path_two_stage.v", cells)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(KuvasError, match="can't read mapped netlist"):
        path.read_mapped(tmp_path / "none.v")
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module m (a, y);\n input a;\n output y;\n always @(a) y = a;\nendmodule\n")
    with pytest.raises(KuvasError, match="not a cell instance"):
        path.read_mapped(garbled)


# ---- sensitisation -----------------------------------------------------------

def two_stage_path():
    stages = [path.Stage("u1", "NAND2xp33_ASAP7_75t_R", "A", "Y", "rise", "fall", 20.0, 10.0, 8.0, 0.6),
              path.Stage("u2", "NOR2xp33_ASAP7_75t_R", "A", "Y", "fall", "rise", 10.0, 30.0, 20.0, 2.88)]
    return path.TimedPath("a", "rise", "y", "rise", 28.0, stages)


def test_two_stage_path_needs_a_high_and_a_low_side_input():
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    assert path.sensitise(design, FUNCTIONS, two_stage_path()) == {"s1": 1, "s2": 0}


@pytest.mark.parametrize("held, stage", [
    ({"s1": 0, "s2": 1}, "u1/Y"),       # both levels swapped
    ({"s1": 0, "s2": 0}, "u1/Y"),       # first stage blocked
    ({"s1": 1, "s2": 1}, "u2/Y"),       # second stage blocked
])
def test_swapped_side_level_fails(held, stage):
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    with pytest.raises(KuvasError, match=re.escape(stage)):
        path.check_sensitised(design, FUNCTIONS, two_stage_path(), held)


def test_path_that_cannot_switch_fails():
    timed = two_stage_path()
    timed.stages[1].edge, timed.end_edge = "fall", "fall"       # a NOR2 can't fall as its input falls
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    with pytest.raises(KuvasError, match="no level of the other inputs"):
        path.sensitise(design, FUNCTIONS, timed)


def test_path_off_the_netlist_fails():
    timed = two_stage_path()
    timed.stages[1].input = "B"
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    with pytest.raises(KuvasError, match="pin B is not on net n1"):
        path.check_sensitised(design, FUNCTIONS, timed, {"s1": 1, "s2": 0})


# ---- path deck values --------------------------------------------------------

def deck_log(values):
    return "kuvas begin 0\nkuvas point 0 pass 1 " + " ".join(f"{name}={value}" for name, value in values) + "\n"


def test_deck_point_gives_stage_delays_and_slews():
    timed = two_stage_path()
    values = [("unsettled", 0), ("cross0", "312.5e-12"), ("slew0", "20e-12"), ("cross1", "320.5e-12"),
              ("slew1", "11e-12"), ("cross2", "342.0e-12"), ("slew2", "33e-12")]
    names = ("unsettled", "cross0", "slew0", "cross1", "slew1", "cross2", "slew2")
    point = engine.parse_log(deck_log(values), names, 1)[0]
    timing = path.read_path_point(point, timed, 1e-12, "case")
    assert timing.delay == pytest.approx(29.5)
    assert timing.stages == [pytest.approx((8.0, 11.0)), pytest.approx((21.5, 33.0))]


def test_deck_that_ends_without_its_value_fails():
    timed = two_stage_path()
    names = ("unsettled", "cross0", "slew0", "cross1", "slew1", "cross2", "slew2")
    values = [("unsettled", 0), ("cross0", "312.5e-12"), ("slew0", "20e-12"), ("cross1", "320.5e-12"),
              ("slew1", "11e-12"), ("slew2", "33e-12")]
    point = engine.parse_log(deck_log(values), names, 1)[0]
    with pytest.raises(KuvasError, match="cross2 missing"):
        path.read_path_point(point, timed, 1e-12, "case")
    point = engine.Point(True, {name: 1e-12 for name in names if name != "slew2"})
    with pytest.raises(KuvasError, match="ended without slew2"):
        path.read_path_point(point, timed, 1e-12, "case")
    point = engine.parse_log("kuvas begin 0\n", names, 1)[0]
    with pytest.raises(KuvasError, match="no result line"):
        path.read_path_point(point, timed, 1e-12, "case")


def test_unsettled_deck_fails():
    names = ("unsettled", "cross0", "slew0", "cross1", "slew1", "cross2", "slew2")
    text = "kuvas begin 0\nkuvas point 0 pass 0 unsettled=2 " + " ".join(f"{name}=1e-11" for name in names[1:]) + "\n"
    point = engine.parse_log(text, names, 1)[0]
    with pytest.raises(KuvasError, match="pass flag 0"):
        path.read_path_point(point, two_stage_path(), 1e-12, "case")


# ---- OpenSTA -----------------------------------------------------------------

ONE_NET_LIBRARIES = [SAMPLES / "tt" / "INVx1_ASAP7_75t_R.lib", SAMPLES / "tt" / "XNOR2xp5_ASAP7_75t_SL.lib"]


def written_capacitance(liberty, cell, pin, edge):
    text = Path(liberty).read_text()
    block = re.search(rf"cell \({cell}\) \{{.*?\n  \}}", text, re.S).group(0)
    group = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", block, re.S).group(1)
    return float(re.search(rf"\b{edge}_capacitance : ([\d.]+);", group).group(1))


@pytest.mark.parametrize("edge, start_edge, inverted", [("rise", "fall", "fall"), ("fall", "rise", "rise")])
def test_opensta_times_the_sum_of_written_capacitances(edge, start_edge, inverted):
    needs("sta")
    inverter, xnor = ONE_NET_LIBRARIES
    expected = (written_capacitance(xnor, "XNOR2xp5_ASAP7_75t_SL", "A", edge)
                + written_capacitance(xnor, "XNOR2xp5_ASAP7_75t_SL", "B", edge)
                + written_capacitance(inverter, "INVx1_ASAP7_75t_R", "A", edge))
    narrowing = (f"{start_edge}_from a {start_edge}_through u1/A {edge}_through u1/Y "
                 f"{edge}_through u3/A {inverted}_through u3/Y {inverted}_to y2")
    timed = path.run_sta(ONE_NET_LIBRARIES, CASES / "path_one_net.v", "one_net", narrowing)
    assert timed.stages[0].edge == edge
    assert timed.stages[0].load == pytest.approx(expected, abs=1e-4)
    assert "_range" not in inverter.read_text() + xnor.read_text()


def test_opensta_run_fails_on_a_black_box():
    needs("sta")
    with pytest.raises(KuvasError, match="have no library cell"):
        path.run_sta(ONE_NET_LIBRARIES[0], CASES / "derate_unlinked.v", "decoder4to16")


def test_opensta_run_fails_on_a_missing_library(tmp_path):
    needs("sta")
    with pytest.raises(KuvasError, match="OpenSTA failed"):
        path.run_sta(tmp_path / "none.lib", CASES / "path_one_net.v", "one_net")


def test_opensta_narrowing_to_a_pin_the_design_lacks_fails():
    needs("sta")
    with pytest.raises(KuvasError, match="names 0 pins"):
        path.run_sta(ONE_NET_LIBRARIES, CASES / "path_one_net.v", "one_net", "rise_from a rise_through u9/A")


# ---- path deck text ----------------------------------------------------------

HEADER = {"time_unit": "1ps", "capacitive_load_unit": [1, "ff"],
          "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
          "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
          "slew_lower_threshold_pct_rise": "10", "slew_lower_threshold_pct_fall": "10",
          "slew_upper_threshold_pct_rise": "90", "slew_upper_threshold_pct_fall": "90"}


def cell_netlists(folder, ports):
    for cell, names in ports.items():
        target = folder / "tt" / f"{cell}.sp"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(f".subckt {cell} {' '.join(names)}\n.ends\n")
    return folder


def two_stage_deck(tmp_path, ports=None):
    ports = ports or {"NAND2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"],
                      "NOR2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"]}
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    library = path.LibraryFacts(tmp_path / "case.lib", FUNCTIONS, HEADER)
    corner = path.Corner("tt", "tt", 0.7, 25)
    return path.path_deck(design, library, two_stage_path(), {"s1": 1, "s2": 0}, corner,
                          cell_netlists(tmp_path / "netlists", ports))


def test_path_deck_starts_every_net_at_its_level(tmp_path):
    text = two_stage_deck(tmp_path).text
    # a low before the edge: u1 output high, y low; s1 high, s2 low
    assert sorted(re.findall(r"^\.ic v\((\S+)\)=(\S+)$", text, re.M)) == \
        [("n_a", "0"), ("n_n1", "0.7"), ("n_s1", "0.7"), ("n_s2", "0"), ("n_y", "0")]
    assert re.search(r"^tran \S+ \S+ 0 \S+ uic$", text, re.M)
    assert "Vstart n_a 0 PWL(0 0 3e-10 0 3.25e-10 0.7)" in text
    assert "Vhold_n_s1 n_s1 0 0.7" in text and "Vhold_n_s2 n_s2 0 0" in text
    assert "Xu1 vss vdd n_a n_s1 n_n1 NAND2xp33_ASAP7_75t_R" in text
    assert "Xu2 vss vdd n_n1 n_s2 n_y NOR2xp33_ASAP7_75t_R" in text
    assert "Cload_n_y n_y 0 2.88e-15" in text
    # crossings after the edge: a rises, n1 falls, y rises
    crossings = re.findall(r"^meas tran cross\d+ when v\((\S+)\)=0.35 (rise|fall)=1 td=3e-10$", text, re.M)
    assert crossings == [("n_a", "rise"), ("n_n1", "fall"), ("n_y", "rise")]
    assert "meas tran slew1 trig v(n_n1) val=0.63 fall=1 td=3e-10 targ v(n_n1) val=0.07 fall=1" in text


def test_path_deck_checks_every_net_after_the_edge(tmp_path):
    text = two_stage_deck(tmp_path).text
    checks = re.findall(r"abs\(before\d+ - (\S+)\) gt 0.007\) \+ \(abs\(after\d+ - (\S+)\) gt 0.007\)", text)
    # a and y rise, n1 falls, s1 and s2 hold
    assert sorted(checks) == [("0", "0"), ("0", "0.7"), ("0", "0.7"), ("0.7", "0"), ("0.7", "0.7")]


def test_path_deck_fails_on_an_open_cell_port(tmp_path):
    ports = {"NAND2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "C", "Y"],
             "NOR2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"]}
    with pytest.raises(KuvasError, match="port C of NAND2xp33_ASAP7_75t_R is not connected"):
        two_stage_deck(tmp_path, ports)


def test_path_deck_refuses_levels_that_block_the_path(tmp_path):
    design = path.read_mapped(CASES / "path_two_stage.v", FUNCTIONS)
    library = path.LibraryFacts(tmp_path / "case.lib", FUNCTIONS, HEADER)
    netlists = cell_netlists(tmp_path / "netlists", {"NAND2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"],
                                                     "NOR2xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"]})
    with pytest.raises(KuvasError, match="u1/Y goes 1 to 1"):
        path.path_deck(design, library, two_stage_path(), {"s1": 0, "s2": 1}, path.Corner("tt", "tt", 0.7, 25),
                       netlists)
