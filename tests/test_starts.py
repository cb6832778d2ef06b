# ------------------------------------------------------------------------------
# test_starts.py    Second start where it matters, screened edges, start study
# ------------------------------------------------------------------------------

import json
import re

import pytest

from kuvas import KuvasError, characterise, levels, startstudy
from test_characterise import PS, fake_run, plane, settled_cell, synthetic_arc, synthetic_cell

BASE_1, BASE_2 = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0]


def raw(delays, slews, edge="first"):
    """Point values holding each start's delay and slew (ps) of one edge, as fold_runs keeps them."""
    values = {f"starts_{edge}": list(delays)}
    for name in delays:
        values[f"delay_{edge}_{name}"] = delays[name] * PS
        values[f"slew_{edge}_{name}"] = slews[name] * PS
    return values


def base_store(corner_values):
    """An arc on BASE_1 x BASE_2 whose every base point holds the same two starts, but the
    points of corner_values {(slew, load): (delays, slews)}."""
    arc = synthetic_arc(BASE_1, BASE_2)
    arc.base_1, arc.base_2 = list(BASE_1), list(BASE_2)
    even = raw({"low": 50.0, "high": 50.0}, {"low": 20.0, "high": 20.0})
    arc.simulated[0] = {(x, y): dict(even) for x in BASE_1 for y in BASE_2}
    for point, (delays, slews) in corner_values.items():
        arc.simulated[0][point] = raw(delays, slews)
    return arc


# ---- the rule ----------------------------------------------------------------

@pytest.mark.parametrize("slower", ["low", "high"])
@pytest.mark.parametrize("top, other, equal", [
    (100.0, 99.981, True), (100.0, 99.979, False),    # 0.02 ps, whatever the value
    (10.0, 9.981, True), (10.0, 9.979, False),
])
def test_starts_within_0_02_ps_name_no_start(slower, top, other, equal):
    faster = "high" if slower == "low" else "low"
    arc = base_store({(10.0, 1.0): ({slower: top, faster: other}, {"low": 20.0, "high": 20.0}),
                      (20.0, 1.0): ({slower: top, faster: other}, {"low": 20.0, "high": 20.0})})
    chosen = characterise.rule_starts(arc, 0, (15.0, 1.0), "first", ["low", "high"])
    assert chosen == (["low"] if equal else [slower])


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_corners_a_little_apart_either_way_run_both(order):
    # finding T3: corners 0.18 ps apart in opposite senses, a slew 1.6% apart between them
    first, second = order
    arc = base_store({(10.0, 1.0): ({"low": 50.0, "high": 50.0}, {first: 20.18, second: 20.0}),
                      (20.0, 1.0): ({"low": 50.0, "high": 50.0}, {first: 20.0, second: 20.18})})
    assert characterise.rule_starts(arc, 0, (15.0, 1.0), "first", ["low", "high"]) == ["low", "high"]


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_slower_start_that_changes_between_base_points_runs_both(order):
    first, second = order
    arc = base_store({(10.0, 1.0): ({first: 60.0, second: 50.0}, {"low": 20.0, "high": 20.0}),
                      (20.0, 1.0): ({first: 50.0, second: 60.0}, {"low": 20.0, "high": 20.0})})
    assert characterise.rule_starts(arc, 0, (15.0, 1.0), "first", ["low", "high"]) == ["low", "high"]
    # a point beside that interval reads 20 ps, which names the second, and 40 ps, which ties
    assert characterise.rule_starts(arc, 0, (30.0, 1.0), "first", ["low", "high"]) == [second]


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_delay_and_slew_naming_different_starts_run_both(order):
    first, second = order
    arc = base_store({(10.0, 1.0): ({first: 60.0, second: 50.0}, {first: 20.0, second: 25.0})})
    assert characterise.rule_starts(arc, 0, (10.0, 1.5), "first", ["low", "high"]) == ["low", "high"]


def test_centre_of_a_cell_reads_its_four_corners():
    # only the far corner names the high start; a centre reads all four, an edge midpoint two
    arc = base_store({(20.0, 2.0): ({"low": 50.0, "high": 55.0}, {"low": 20.0, "high": 20.0})})
    assert characterise.rule_starts(arc, 0, (15.0, 1.5), "first", ["low", "high"]) == ["high"]
    assert characterise.rule_starts(arc, 0, (15.0, 1.0), "first", ["low", "high"]) == ["low"]


def test_base_points_and_single_starts_run_what_they_have():
    arc = base_store({})
    assert characterise.rule_starts(arc, 0, (20.0, 2.0), "first", ["low", "high"]) == ["low", "high"]
    assert characterise.rule_starts(arc, 0, (15.0, 1.5), "first", ["held"]) == ["held"]


def test_corner_without_every_start_runs_both():
    arc = base_store({})
    del arc.simulated[0][(10.0, 1.0)]["slew_first_high"]
    assert characterise.rule_starts(arc, 0, (15.0, 1.5), "first", ["low", "high"]) == ["low", "high"]
    del arc.simulated[0][(20.0, 1.0)]
    assert characterise.rule_starts(arc, 0, (15.0, 1.0), "first", ["low", "high"]) == ["low", "high"]


def test_point_outside_the_base_grid_runs_both():
    arc = base_store({})
    assert characterise.rule_starts(arc, 0, (80.0, 1.5), "first", ["low", "high"]) == ["low", "high"]


# ---- folding and narrowing ---------------------------------------------------

def test_fold_keeps_every_start_and_leaves_out_an_edge_not_run():
    run = lambda delay, slew: characterise.engine.Point(True, {"delay": delay * PS, "slew": slew * PS,
                                                              "window": 1e-10})
    (point,) = characterise.fold_runs([[("second", "low"), ("second", "high")]], [run(30, 12), run(28, 15)])
    values = point.values
    assert "delay_first" not in values and values["starts_second"] == ["low", "high"]
    assert values["delay_second_high"] == pytest.approx(28 * PS) and values["slew_second_low"] == pytest.approx(12 * PS)
    assert values["runs"] == 2 and values["split"] == 1


@pytest.mark.parametrize("names, delay, slew", [(["low"], 30, 12), (["high"], 28, 15), (["low", "high"], 30, 15)])
def test_narrowed_takes_the_named_starts(names, delay, slew):
    values = characterise.totals(raw({"low": 30.0, "high": 28.0}, {"low": 12.0, "high": 15.0}) | {
        "delay_first": 30 * PS, "slew_first": 15 * PS, "start_delay_first": "low", "start_slew_first": "high",
        "split_first": 1, "spread_first": 0.2, "window_first": 1e-10})
    found = characterise.narrowed(values, "first", names)
    assert found["delay_first"] == pytest.approx(delay * PS) and found["slew_first"] == pytest.approx(slew * PS)
    assert found["split"] == int(len(names) == 2)
    assert startstudy.every_start(found, "delay_first") == pytest.approx(30 * PS)
    assert startstudy.every_start(found, "slew_first") == pytest.approx(15 * PS)


def test_every_start_needs_its_starts():
    with pytest.raises(KuvasError, match="no starts of its first edge"):
        startstudy.every_start({"delay_first": 1e-11}, "delay_first")


# ---- edges that the screen picks ----------------------------------------------

def counting_run(surface, seen):
    """fake_run that also keeps, per arc run, its slew, load and edge."""
    inner = fake_run(-1.0, surface)

    def run(deck, run_root):
        if deck.runs:
            seen.extend(deck.runs)
        return inner(deck, run_root)
    return run


def bent_first(x, y):
    """A plane whose rising-input delay bends at slew 35 ps."""
    values = plane(x, y)
    values["delay_first"] += max(0.0, x - 35.0)
    return values


def bent_build(tmp_path, monkeypatch, starts):
    """The inverter of settled_cell on the bent surface, characterised with the given starts;
    returns the cell and every arc run."""
    seen = []
    monkeypatch.setattr(characterise.engine, "_run", counting_run(bent_first, seen))
    cell = settled_cell(tmp_path)
    cell.facts["arcs"] = [{"pin": "Y", "related_pin": "A", "when": None, "sdf_cond": None,
                           "index_1": [10.0, 20.0, 30.0, 40.0, 50.0], "index_2": [1.0, 2.0, 4.0]}]
    characterise.characterise([cell], tmp_path / "cache", tmp_path / "run", [], starts=starts)
    return cell, seen


def test_candidates_run_only_the_edges_the_screen_picks(tmp_path, monkeypatch):
    # As test_screen_grows_the_grid_of_the_full_set: 15 grid points, 15 candidates, 10 new
    # grid points and 18 candidates. Only the rising edge bends, so the 33 candidates run it
    # alone; the 5 of them at 35 ps join the 6 x 5 grid, whose 30 points run both edges:
    # 60 + 28 = 88 runs, where both edges at every one of the 58 points are 116.
    cell, seen = bent_build(tmp_path, monkeypatch, "rule")
    assert cell.failures == []
    (arc,) = cell.arcs
    assert arc.index_1 == [10.0, 20.0, 30.0, 35.0, 40.0, 50.0]
    assert cell.points == 58 and cell.transients == 88 and len(seen) == 88
    grid = {(x, y) for x in arc.index_1 for y in arc.index_2}
    for (x, y), edge, _ in seen:
        assert edge == "first" or (x, y) in grid
    assert all(characterise.everywhere(arc, point) for point in grid)
    # 35 ps ran its rising edge as a candidate, then its falling edge once it joined the grid
    assert [edge for point, edge, _ in seen if point == (35.0, 2.0)] == ["first", "second"]




# ---- two starts through the flow ----------------------------------------------

def two_start_cell(tmp_path):
    """The inverter of settled_cell, its rising edge from two starts 100 mV apart."""
    cell = settled_cell(tmp_path)
    cell.ranges[(0,)] = {"held": {"pin_y": 0.7}, "low": {"pin_y": 0.6}, "high": {"pin_y": 0.7},
                         "floating": ["pin_y"]}
    return cell


def start_run(offsets, seen):
    """fake_run on a plane where a start adds offsets[start index](slew) ps to the rising edge."""
    def run(deck, run_root):
        cost = {"cpu_s": 0.01, "peak_kb": 1000, "points": deck.count}
        if not deck.runs:
            return fake_run(-1.0, plane)(deck, run_root)
        seen.extend(deck.runs)

        def column(name):
            return [float(word) for word in re.search(rf"compose {name} values (.*) 0\n", deck.text).group(1).split()]
        lines = []
        for k, (slew, load, rising, start) in enumerate(zip(column("slews"), column("loads"), column("rising"),
                                                            column("starts"))):
            edge = "first" if rising else "second"
            values = plane(slew / PS, load / 1e-15)
            delay = values[f"delay_{edge}"] + (offsets[int(start)](slew / PS) if rising else 0.0)
            lines += [f"kuvas begin {k}", f"kuvas point {k} pass 1 delay={delay * PS!r} "
                                          f"slew={values['slew_' + edge] * PS!r} window=1e-10"]
        return "\n".join(lines) + "\n", cost
    return run


@pytest.mark.parametrize("offsets, both", [
    # the high start 1 ps slower everywhere: off the base grid only the high start runs
    ((lambda slew: 0.0, lambda slew: 1.0), False),
    # the low start slower at 5 ps, the high start from 20 ps: both run between 5 and 20 ps
    ((lambda slew: 1.0 if slew < 10 else 0.0, lambda slew: 1.0 if slew >= 15 else 0.0), True),
])
def test_second_start_off_the_base_grid(tmp_path, monkeypatch, offsets, both):
    seen = []
    monkeypatch.setattr(characterise.engine, "_run", start_run(offsets, seen))
    cell = two_start_cell(tmp_path)
    cell.facts["arcs"] = [{"pin": "Y", "related_pin": "A", "when": None, "sdf_cond": None,
                           "index_1": [5.0, 20.0, 80.0], "index_2": [1.44, 2.88, 5.76]}]
    # the refinement alone, because a truth table of the fake runs would find no floating node
    cell.truth = {"Y": (1, 0)}
    characterise.plan_arcs(cell)
    cache = characterise.engine.Cache(tmp_path / "cache")
    characterise.drive(characterise.refinement(cell, cell.arcs, "all"), lambda pairs: characterise.engine.run_decks(
        [(cache, deck) for _, deck in pairs], tmp_path / "run"))
    assert cell.failures == [] and not cell.arcs[0].failed
    base = {(x, y) for x in (5.0, 20.0, 80.0) for y in (1.44, 2.88, 5.76)}
    starts = {}
    for point, edge, name in seen:
        if edge == "first":
            starts.setdefault(point, []).append(name)
    assert all(starts[point] == ["low", "high"] for point in base)
    off = {point: names for point, names in starts.items() if point not in base}

    def expected(slew):
        if not both or slew >= 20.0:
            return ["high"]
        return ["low"] if slew == 5.0 else ["low", "high"]
    assert off and all(names == expected(point[0]) for point, names in off.items())
    assert all("second" in [edge for point, edge, _ in seen if point == where] for where in base)


# ---- study -------------------------------------------------------------------

def study_cell(order):
    """A cell whose one grid point off the base grid took the high start under the rule, where
    every start gives the low start's 31 ps."""
    cell = synthetic_cell()
    arc = synthetic_arc([10.0, 15.0, 20.0], [1.0, 2.0], [({}, False)])
    names = list(order)
    every = raw({"low": 31.0, "high": 30.0}, {"low": 12.0, "high": 12.0}) | raw(
        {"low": 20.0, "high": 20.0}, {"low": 9.0, "high": 9.0}, "second")
    values = {}
    for point in [(x, y) for x in arc.index_1 for y in arc.index_2]:
        values[point] = dict(every)
        for edge in ("first", "second"):
            values[point] = characterise.narrowed(values[point] | {f"split_{edge}": 0, f"spread_{edge}": 0.0},
                                                  edge, names if point == (15.0, 1.0) else ["low", "high"])
    arc.simulated[0] = values
    cell.arcs = [arc]
    cell.transients, cell.study = 30, {"transients": 20, "wanted": set()}
    return cell


@pytest.mark.parametrize("order", [("high",), ("low", "high")])
def test_study_lists_the_entries_the_rule_changes(order):
    record = startstudy.changes(study_cell(order))
    assert record["transients_all"] == 30 and record["transients_rule"] == 20
    if order == ("high",):
        (change,) = record["changed"]
        assert change["table"] == "cell_fall" and (change["slew"], change["load"]) == (15.0, 1.0)
        assert change["all_ps"] == pytest.approx(31.0) and change["change_ps"] == pytest.approx(-1.0)
        assert startstudy.past_noise(change)
    else:
        assert record["changed"] == []


@pytest.mark.parametrize("change_ps, past", [(-0.51, True), (-0.49, False), (0.51, True)])
def test_past_noise_of_a_change(change_ps, past):
    assert startstudy.past_noise({"all_ps": 100.0, "change_ps": change_ps}) is past


def write_study(folder, corner="tt", mode="study", record=None):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "costs.json").write_text(json.dumps({"starts": mode}))
    record = record or {"cell": "INVx1_ASAP7_75t_R", "corner": corner, "ok": True,
                        "midpoints": {"tables": 2, "unread": 0, "closest": None},
                        "start_study": {"transients_all": 10, "transients_rule": 8, "entries": 4, "changed": [],
                                        "lost": []}}
    (folder / corner / "INVx1_ASAP7_75t_R.status.json").write_text(json.dumps(record))


def test_study_report_reads_its_build(tmp_path):
    write_study(tmp_path)
    text = startstudy.report(startstudy.read_study(tmp_path), "Q")
    assert ["INVx1", "R", "tt", "4", "2.50", "2.00", "0", "0", "-", "0"] in [line.split() for line in text.splitlines()]


@pytest.mark.parametrize("mode, record, message", [
    ("rule", None, "not 'study'"),
    ("study", {"cell": "X", "corner": "tt", "ok": True, "midpoints": {"tables": 0, "unread": 0}},
     "holds no start study"),
    ("study", {"cell": "X", "corner": "tt", "ok": False, "failures": ["a"]}, "failed"),
])
def test_study_refuses_a_build_it_can_not_read(tmp_path, mode, record, message):
    write_study(tmp_path, mode=mode, record=record)
    with pytest.raises(KuvasError, match=message):
        startstudy.read_study(tmp_path)


def test_study_needs_a_build(tmp_path):
    with pytest.raises(KuvasError, match="not built"):
        startstudy.read_study(tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "costs.json").write_text("{garbled")
    with pytest.raises(KuvasError, match="can't be read"):
        startstudy.read_study(tmp_path)


def test_two_starts_from_a_range(tmp_path):
    assert [name for name, _ in levels.starts(two_start_cell(tmp_path).ranges[(0,)])] == ["low", "high"]


def test_study_counts_the_runs_of_the_rule(tmp_path, monkeypatch):
    # the same cell and surface as test_candidates_run_only_the_edges_the_screen_picks: the
    # study runs both edges everywhere (116 runs) and counts the 88 that the rule makes,
    # among them the falling edges of the 5 candidates that joined the grid
    cell, _ = bent_build(tmp_path, monkeypatch, "study")
    assert cell.failures == [] and cell.arcs[0].index_1 == [10.0, 20.0, 30.0, 35.0, 40.0, 50.0]
    assert cell.transients == 116 and cell.study["transients"] == 88
