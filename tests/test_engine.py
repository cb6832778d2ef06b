# ------------------------------------------------------------------------------
# test_engine.py    Deck log parsing and the result cache
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import threading
from pathlib import Path

import pytest

from kuvas import KuvasError, engine

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
NAMES  = ("delay_first", "delay_second", "slew_first", "slew_second", "window")
GOOD   = (CASES / "engine_arc_two_points.txt").read_text()

# point lines of the good log, as ngspice printed them
LINE_0 = ("kuvas point 0 pass 1 delay_first=1.81724E-11 delay_second=2.04094E-11 "
          "slew_first=2.26871E-11 slew_second=2.87685E-11 window=4.156E-10")
LINE_1 = ("kuvas point 1 pass 1 delay_first=2.80721E-11 delay_second=3.22525E-11 "
          "slew_first=4.1941E-11 slew_second=5.37295E-11 window=7.612E-10")
BEGIN_1 = "kuvas begin 1\n"


def parse(text, count=2):
    return engine.parse_log(text, NAMES, count)


def edited(old, new, text=GOOD):
    assert text.count(old) == 1, f"case text {old!r} is not unique in the log"
    return text.replace(old, new)


def reasons(points):
    return [point.reason for point in points]


# ---- a good log --------------------------------------------------------------

def test_good_log_passes():
    first, second = parse(GOOD)
    assert first.ok and second.ok, reasons([first, second])
    assert first.values == {"delay_first": 1.81724e-11, "delay_second": 2.04094e-11,
                            "slew_first": 2.26871e-11, "slew_second": 2.87685e-11, "window": 4.156e-10}
    assert second.values["slew_second"] == 5.37295e-11


def test_gmin_warnings_are_no_failure():
    warnings = ("Warning: singular matrix:  check node x1.n_y_7\n"
                "Note: Starting dynamic gmin stepping\n"
                "Warning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\n"
                "Note: True gmin stepping completed\n")
    text = edited(BEGIN_1, BEGIN_1 + warnings)
    assert all(point.ok for point in parse(text)), reasons(parse(text))


# ---- one failed point, its neighbour passes ------------------------------------

FAULTS = {
    "garbled":     (LINE_0, LINE_0.replace("delay_first=1.81724E-11", "delay_first=1.2.3e-12"),
                    "delay_first garbled"),
    "missing":     (LINE_0, LINE_0.replace(" slew_first=2.26871E-11", ""), "slew_first missing"),
    "empty":       (LINE_0, LINE_0.replace("slew_first=2.26871E-11", "slew_first="), "slew_first missing"),
    "sentinel":    (LINE_0, LINE_0.replace("delay_second=2.04094E-11", "delay_second=1E+99"),
                    "delay_second not measured"),
    "not finite":  (LINE_0, LINE_0.replace("delay_second=2.04094E-11", "delay_second=nan"),
                    "delay_second not measured"),
    "pass 0":      (LINE_0, LINE_0.replace("pass 1", "pass 0"), "pass flag 0"),
    "no line":     (LINE_0 + "\n", "", "no result line"),
    "no begin":    ("kuvas begin 0\n", "", "no begin line"),
    "error":       ("kuvas begin 0\n", "kuvas begin 0\nError: measure  delay_first  (TRIG) : out of interval\n",
                    "ngspice: Error"),
    "timestep":    ("kuvas begin 0\n", "kuvas begin 0\ndoAnalyses: TRAN:  Timestep too small; time = 4.06e-11, "
                    "timestep = 1.25e-22: trouble with node \"x1.n_y_7\"\n", "Timestep too small"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails_its_point_only(fault):
    old, new, says = FAULTS[fault]
    first, second = parse(edited(old, new))
    assert not first.ok
    assert says in first.reason
    assert second.ok, second.reason


def test_error_between_points_fails_the_later_point():
    text = edited(BEGIN_1, BEGIN_1 + "Error: no such vector out\n")
    first, second = parse(text)
    assert first.ok, first.reason
    assert not second.ok and "ngspice" in second.reason


def test_ngspice_error_reason_holds_the_message():
    # the reason goes to status.json and the pending list, so it must say what failed
    text = edited(BEGIN_1, BEGIN_1 + "Error: measure  delay_first  (TRIG) : out of interval\n")
    assert "delay_first" in parse(text)[1].reason


def test_last_point_missing():
    first, second = parse(edited(LINE_1, ""))
    assert first.ok and not second.ok
    assert second.reason == "no result line after its begin line" and second.ran


# ---- deck-level errors ---------------------------------------------------------

@pytest.mark.parametrize("error", [
    "Error: unknown subckt: x1 vss vdd in out invx9_nosuch\n    in line no. 14 from file deck.sp\n",
    "Error on line 3 or its substitute:\n  r1 vdd 0 1k 2k 3k garbage(\n  unknown parameter (3k)\n",
    "Error: Could not find include file /nowhere/7nm_TT.pm\n",
])
def test_deck_error_fails_every_point(error):
    circuit = "Circuit: * kuvas arc invx1_asap7_75t_r a to y side none corner tt\n"
    text = GOOD.replace(circuit, circuit + error, 1)
    points = parse(text)
    assert not any(point.ok for point in points)
    assert all("deck error" in point.reason for point in points)


@pytest.mark.parametrize("case", ["engine_unknown_subckt.txt", "engine_error_on_line.txt"])
def test_real_ngspice_deck_error_logs(case):
    points = parse((CASES / case).read_text() + "\nError: ngspice exit code 1\n", count=3)
    assert len(points) == 3
    assert not any(point.ok for point in points)
    assert all("deck error" in point.reason for point in points)


def test_empty_log_fails_every_point():
    points = parse("", count=3)
    assert [point.ok for point in points] == [False] * 3


# ---- point index out of range ----------------------------------------------------

@pytest.mark.parametrize("index", ["2", "-1", "7", "x"])
def test_point_index_out_of_range(index):
    text = GOOD + f"kuvas begin {index}\nkuvas point {index} pass 1 delay_first=1e-11\n"
    with pytest.raises(KuvasError, match="point line"):
        parse(text)


def test_last_index_in_range():
    assert parse(GOOD, count=3)[1].ok
    assert parse(GOOD, count=3)[2].reason == "no result line"


# ---- cache key -------------------------------------------------------------------

def truth_deck(netlist, **values):
    settings = dict(cell="INVx1_ASAP7_75t_R", corner="tt_aged", model=engine.model_card("tt"), netlist=netlist,
                    temp=25, vdd=0.7, inputs=["A"], outputs=["Y"], vectors=[[("A", "0")], [("A", "0.7")]],
                    setting="plain", options="klu", ports="vss vdd pin_A pin_Y") | values
    return engine.render("truth.sp.j2", "INVx1_ASAP7_75t_R/truth", ["out_Y"], 2,
                         [netlist, settings["model"]], **settings)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "INVx1_ASAP7_75t_R.sp"
    shutil.copy(CASES / "engine_aged_inverter.sp", path)
    return path


def test_same_deck_same_key(netlist):
    first, second = truth_deck(netlist), truth_deck(netlist)
    assert first.text == second.text
    assert first.key == second.key == hashlib.sha256(first.text.encode()).hexdigest()


def test_deck_names_every_file_it_reads(netlist):
    text = truth_deck(netlist).text
    for path in (netlist, engine.model_card("tt"), engine.osdi_file()):
        assert f"sha256 {hashlib.sha256(Path(path).read_bytes()).hexdigest()} {Path(path).name}" in text
    spiceinit = hashlib.sha256(engine.spiceinit_text().encode()).hexdigest()
    assert f"sha256 {spiceinit} .spiceinit" in text
    assert f"simulator {engine.ngspice_version()}" in text


def test_changed_source_value_misses_the_cache(netlist, tmp_path):
    before = truth_deck(netlist)
    cache = engine.Cache(tmp_path / "cache")
    cache.put(before.key, [engine.Point(True, {"out_Y": 0.7})], {"cpu_s": 0.1})

    netlist.write_text(netlist.read_text().replace("VAGE_N0 A N0_gate_aged DC 0.12",
                                                   "VAGE_N0 A N0_gate_aged DC 0.13"))
    after = truth_deck(netlist)
    assert after.key != before.key
    assert hashlib.sha256(netlist.read_bytes()).hexdigest() in after.text
    assert engine.Cache(tmp_path / "cache").get(after.key) is None
    assert engine.Cache(tmp_path / "cache").get(before.key) is not None


def test_changed_value_with_the_old_size_and_time_misses_the_cache(netlist):
    # A netlist restored with cp -p, rsync -a or tar keeps its size and mtime, so
    # only its content tells it apart.
    before = truth_deck(netlist)
    stat = netlist.stat()
    netlist.write_text(netlist.read_text().replace("DC 0.12", "DC 0.13"))
    os.utime(netlist, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert netlist.stat().st_size == stat.st_size
    assert truth_deck(netlist).key != before.key


def test_other_simulator_version_changes_the_key(netlist, monkeypatch):
    before = truth_deck(netlist)
    monkeypatch.setattr(engine, "ngspice_version", lambda: "ngspice-46")
    assert truth_deck(netlist).key != before.key


def test_other_deck_value_changes_the_key(netlist):
    assert truth_deck(netlist).key != truth_deck(netlist, temp=100).key


def test_missing_read_file(tmp_path):
    with pytest.raises(KuvasError, match="missing file"):
        truth_deck(tmp_path / "nothing.sp")


# ---- cache store -------------------------------------------------------------------

def test_cache_round_trip(tmp_path):
    points = [engine.Point(True, {"delay_first": 1.5e-11, "slew_first": 2.25e-11}),
              engine.Point(False, {"delay_first": 3e-11}, "pass flag 0")]
    engine.Cache(tmp_path).put("ab" + "0" * 62, points, {"cpu_s": 0.25, "peak_kb": 90000, "points": 2})
    assert engine.Cache(tmp_path).get("ab" + "0" * 62) == points


def test_cache_holds_no_deck_text(tmp_path, netlist):
    deck = truth_deck(netlist)
    cache = engine.Cache(tmp_path / "cache")
    cache.put(deck.key, [engine.Point(True, {"out_Y": 0.0})] * 2, {"cpu_s": 0.1})
    stored = json.loads(cache.path(deck.key).read_text())
    assert set(stored) == {"key", "cost", "points"}
    assert "subckt" not in cache.path(deck.key).read_text()


def test_cache_miss(tmp_path):
    assert engine.Cache(tmp_path).get("cd" + "1" * 62) is None


def test_garbled_cache_entry(tmp_path):
    cache = engine.Cache(tmp_path)
    key = "ef" + "2" * 62
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text('{"key": "ef22", "points": [{"ok": tr')
    # either a miss, so the deck runs again, or an error that names the file
    try:
        found = cache.get(key)
    except KuvasError as error:
        assert key in str(error)
    else:
        assert found is None


def test_prune_keeps_used_keys(tmp_path):
    used, unused = "aa" + "3" * 62, "bb" + "4" * 62
    first = engine.Cache(tmp_path)
    first.put(used, [engine.Point(True, {})], {})
    first.put(unused, [engine.Point(True, {})], {})

    later = engine.Cache(tmp_path)
    assert later.get(used) is not None
    later.prune()
    assert later.path(used).is_file()
    assert not later.path(unused).exists()


def test_prune_keeps_a_key_put_in_this_build(tmp_path):
    cache = engine.Cache(tmp_path)
    cache.put("cc" + "5" * 62, [engine.Point(True, {})], {})
    cache.prune()
    assert cache.get("cc" + "5" * 62) is not None


# ---- node voltages of an operating point -------------------------------------------

NODE_LOG = """\
kuvas begin 0
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
out = 1.001866e-07
x1.n0_gate_aged = 5.799975e-01
x1.x_pm_xnor2xp5_asap7_75t_sl%a.26 = 2.5e-01
n.x1.n0#di = 4.797943e-14
vvdd#branch = -5.00000e-04
kuvas point 0 pass 1 out_Y=1.001866e-07
"""


def test_node_voltages_join_the_point():
    (point,) = engine.parse_log(NODE_LOG, ["out_Y"], 1, nodes=True)
    assert point.ok, point.reason
    assert point.values == {"out_Y": 1.001866e-07, "v(out)": 1.001866e-07, "v(x1.n0_gate_aged)": 0.5799975,
                            "v(x1.x_pm_xnor2xp5_asap7_75t_sl%a.26)": 0.25}


def test_node_voltages_are_read_only_when_asked():
    (point,) = engine.parse_log(NODE_LOG, ["out_Y"], 1)
    assert point.ok and point.values == {"out_Y": 1.001866e-07}


@pytest.mark.parametrize("old, new, words", [
    ("x1.n0_gate_aged = 5.799975e-01", "x1.n0_gate_aged = 5.79x", "node x1.n0_gate_aged garbled"),
])
def test_garbled_node_voltage_fails_the_point(old, new, words):
    (point,) = engine.parse_log(NODE_LOG.replace(old, new), ["out_Y"], 1, nodes=True)
    assert not point.ok and words in point.reason


def test_point_without_node_voltages_fails():
    text = "kuvas begin 0\nkuvas point 0 pass 1 out_Y=0.7\n"
    (point,) = engine.parse_log(text, ["out_Y"], 1, nodes=True)
    assert not point.ok and point.reason == "no node voltages printed"


# ---- pool ------------------------------------------------------------------------------

def fake_deck(name, count):
    return engine.Deck(name, f"* {name}\n", ("value",), count)


def fake_log(deck):
    return "".join(f"kuvas begin {k}\nkuvas point {k} pass 1 value={k + 1}\n" for k in range(deck.count))


@pytest.fixture
def started(monkeypatch):
    """The decks the pool starts, in order, each answered with a made-up log."""
    order = []

    def run(deck, run_root):
        order.append(deck.name)
        return fake_log(deck), {"cpu_s": 0.5 * deck.count, "peak_kb": 1000, "points": deck.count}
    monkeypatch.setattr(engine, "_run", run)
    return order


@pytest.mark.parametrize("costs", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 3.0, 1.0)])
def test_pool_starts_the_longest_deck_first(tmp_path, started, costs):
    estimate = {f"deck{number}": cost for number, cost in enumerate(costs)}
    pool = engine.Pool(tmp_path / "run", workers=1, estimate=lambda deck: estimate[deck.name])
    results = {}
    pool.submit([(engine.Cache(tmp_path / "cache"), fake_deck(name, 2)) for name in estimate], results.update)
    pool.drain()
    assert started == sorted(estimate, key=estimate.get, reverse=True)
    assert len(results) == 3 and all(point.ok for points in results.values() for point in points)


def test_decks_submitted_first_start_ahead(tmp_path, started):
    cache = engine.Cache(tmp_path / "cache")
    pool = engine.Pool(tmp_path / "run", workers=1, estimate=lambda deck: deck.count)
    pool.submit([(cache, fake_deck("long", 9)), (cache, fake_deck("longer", 12))], lambda found: None)
    pool.submit([(cache, fake_deck("gate", 1)), (cache, fake_deck("gate2", 2))], lambda found: None, first=True)
    pool.drain()
    assert started == ["gate2", "gate", "longer", "long"]


def test_pool_runs_the_decks_a_callback_adds(tmp_path, started):
    cache = engine.Cache(tmp_path / "cache")
    pool = engine.Pool(tmp_path / "run", workers=2)
    seen = []

    def first(results):
        seen.append(sorted(len(points) for points in results.values()))
        pool.submit([(cache, fake_deck("later", 1))], lambda found: seen.append(list(found.values())[0][0].values))

    pool.submit([(cache, fake_deck("one", 2)), (cache, fake_deck("two", 3))], first)
    pool.drain()
    assert seen == [[2, 3], {"value": 1.0}]
    assert sorted(started) == ["later", "one", "two"] and started[-1] == "later"


def test_pool_reads_the_cache_and_runs_a_shared_deck_once(tmp_path, started):
    cache = engine.Cache(tmp_path / "cache")
    stored = fake_deck("stored", 1)
    cache.put(stored.key, [engine.Point(True, {"value": 7.0})], {"cpu_s": 1.0})
    shared = fake_deck("shared", 1)
    pool, found = engine.Pool(tmp_path / "run", workers=2), []
    pool.submit([(cache, stored), (cache, shared)], found.append)
    pool.submit([(cache, shared)], found.append)
    pool.drain()
    assert started == ["shared"]
    assert found[0][stored.key][0].values == {"value": 7.0}
    assert found[1][shared.key] is found[0][shared.key]


def test_pool_calls_back_on_an_empty_group(tmp_path, started):
    pool, called = engine.Pool(tmp_path / "run", workers=1), []
    pool.submit([], called.append)
    pool.drain()
    assert called == [{}] and started == []


def test_each_thread_has_its_own_run_folder(tmp_path):
    folders = set()
    threads = [threading.Thread(target=lambda: folders.add(engine.worker_folder(tmp_path))) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(folders) == 3 and all(folder.parent == tmp_path for folder in folders)


def test_point_that_ended_the_deck_says_why():
    # the deck quits at a point whose transient did not reach its stop time
    text = GOOD.split("kuvas begin 1")[0] + ("kuvas begin 1\nError: Transient op failed, timestep too small\n"
                                             "Error: RHS \"time[length(time) - 1]\" invalid\n")
    first, second, third = parse(text, count=3)
    assert first.ok
    assert second.reason == ("no result line after its begin line; ngspice: Error: Transient op failed, "
                             "timestep too small")
    assert third.reason == "no result line"
    assert [point.ran for point in (first, second, third)] == [True, True, False]


def test_pool_counts_the_points_a_deck_ran(tmp_path, monkeypatch):
    # the deck ends after its first point, so its cost holds one point of three
    def run(deck, run_root):
        return "kuvas begin 0\nkuvas point 0 pass 1 value=1\n", {"cpu_s": 0.5, "peak_kb": 1, "points": deck.count}
    monkeypatch.setattr(engine, "_run", run)
    costs = []
    pool = engine.Pool(tmp_path / "run", costs, workers=1)
    pool.submit([(engine.Cache(tmp_path / "cache"), fake_deck("short", 3))], lambda found: None)
    pool.drain()
    assert costs[0]["points"] == 1


# ---- lists of a deck ---------------------------------------------------------

@pytest.mark.parametrize("word, ok", [("0", True), ("(-0.3)", True), ("-0", False), ("-0.3", False)])
def test_deck_stops_on_a_list_it_reads_short(netlist, tmp_path, word, ok):
    # two holds of the inverter's output from 0.7 V and from the second word; a word that
    # ngspice joins to the one before leaves the list short and must fail every point
    deck = engine.render(
        "levels.sp.j2", "tt_aged/INVx1_ASAP7_75t_R/levels/test", ["l0"], 2, [netlist, engine.model_card("tt")],
        cell="INVx1_ASAP7_75t_R", corner="tt_aged", model=engine.model_card("tt"), netlist=netlist, temp=25, vdd=0.7,
        purpose="test", inputs=["A"], free=["pin_y"], ports="vss vdd pin_A pin_Y", options="klu", t1="1e-11",
        table=[["0.7", word]], levels={"A": (["0", "0"], ["0", "0"])}, starts=["0", "1"], ramps=["1e-12", "1e-12"],
        stops=["1e-10", "1e-10"], divisions=200)
    text, _ = engine._run(deck, tmp_path / "run")
    points = engine.parse_log(text, deck.names, deck.count)
    assert [point.ok for point in points] == [ok, ok], [point.reason for point in points]
    if not ok:
        assert all("ngspice read list table_0 with other than 3 values" in point.reason for point in points)
