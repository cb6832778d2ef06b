# ------------------------------------------------------------------------------
# test_sigma_levers.py    The tie rule and the screen of the sigma decks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kuvas import KuvasError, defects, sigma

PS = 1e-12

# A made-up rule: nodes 0, 1, 2, 4 and 6 around a mean of 3, weights summing to 1.
NODES   = np.array([0.0, 1.0, 2.0, 4.0, 6.0])
WEIGHTS = np.array([0.1, 0.2, 0.4, 0.2, 0.1])
MEAN    = 3.0
RULE    = (NODES, WEIGHTS)


# ---- tie rule ----------------------------------------------------------------

# Just inside and just past the step noise, each way: 0.15% of 400 ps is 0.6 ps; 0.02 ps below
# 13.33 ps, where 0.15% is smaller.
@pytest.mark.parametrize("first, second, tied", [
    (400.0, 400.59, True), (400.59, 400.0, True), (400.0, 400.61, False), (400.61, 400.0, False),
    (10.0, 10.019, True), (10.019, 10.0, True), (10.0, 10.021, False), (10.021, 10.0, False)])
def test_tie_just_inside_and_past_the_noise(first, second, tied):
    assert sigma.tie(first * PS, second * PS) is tied


def nominal_table(delay_start, slew_start, edge="first"):
    return {f"start_delay_{edge}": delay_start, f"start_slew_{edge}": slew_start}


# nominal runs (ps) of the starts low and high at one point and edge
@pytest.mark.parametrize("runs, taken", [
    # the slews tie: the slew takes the delay's start, in both orders of the values
    ({"low": (30.0, 50.0), "high": (31.0, 50.05)}, {"delay": "high", "slew": "high"}),
    ({"low": (30.0, 50.05), "high": (31.0, 50.0)}, {"delay": "high", "slew": "high"}),
    # the slews differ, the delays tie: the delay takes the slew's start
    ({"low": (30.02, 52.0), "high": (30.0, 50.0)}, {"delay": "low", "slew": "low"}),
    ({"low": (30.0, 52.0), "high": (30.02, 50.0)}, {"delay": "low", "slew": "low"}),
    # neither ties: each keeps its own start
    ({"low": (30.0, 52.0), "high": (31.0, 50.0)}, {"delay": "high", "slew": "low"})])
def test_tie_rule_takes_one_start(runs, taken):
    nominal = {name: {"delay": delay * PS, "slew": slew * PS} for name, (delay, slew) in runs.items()}
    assert sigma.taken_starts(nominal_table("high", "low"), "first", nominal) == taken


def test_tie_rule_keeps_one_start_where_the_tables_agree():
    nominal = {"low": {"delay": 30.0 * PS, "slew": 50.0 * PS}}
    assert sigma.taken_starts(nominal_table("low", "low", "second"), "second", nominal) == \
        {"delay": "low", "slew": "low"}


def test_tie_rule_needs_both_starts_runs():
    with pytest.raises(KeyError):
        sigma.taken_starts(nominal_table("high", "low"), "first", {"high": {"delay": PS, "slew": PS}})


# ---- band and estimate by hand -------------------------------------------------

def test_band_by_hand():
    # g(0) = -3, g(3) = 0, g(6) = 6: at node 1 the chord gives -2 and the right chord
    # extended -4, clipped to -3; at node 2 -1 and -2; at node 4 the left chord extended
    # gives 1 and the right chord 2.
    least, greatest = sigma.band(NODES, MEAN, -3.0, 6.0)
    assert least == pytest.approx([-3.0, -2.0, 1.0]) and greatest == pytest.approx([-2.0, -1.0, 2.0])


def test_band_of_a_straight_response_is_a_line():
    least, greatest = sigma.band(NODES, MEAN, -1.5, 1.5)
    assert least == pytest.approx(greatest) and least == pytest.approx([-1.0, -0.5, 0.5])


@pytest.mark.parametrize("mean", [0.0, 6.0, -1.0, 7.0])
def test_band_of_a_mean_outside_the_outer_nodes_fails(mean):
    with pytest.raises(KuvasError, match="outside the rule's outer nodes"):
        sigma.band(NODES, mean, -1.0, 1.0)


def test_estimate_and_its_bounds_by_hand():
    values, bounds = sigma.estimate(RULE, MEAN, 10.0, (7.0, 16.0))
    assert values == pytest.approx([7.0, 7.5, 8.5, 11.5, 16.0]) and bounds == pytest.approx([0, 0.5, 0.5, 0.5, 0])
    # mean 9.5; deviations 2.5, 2, 1, 2, 6.5; each deviation within 0.4 or 0.9 of the true one
    assert sigma.estimate_bounds(values, bounds, WEIGHTS) == pytest.approx((0.4, 3.56, 15.164))


def test_estimate_beside_a_reference_by_hand():
    # The reference ran every node; the device's outer runs sit 1 and 2 above it, so the
    # difference g has g(0) = 1, g(3) = 0 and g(6) = 2: its band is 0 to 2/3 at node 1,
    # 0 to 1/3 at node 2 and 0 to 2/3 at node 4.
    reference = [5.0, 6.0, 7.0, 9.0, 12.0]
    values, bounds = sigma.estimate(RULE, MEAN, 8.0, (6.0, 14.0), reference)
    assert values == pytest.approx([6.0, 6.0 + 1 / 3, 7.0 + 1 / 6, 9.0 + 1 / 3, 14.0])
    assert bounds == pytest.approx([0.0, 1 / 3, 1 / 6, 1 / 3, 0.0])


# ---- the proof, on responses that keep and break its condition ------------------

def contribution_errors(function, nominal_shift=MEAN):
    exact = function(NODES)
    values, bounds = sigma.estimate(RULE, nominal_shift, function(np.array([nominal_shift]))[0],
                                    (exact[0], exact[-1]))
    true, found = defects.contribution(exact, WEIGHTS), defects.contribution(values, WEIGHTS)
    return [abs(a - b) for a, b in zip(true, found)], sigma.estimate_bounds(values, bounds, WEIGHTS)


MONOTONE = [lambda x: np.exp(0.6 * x), lambda x: -np.exp(0.4 * x), lambda x: 1 / (8.0 - x), lambda x: np.log1p(x),
            lambda x: 2.0 * x + 0.05 * x ** 2, lambda x: -np.sqrt(1 + x), lambda x: 3.0 * x]


@pytest.mark.parametrize("function", MONOTONE)
def test_estimate_errors_within_their_bounds(function):
    errors, bounds = contribution_errors(function)
    assert all(error <= bound * (1 + 1e-9) + 1e-12 for error, bound in zip(errors, bounds)), (errors, bounds)


def test_straight_response_is_exact():
    errors, bounds = contribution_errors(lambda x: 4.0 - 0.5 * x)
    assert max(errors) < 1e-12 and max(bounds) < 1e-12


# A response with an inflection between the outer nodes breaks the condition of the proof:
# its mean misses the estimate by more than the bound. Listed as a known limit of the screen.
@pytest.mark.xfail(reason="the bound holds only for a response without an inflection; a step at the mean "
                          "breaks it (doc/sigma.rst section 1.2)", strict=True)
def test_estimate_of_a_step_response_within_its_bounds():
    errors, bounds = contribution_errors(lambda x: np.tanh(4 * (x - 2.5)))
    assert all(error <= bound for error, bound in zip(errors, bounds))


# ---- the budget of an entry's estimates, each way -------------------------------

def budget(error, third=0.0, shift=1.0, share=1.0):
    """within() for a run device (mean shift `shift` ps, variance 4 ps^2, third moment `third`
    ps^3) and an estimated device with no contribution and the error bounds `error` (ps)."""
    run = ((100.0 + shift) * PS, 4.0 * PS ** 2, third * PS ** 3)
    scaled = (error[0] * PS, error[1] * PS ** 2, error[2] * PS ** 3)
    return sigma.within(100.0 * PS, [(run, None), ((100.0 * PS, 0.0, 0.0), scaled)], [scaled], share)


# The mean shift is 1 ps, so 0.5% of it is below the floor of 0.01 ps; with 4 ps of mean shift
# 0.5% is 0.02 ps. The variance error may be 0.5% of twice the least variance, 4 ps^2: 0.04.
# The third moment error may be 0.004 of 4^1.5, 0.032, or with a skewness of 0.5 (third 4),
# 1.5% of it, 0.06. DECIDE_SHARE halves each.
@pytest.mark.parametrize("error, third, shift, share, fits", [
    ((0.0099, 0, 0), 0.0, 1.0, 1.0, True), ((0.0101, 0, 0), 0.0, 1.0, 1.0, False),
    ((0.0199, 0, 0), 0.0, 4.0, 1.0, True), ((0.0201, 0, 0), 0.0, 4.0, 1.0, False),
    ((0, 0.0399, 0), 0.0, 1.0, 1.0, True), ((0, 0.0401, 0), 0.0, 1.0, 1.0, False),
    ((0, 0, 0.0319), 0.0, 1.0, 1.0, True), ((0, 0, 0.0321), 0.0, 1.0, 1.0, False),
    ((0, 0, 0.0599), 4.0, 1.0, 1.0, True), ((0, 0, 0.0601), 4.0, 1.0, 1.0, False),
    ((0, 0, 0.0599), -4.0, 1.0, 1.0, True), ((0, 0, 0.0601), -4.0, 1.0, 1.0, False),
    ((0.0049, 0, 0), 0.0, 1.0, 0.5, True), ((0.0051, 0, 0), 0.0, 1.0, 0.5, False)])
def test_budget_each_way(error, third, shift, share, fits):
    assert budget(error, third, shift, share) is fits


def test_budget_takes_the_least_variance_the_bounds_leave():
    # an estimated device of variance 4 ps^2 with an error bound of 4 leaves 4 ps^2 in all
    run, estimated = (100.0 * PS, 4.0 * PS ** 2, 0.0), (100.0 * PS, 4.0 * PS ** 2, 0.0)
    error = (0.0, 0.0399 * PS ** 2, 0.0)
    assert sigma.within(100.0 * PS, [(run, None), (estimated, error)], [error], 1.0)
    wide = (0.0, 4.0 * PS ** 2, 0.0)
    assert not sigma.within(100.0 * PS, [(run, None), (estimated, wide)], [wide], 1.0)


# ---- the screen and the alike rule, just past and below their bounds -------------

CONVEX = lambda x: 100.0 + 0.5 * (x - 1.0) ** 2      # noqa: E731  the pulling device: its band is wide


def outer_of(function):
    return (function(NODES[0]) * PS, function(NODES[-1]) * PS)


def decide(small, classes=("n", "p"), kink=None):
    """choose() of an entry of a convex device and a second device of response `small` (ps)."""
    nominal = CONVEX(MEAN) * PS
    second = (small(NODES[0]) * PS, small(NODES[-1]) * PS)
    outer = {measure: [outer_of(CONVEX), second] for measure in sigma.MEASURES}
    return sigma.choose([RULE, RULE], [MEAN, MEAN], list(classes), {measure: nominal for measure in sigma.MEASURES},
                        outer)


def kinked(scale):
    """A response that moves by `scale` ps over the rule with a bend at the mean."""
    return lambda x: CONVEX(MEAN) + scale * (0.2 * (x - MEAN) if x <= MEAN else (x - MEAN))


def threshold(fits_at):
    low, high = 1e-6, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if fits_at(middle) else (low, middle)
    return low


def test_screen_runs_the_inner_nodes_just_past_its_bound():
    found = threshold(lambda scale: 1 in decide(kinked(scale)))
    assert decide(kinked(found * 0.999)) == {1: None}
    assert decide(kinked(found * 1.001)) == {}
    # the pulling device always runs
    assert 0 not in decide(kinked(found * 0.5))


def test_screen_skips_a_straight_response_of_any_size():
    straight = lambda x: CONVEX(MEAN) + 40.0 * (x - MEAN)      # noqa: E731
    assert decide(straight) == {1: None}


def test_alike_devices_share_inner_nodes_just_inside_their_bound():
    # the second device follows the first with its outer runs moved apart by `gap` ps
    def alike(gap):
        return lambda x: CONVEX(x) + (gap if x > MEAN else -0.3 * gap)
    found = threshold(lambda gap: decide(alike(gap), ("n", "n")).get(1, "run") == 0)
    assert decide(alike(found * 0.999), ("n", "n")) == {1: 0}
    assert decide(alike(found * 1.001), ("n", "n")) == {}
    # devices of two classes never share, however close
    assert decide(alike(found * 0.5), ("n", "p")) == {}


# ---- the flow's passes on the aged NAND2, with made-up runs ----------------------

NAND2 = "NAND2xp33_ASAP7_75t_R"
BASE  = ([10.0, 40.0], [1.44, 5.76])


@pytest.fixture(scope="module")
def aged_nand(tmp_path_factory):
    """The aged NAND2xp33 R with its operating points, from real truth-table decks."""
    from kuvas import characterise, kit, netlist
    from kuvas.library import read_library
    from test_sigma import LIBRARY, eol_profile
    from test_characterise import with_operating_points
    folder = tmp_path_factory.mktemp("aged_nand")
    (folder / "netlist" / "tt_aged").mkdir(parents=True)
    text = netlist.cell_netlist(netlist.read_kit("R"), NAND2, "tt_aged", eol_profile())
    (folder / "netlist" / "tt_aged" / f"{NAND2}.sp").write_text(text)
    corner = read_library(LIBRARY)["corner"]["tt_aged"]
    facts = kit.build_facts(LIBRARY, [NAND2])
    return folder, corner, facts


def fresh_nand(aged_nand):
    """A new cell object each time, since a flow writes into it."""
    from kuvas import characterise
    from test_characterise import with_operating_points
    folder, corner, facts = aged_nand
    return with_operating_points(characterise.prepare(NAND2, "tt_aged", corner, facts, folder / "netlist"), folder)


def read_deck(text):
    """[(entry, rising, [source value of each device])] in the order the deck runs them, read
    from its compose lines the way its control loop walks them: group by group, member by
    member, set by set."""
    import re
    lists = {name: [float(word.strip("()")) for word in words.split()][:-1]
             for name, words in re.findall(r"(?m)^compose (\w+) values (.*)$", text)}
    runs, group = [], 0
    while f"members_{group}" in lists:
        shifts = sorted((int(name.split("_")[2]), values) for name, values in lists.items()
                        if name.startswith(f"shift_{group}_"))
        for member in lists[f"members_{group}"]:
            for variant in range(len(shifts[0][1])):
                runs.append((int(member), bool(lists["rising"][int(member)]), [values[variant] for _, values in shifts]))
        group += 1
    return runs, lists


def fake_runner(responses, base):
    """run() for a flow: each run's delay and slew from base(entry, rising) plus each device's
    response to its shift from the mean, responses[k](dx) in ps."""
    from kuvas import engine
    calls = []

    def run(pairs):
        found = {}
        for cell, deck in pairs:
            runs, lists = read_deck(deck.text)
            assert len(runs) == deck.count
            calls.append(deck.name)
            devices = sigma.gate_devices(cell.netlist.read_text(), cell.name)
            points = []
            for member, rising, sources in runs:
                moved = sum(response(abs(source) - device[3]) for response, source, device in
                            zip(responses, sources, devices))
                delay, slew = base(lists, member)
                points.append(engine.Point(True, {"delay": (delay + moved) * PS, "slew": (slew + 2 * moved) * PS,
                                                  "window": 1e-9}))
            found[deck.key] = points
        return found
    return run, calls


def made_up_tables(cell, base, slew_start):
    """Nominal tables at the base points as the arc decks would leave them."""
    from kuvas import characterise
    for arc in cell.arcs:
        arc.base_1, arc.base_2 = list(BASE[0]), list(BASE[1])
        for number in range(len(arc.states)):
            _, named = characterise.state_starts(cell, arc, number)
            for point in [(x, y) for x in BASE[0] for y in BASE[1]]:
                values = {}
                for edge in ("first", "second"):
                    names = [name for name, _ in named[edge]]
                    delay, slew = base({"slews": [point[0] * PS], "loads": [point[1] * 1e-15],
                                        "rising": [edge == "first"]}, 0)
                    values.update({f"delay_{edge}": delay * PS, f"slew_{edge}": slew * PS,
                                   f"start_delay_{edge}": names[-1], f"start_slew_{edge}": slew_start(names)})
                arc.simulated[number][point] = values


def table_base(lists, member):
    """Delay and slew (ps) of an entry: a plane in slew and load, the edge apart."""
    slew, load, rising = lists["slews"][member] / PS, lists["loads"][member] / 1e-15, lists["rising"][member]
    return 20.0 + 0.3 * slew + 4.0 * load + 5.0 * rising, 15.0 + 0.5 * slew + 6.0 * load + 3.0 * rising


# devices of the aged NAND2 in netlist order: two n, two p
CURVED   = lambda dx: 400.0 * dx + 3000.0 * dx ** 2      # noqa: E731  pulls the output
STRAIGHT = lambda dx: 50.0 * dx                          # noqa: E731
NONE     = lambda dx: 0.0                                # noqa: E731


def run_flow(aged_nand, responses, slew_start=lambda names: names[0]):
    from kuvas import characterise
    from test_sigma import eol_profile
    cell = fresh_nand(aged_nand)
    made_up_tables(cell, table_base, slew_start)
    run, calls = fake_runner(responses, table_base)
    characterise.drive(sigma.flow(cell, eol_profile()), run)
    return cell, calls


def expected(cell, responses, figure, point, sweep):
    """The full rule's moments of one figure at one point, from every node of every device."""
    from test_sigma import eol_profile
    devices = sigma.gate_devices(cell.netlist.read_text(), cell.name)
    rules = [defects.quadrature(law, sigma.NODES) for law in sigma.distributions(devices, eol_profile())]
    lists = {"slews": [point[0] * PS], "loads": [point[1] * 1e-15], "rising": [figure.endswith("first")]}
    delay, slew = table_base(lists, 0)
    level, factor = (delay, 1.0) if figure.startswith("delay") else (slew, 2.0)
    values = [level * PS] + [(level + factor * responses[k](x - devices[k][3])) * PS
                             for k, (xs, _) in enumerate(rules) for x in xs]
    return sigma.moments(values, rules)


def test_flow_matches_the_full_rule_where_estimates_are_exact(aged_nand):
    responses = [CURVED, STRAIGHT, STRAIGHT, NONE]
    cell, calls = run_flow(aged_nand, responses)
    assert cell.failures == []
    for sweep, table in cell.moments.items():
        for point, figures in table.items():
            for figure, found in figures.items():
                # the decks give each shift to 7 digits, so the runs' shifts differ from the rule's by 1e-7
                assert found == pytest.approx(expected(cell, responses, figure, point, sweep), rel=1e-4, abs=1e-18)
    # the straight and idle devices never run their inner nodes, the curved one always
    assert cell.sigma["again"] == 0 and cell.sigma["estimated"] == 3 * cell.sigma["kept"]
    assert {name.split("/")[3] for name in calls} == {"nominal", "outer", "inner"}


def test_flow_ties_the_starts_of_the_first_edge(aged_nand):
    # the slew table takes the other start than the delay's; the made-up runs give both
    # starts the same values, so they tie and one start runs past the nominal pass
    cell, _ = run_flow(aged_nand, [CURVED, STRAIGHT, STRAIGHT, NONE], slew_start=lambda names: names[0])
    apart = sum(1 for arc in cell.arcs for number in range(len(arc.states)) for values in arc.simulated[number].values()
                for edge in ("first", "second") if values[f"start_delay_{edge}"] != values[f"start_slew_{edge}"])
    assert apart > 0 and cell.sigma["entries"] - cell.sigma["kept"] == apart


def test_flow_runs_every_inner_node_where_the_estimates_miss_after_the_runs(aged_nand, monkeypatch):
    # With the choice made at a hundred times the screen's bounds, the curved devices are
    # estimated from their outer runs, and the bounds taken after the runs send their entries
    # back for every inner node; the moments are then the full rule's.
    monkeypatch.setattr(sigma, "DECIDE_SHARE", 100.0)
    responses = [CURVED, lambda dx: 0.02 * CURVED(dx), STRAIGHT, NONE]
    cell, calls = run_flow(aged_nand, responses)
    assert cell.failures == [] and cell.sigma["again"] > 0
    assert any("/sigma/again/" in name for name in calls)
    for sweep, table in cell.moments.items():
        for point, figures in table.items():
            for figure, found in figures.items():
                assert found == pytest.approx(expected(cell, responses, figure, point, sweep), rel=1e-4, abs=1e-18)


def test_flow_fails_the_cell_on_a_failed_run(aged_nand):
    from kuvas import characterise, engine
    from test_sigma import eol_profile
    cell = fresh_nand(aged_nand)
    made_up_tables(cell, table_base, lambda names: names[0])
    run, _ = fake_runner([CURVED, STRAIGHT, STRAIGHT, NONE], table_base)

    def failing(pairs):
        found = run(pairs)
        for key, points in found.items():
            if "/outer/" in [deck.name for _, deck in pairs if deck.key == key][0]:
                points[3] = engine.Point(False, {}, "timestep too small")
        return found
    characterise.drive(sigma.flow(cell, eol_profile()), failing)
    assert cell.failures and "timestep too small" in cell.failures[0] and not cell.moments.get("nothing")
    assert all(arc.moments is None or not arc.moments for arc in cell.arcs)


# ---- findings of the review of the levers ------------------------------------------

# A variance error moves the skewness by 1.5 skewness times its share: a run device of 3 ps^2
# and 6 ps^3 beside an estimated one of 1 ps^2 and 2 ps^3 (skewness 1.0, least variance
# 3.97 with a variance bound of 0.03) leaves 0.015 - 0.011335 for the third moment's share,
# 0.0036651 of 3.97^1.5 = 7.9102, so 0.0290 ps^3.
@pytest.mark.parametrize("third, fits", [(0.0285, True), (0.0295, False), (0.0, True)])
def test_budget_counts_the_skewness_a_variance_error_moves(third, fits):
    run, estimated = (100.0 * PS, 3.0 * PS ** 2, 6.0 * PS ** 3), (100.0 * PS, 1.0 * PS ** 2, 2.0 * PS ** 3)
    error = (0.0, 0.03 * PS ** 2, third * PS ** 3)
    assert sigma.within(100.0 * PS, [(run, None), (estimated, error)], [error], 1.0) is fits


@pytest.mark.parametrize("first, last, runs", [
    (2.0, 20.0, True), (20.0, 2.0, True), (-2.0, -20.0, True),     # both outer runs on one side: no monotone response
    (0.1, 0.12, False), (-0.12, -0.1, False),                      # within the step noise of 100 ps
    (-2.0, 2.0, False)])                                            # across the mean
def test_one_sided_outer_runs(first, last, runs):
    assert sigma.one_sided(102.0 * PS, first * PS, last * PS) is runs


def test_one_sided_outer_runs_run_the_inner_nodes():
    # a U-shaped response whose outer runs both lie above the nominal runs its inner nodes;
    # one whose three known points lie on a line across the mean is estimated, exactly where
    # the response has no inflection
    def shaped(first, last):
        return lambda x: CONVEX(MEAN) + (first if x < MEAN else last if x > MEAN else 0.0)
    assert decide(shaped(2.0, 20.0)) == {} and decide(shaped(-2.0, 2.0)) == {1: None}


def netlist_of(cell, flavour):
    from kuvas import netlist
    from test_sigma import eol_profile
    return netlist.cell_netlist(netlist.read_kit(flavour), cell, "tt_aged", eol_profile())


def test_alike_classes_of_the_inverter_fingers():
    text = netlist_of("INVx8_ASAP7_75t_SL", "SL")
    devices = sigma.gate_devices(text, "INVx8_ASAP7_75t_SL")
    classes = sigma.alike_classes(text, "INVx8_ASAP7_75t_SL", devices)
    assert len(classes) == 16 and len(set(classes)) == 2
    assert {own[3:] for own in classes} == {("A", ("VSS", "Y")), ("A", ("VDD", "Y"))}


def test_alike_classes_keep_the_series_devices_apart():
    # the two n devices of NAND2xp33 share polarity, fins and shift, not their nets
    text = netlist_of(NAND2, "R")
    classes = sigma.alike_classes(text, NAND2, sigma.gate_devices(text, NAND2))
    assert len(set(classes)) == 4
    assert classes[0][:3] == classes[1][:3] and classes[0] != classes[1]


def test_alike_classes_of_a_device_without_its_gate_source_fail():
    text = netlist_of("INVx8_ASAP7_75t_SL", "SL")
    devices = sigma.gate_devices(text, "INVx8_ASAP7_75t_SL")
    with pytest.raises(KuvasError, match="has no gate net"):
        sigma.alike_classes(text.replace("VAGE_N3 ", "VOLD_N3 ", 1), "INVx8_ASAP7_75t_SL", devices)
