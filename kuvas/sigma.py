# ------------------------------------------------------------------------------
# sigma.py    Moment tables of aged cells from per-device shifts
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import json
import math
import re
import textwrap
from pathlib import Path

import numpy as np

from kuvas import KuvasError, ageing, characterise, defects, engine, liberty, netlist, rst, startcheck
from kuvas.library import read_library
from kuvas.pending import present_keys

NODES      = 5          # quadrature nodes per device
FIGURES    = ("delay_first", "slew_first", "delay_second", "slew_second")
MOMENTS    = ("mean_shift", "std_dev", "skewness")
AGREES     = 1e-6       # relative; a netlist's gate source against the profile's shift
# The slew's mean shift is a fraction of a percent of the slew. The arc decks'
# largest step of 1/50 of the window moved it by up to 15% at large slews and
# loads, so sigma and Monte Carlo decks take 1/200.
DIVISIONS  = 200
SETTLE     = 10         # first window in time constants; the arc decks' 6 was not measured here
DRIFT_PCT  = 1.0        # sigma deck's nominal run against the nominal table
DRIFT_PS   = 0.5


# ---- devices -----------------------------------------------------------------

DEVICE = re.compile(r"^(N\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+((?:n|p)mos_\S+)\s(.*)$", re.I)
SOURCE = re.compile(r"^VAGE_(\S+)\s+\S+\s+\S+\s+DC\s+(\S+)\s*$", re.I)


def subckt_block(text, cell):
    """The text of a cell's .subckt block."""
    block = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not block:
        raise KuvasError(f"netlist holds no subcircuit {cell}")
    return block.group(0)


def gate_devices(text, cell):
    """[(gate source, polarity, fins, shift V)] of the aged devices of a cell's subcircuit, in
    netlist order."""
    block = subckt_block(text, cell)
    found, sources = [], {}
    for line in block.split("\n"):
        device, source = DEVICE.match(line), SOURCE.match(line)
        if device:
            fins = re.search(r"\bnfin=(\d+)\b", device.group(3), re.I)
            if not fins:
                raise KuvasError(f"{cell}: device {device.group(1)} gives no nfin")
            found.append((device.group(1), netlist.model_polarity("netlist", cell, device.group(2)), int(fins.group(1))))
        elif source:
            sources[source.group(1).upper()] = float(source.group(2))
    if not found:
        raise KuvasError(f"{cell}: the subcircuit holds no device")
    devices = []
    for name, polarity, fins in found:
        value = sources.get(name.upper())
        if value is None:
            raise KuvasError(f"{cell}: device {name} has no gate source VAGE_{name}, so the netlist is not aged")
        if (value < 0) != (polarity == "p") or value == 0:
            raise KuvasError(f"{cell}: gate source VAGE_{name} of {value:g} V does not weaken a {polarity} device")
        devices.append((f"VAGE_{name}", polarity, fins, abs(value)))
    return devices


def distributions(devices, profile):
    """The shift distribution of every device; each netlist shift must be the profile's."""
    found = []
    for source, polarity, fins, mean in devices:
        stated = ageing.shift(profile, polarity)
        if abs(mean - stated) > AGREES * stated:
            raise KuvasError(f"{source} carries {mean:.9g} V, but profile {profile.name} gives "
                             f"dVth_{polarity} {stated:.9g} V")
        found.append(defects.device_distribution(profile, polarity, mean, fins))
    return found


PARASITIC = re.compile(r"^x\S*\s+(.*?)\s+PM_(\S+)%(\S+)\s*$", re.I)


def alike_classes(text, cell, devices):
    """A class of every device: its polarity, fins and mean shift, and the nets of its gate,
    drain and source with the taps of each extracted net taken as the net (the ports of
    the net's PM_ subcircuit). Devices of one class differ only in their parasitic taps."""
    block = subckt_block(text, cell)
    lines, sources, terminals = [], {}, {}
    # the cell's own ports are nets of their own, though every PM_ subcircuit lists the
    # ground its capacitances return to
    net_of = {port.upper(): port.upper() for port in block.split("\n")[0].split()[2:]}
    for line in block.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        parasitic = PARASITIC.match(line)
        if parasitic:
            for node in parasitic.group(1).split():
                net_of.setdefault(node.upper(), parasitic.group(3).upper())
            continue
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("VAGE_"):
            sources[words[0].upper()] = words[1].upper()
        elif DEVICE.match(line):
            terminals[f"VAGE_{words[0]}".upper()] = (words[1].upper(), words[3].upper())
    found = []
    for source, polarity, fins, mean in devices:
        if source.upper() not in sources or source.upper() not in terminals:
            raise KuvasError(f"{cell}: device of {source} has no gate net or no terminals")
        drain, own = terminals[source.upper()]
        nets = [net_of.get(node, node) for node in (sources[source.upper()], drain, own)]
        found.append((polarity, fins, mean, nets[0], tuple(sorted(nets[1:]))))
    return found


def source_value(polarity, shift):
    """The gate source that shifts a device by `shift`: the n gate sits below its net, the p above."""
    return shift if polarity == "n" else -shift


# ---- levers ------------------------------------------------------------------

# Starts whose nominal runs at the sigma decks' step agree within that step's noise take one
# start (finding M2): the largest spread of a nominal run over the sigma sample, when the
# largest step moved from 1/200 to 1/199 and 1/201 of the window, was 0.14% (doc/sigma.rst).
TIE_PCT         = 0.15
TIE_PS          = 0.02
# A device's inner nodes may be estimated from its own outer nodes and the nominal run, alone
# or beside a device of the same distribution whose inner nodes ran. Where the figure is
# monotone in the device's shift and has no inflection between the outer nodes, each estimate
# has a proven bound; the bounds of an entry's estimates together must stay within these
# shares of the check's bounds, a twentieth of each.
SCREEN_MEAN_PCT = 0.5       # of the mean shift
SCREEN_MEAN_PS  = 0.01
SCREEN_STD_PCT  = 0.5       # of the standard deviation
SCREEN_SKEW_PCT = 1.5       # of the skewness
SCREEN_SKEW     = 0.004     # skewness, where the skewness lies near 0 (finding P3)
DECIDE_SHARE    = 0.5       # of those bounds, where the choice is made from the outer runs alone
MEASURES        = ("delay", "slew")


def tie(first, second):
    """True where two starts' nominal values (s) agree within the sigma decks' step noise."""
    return abs(first - second) <= max(TIE_PCT / 100 * max(abs(first), abs(second)), TIE_PS * 1e-12)


def taken_starts(values, edge, nominal):
    """{"delay"|"slew": start} at one point and edge: the start whose value each table holds
    (values: the nominal table's entry at the point), except where the delay and the slew hold
    different starts and one measure's two starts tie in the sigma decks' nominal runs
    ({start: {measure: s}}); that measure then takes the other's start, the slew first."""
    taken = {measure: values[f"start_{measure}_{edge}"] for measure in MEASURES}
    if taken["delay"] == taken["slew"]:
        return taken
    for measure, other in (("slew", "delay"), ("delay", "slew")):
        if tie(nominal[taken[measure]][measure], nominal[taken[other]][measure]):
            return {measure: taken[other], other: taken[other]}
    return taken


def band(nodes, mean, first, last):
    """(least, greatest) arrays at the inner nodes of a response g of one device's shift with
    g(mean) = 0, g(nodes[0]) = first and g(nodes[-1]) = last, where g is monotone between the
    outer nodes and has no inflection there. Such a g lies between its chord through the two
    known points around a node and that chord's neighbour extended, and within the range of
    those two points."""
    if not nodes[0] < mean < nodes[-1]:
        raise KuvasError(f"the mean {mean:.6g} lies outside the rule's outer nodes {nodes[0]:.6g} and {nodes[-1]:.6g}")
    least, greatest = [], []
    for node in nodes[1:-1]:
        left = first + (0.0 - first) * (node - nodes[0]) / (mean - nodes[0])
        right = (last - 0.0) * (node - mean) / (nodes[-1] - mean)
        low, high = (min(first, 0.0), max(first, 0.0)) if node <= mean else (min(0.0, last), max(0.0, last))
        least.append(max(min(left, right), low))
        greatest.append(min(max(left, right), high))
    return np.array(least), np.array(greatest)


def one_sided(nominal, first, last):
    """True where both outer runs of a response lie on one side of its value at the mean by
    more than the step noise, which no monotone response gives."""
    return first * last > 0 and not tie(nominal + first, nominal) and not tie(nominal + last, nominal)


def estimate(rule, mean, nominal, outer, reference=None):
    """(values, bounds) at every node of a device's rule from its runs at the outer nodes:
    the outer values themselves, and at each inner node the reference's value (the nominal
    run, or a device of the same rule whose every node ran) plus the middle of the band of
    the difference, with half its width as the bound."""
    nodes, _ = rule
    base = np.full(len(nodes), float(nominal)) if reference is None else np.asarray(reference, dtype=float)
    middle, bounds = band_middle(nodes, mean, outer[0] - base[0], outer[1] - base[-1])
    return np.concatenate([[outer[0]], base[1:-1] + middle[1:-1], [outer[1]]]), bounds


def band_middle(nodes, mean, first, last):
    """(middle, half width) of band() at every node of the rule, 0 at the outer nodes."""
    least, greatest = band(nodes, mean, first, last)
    return (np.concatenate([[0.0], (least + greatest) / 2, [0.0]]),
            np.concatenate([[0.0], (greatest - least) / 2, [0.0]]))


def estimate_bounds(values, bounds, weights):
    """Bounds on the errors of the mean, variance and third central moment of one device's
    contribution, where each value lies within its bound of the true one."""
    weights = np.asarray(weights)
    mean = float(np.dot(weights, values))
    deviation = np.abs(values - mean)
    shift = bounds + float(np.dot(weights, bounds))        # bound on each deviation's error
    return (float(np.dot(weights, bounds)), float(np.dot(weights, 2 * deviation * shift + shift ** 2)),
            float(np.dot(weights, 3 * deviation ** 2 * shift + 3 * deviation * shift ** 2 + shift ** 3)))


def within(nominal, contributions, errors, share):
    """True where the error bounds [(mean, variance, third)] of an entry's estimated devices
    together stay within `share` of the screen's bounds, against the least variance that the
    contributions [(mean, variance, third)] and those bounds leave."""
    found = defects.combine(nominal, [item for item, _ in contributions])
    least = math.fsum(max(item[1] - error[1], 0.0) if error else item[1] for item, error in contributions)
    mean, variance, third = (math.fsum(error[place] for error in errors) for place in range(3))
    if least <= 0:
        return not errors
    # a variance error moves the skewness too, by 1.5 skewness times its share
    skewness = third / least ** 1.5 + 1.5 * abs(found["skewness"]) * variance / least
    return (mean <= share * max(SCREEN_MEAN_PCT / 100 * abs(found["mean_shift"]), SCREEN_MEAN_PS * 1e-12)
            and variance / (2 * least) <= share * SCREEN_STD_PCT / 100
            and skewness <= share * max(SCREEN_SKEW_PCT / 100 * abs(found["skewness"]), SCREEN_SKEW))


def device_values(rules, means, nominal, runs, chosen):
    """[(values at the five nodes, bounds or None)] of every device of one figure: its own runs
    where its inner nodes ran, else its estimate (chosen[k]: None alone, or a reference)."""
    found = []
    for k, rule in enumerate(rules):
        if k not in chosen:
            found.append((np.asarray(runs[k], dtype=float), None))
            continue
        reference = None if chosen[k] is None else runs[chosen[k]]
        found.append(estimate(rule, means[k], nominal, (runs[k][0], runs[k][-1]), reference))
    return found


def entry_moments(rules, means, nominal, runs, chosen, share=1.0):
    """The moments of one figure from its devices' runs and estimates, and whether the
    estimates' bounds stay within `share` of the screen's bounds."""
    contributions, errors = [], []
    for (values, bounds), rule in zip(device_values(rules, means, nominal, runs, chosen), rules):
        item = defects.contribution(values, rule[1])
        error = estimate_bounds(values, bounds, rule[1]) if bounds is not None else None
        contributions.append((item, error))
        if error:
            errors.append(error)
    return (defects.combine(nominal, [item for item, _ in contributions]),
            within(nominal, contributions, errors, share))


def choose(rules, means, classes, nominal, outer):
    """{device: None or a reference device} of one entry's devices whose inner nodes need not
    run, from the outer runs alone (outer[measure][k] = (first, last) values, nominal[measure],
    for each measure that takes the entry's start). Devices go in netlist order; each is
    estimated, alone or beside an earlier device of its class whose inner nodes run, where its
    outer runs do not both lie on one side of the reference's and the bounds of every estimate
    so far stay within DECIDE_SHARE of the screen's bounds for those measures, every device
    counted at its estimate alone for the scale; else its inner nodes run."""
    measures = list(outer)
    alone = {measure: [estimate(rule, means[k], nominal[measure], outer[measure][k])
                       for k, rule in enumerate(rules)] for measure in measures}
    scale = {measure: [defects.contribution(values, rule[1]) for (values, _), rule in zip(alone[measure], rules)]
             for measure in measures}
    run, chosen, errors = [], {}, {measure: {} for measure in measures}
    for k, rule in enumerate(rules):
        best = None
        for reference in [None] + [other for other in run if classes[other] == classes[k]]:
            trial, fits = {}, True
            for measure in measures:
                values = alone[measure][k][0]
                base = (nominal[measure],) * 2 if reference is None else outer[measure][reference]
                first, last = outer[measure][k][0] - base[0], outer[measure][k][1] - base[1]
                if one_sided(nominal[measure], first, last):
                    fits = False
                    break
                trial[measure] = estimate_bounds(values, band_middle(rule[0], means[k], first, last)[1], rule[1])
                own = {**errors[measure], k: trial[measure]}
                contributions = [(item, own.get(j)) for j, item in enumerate(scale[measure])]
                fits &= within(nominal[measure], contributions, list(own.values()), DECIDE_SHARE)
            if fits and (best is None or sum(trial[m][1] for m in measures) < best[1]):
                best = (reference, sum(trial[m][1] for m in measures), trial)
        if best is None:
            run.append(k)
            continue
        chosen[k] = best[0]
        for measure in measures:
            errors[measure][k] = best[2][measure]
    return chosen


# ---- decks -------------------------------------------------------------------

def sweep_owners(cell):
    """{sweep: (arc, state number, base points)} of every state that a written arc holds."""
    owners = {}
    for arc in cell.arcs:
        base = [(x, y) for x in arc.base_1 for y in arc.base_2]
        for number, (side, _) in enumerate(arc.states):
            sweep = characterise.sweep_key(arc.related, arc.pin, side)
            if sweep not in owners:
                owners[sweep] = (arc, number, [])
            owners[sweep][2].extend(point for point in base if point not in owners[sweep][2])
    return owners


def entries(cell, arc, number, points):
    """Runs of a sigma deck: at each point and edge, the starts whose values the state's
    delay and slew hold."""
    _, named = characterise.state_starts(cell, arc, number)
    store = arc.simulated[number]
    found = []
    for point in points:
        if point not in store:
            raise KuvasError(f"{arc.label}: base point {point} was never simulated")
        values = store[point]
        for edge in ("first", "second"):
            starts = dict.fromkeys(values[f"start_{figure}_{edge}"] for figure in ("delay", "slew"))
            indices = dict(named[edge])
            for name in starts:
                found.append((point, edge, name, indices[name]))
    return found


def set_of(means, k=None, node=None):
    """One shift set: every device at its mean, device k at `node` where given."""
    return [node if j == k else mean for j, mean in enumerate(means)]


def layout(groups):
    """[(member, tag)] of a deck's runs, in the order the deck runs them, from groups
    [(members, [(tag, set)])]."""
    return [(member, tag) for members, sets in groups for member in members for tag, _ in sets]


def flow(cell, profile):
    """The moments of every state of an aged cell at its base points: a flow like
    characterise.capacitance(). Each pass runs one deck per state: the nominal runs of every
    start a table holds; the outer nodes of every device for the starts kept by the tie rule;
    the inner nodes of the devices that the screen runs; and the inner nodes of every device
    of an entry whose estimates then miss the screen's bounds."""
    try:
        devices = gate_devices(cell.netlist.read_text(), cell.name)
        rules = [defects.quadrature(distribution, NODES) for distribution in distributions(devices, profile)]
    except (OSError, KuvasError) as error:
        cell.failures.append(f"sigma: {error}")
        return
    names = [device[0] for device in devices]
    means = [device[3] for device in devices]
    try:
        classes = alike_classes(cell.netlist.read_text(), cell.name, devices)
    except (OSError, KuvasError) as error:
        cell.failures.append(f"sigma: {error}")
        return
    plans = {}
    for sweep, (arc, number, points) in sweep_owners(cell).items():
        try:
            plans[sweep] = (arc, number, points, entries(cell, arc, number, points))
        except KuvasError as error:
            cell.failures.append(f"sigma: {error}")
            return
    values = {sweep: {} for sweep in plans}          # sweep -> {(entry, tag): Point}
    tally = {"decks": 0, "runs": 0}

    def decks(kind, groups_of):
        found = {}
        for sweep, (arc, number, _, found_entries) in plans.items():
            groups = [(members, sets) for members, sets in groups_of(sweep) if members]
            if not groups:
                continue
            runs = [(point[0], point[1], edge, index) for point, edge, _, index in found_entries]
            own = [(members, [[source_value(device[1], shifts[j]) for _, shifts in sets]
                              for j, device in enumerate(devices)]) for members, sets in groups]
            found[sweep] = (groups, characterise.state_deck(
                cell, arc, number, runs, f"sigma/{kind}", devices=names, groups=own, divisions=DIVISIONS,
                settle=SETTLE, setting=cell.sweep_settings.get(sweep, "plain")))
        return found

    def read(found, results):
        for sweep, (groups, deck) in found.items():
            arc = plans[sweep][0]
            runs = results[deck.key]
            order = layout(groups)
            if len(runs) != len(order):
                raise KuvasError(f"sigma {arc.label}: {len(runs)} runs, {len(order)} expected")
            for (member, tag), run in zip(order, runs):
                if not run.ok:
                    point, edge, name, _ = plans[sweep][3][member]
                    raise KuvasError(f"sigma {arc.label} state {dict(sweep[2])} at slew {point[0]} load {point[1]}, "
                                     f"{edge} edge from the {name} start, shift set {tag}: {run.reason}")
                values[sweep][(member, tag)] = run.values
            tally["decks"] += 1
            tally["runs"] += len(runs)

    def passed(found):
        results = yield [(cell, deck) for _, deck in found.values()]
        try:
            read(found, results)
        except KuvasError as error:
            cell.failures.append(str(error))
            return False
        return True

    # nominal runs of every start that a table holds
    everything = {sweep: range(len(plan[3])) for sweep, plan in plans.items()}
    found = decks("nominal", lambda sweep: [(everything[sweep], [("mean", set_of(means))])])
    if not (yield from passed(found)):
        return
    # the tie rule: which start each measure takes at each point and edge
    taken, kept = {}, {}
    for sweep, (arc, number, points, found_entries) in plans.items():
        store = arc.simulated[number]
        place = {(point, edge, name): member for member, (point, edge, name, _) in enumerate(found_entries)}
        for point in points:
            for edge in ("first", "second"):
                starts = {name: values[sweep][(member, "mean")] for (own, side, name), member in place.items()
                          if own == point and side == edge}
                chosen = taken_starts(store[point], edge, starts)
                taken[(sweep, point, edge)] = chosen
                for name in dict.fromkeys(chosen.values()):
                    serves = [measure for measure in MEASURES if chosen[measure] == name]
                    kept.setdefault(sweep, []).append((place[(point, edge, name)], serves))
    # outer nodes of every device, for the kept starts
    outer_tags = [((k, 0), set_of(means, k, float(rule[0][0]))) for k, rule in enumerate(rules)] + \
                 [((k, len(rule[0]) - 1), set_of(means, k, float(rule[0][-1]))) for k, rule in enumerate(rules)]
    found = decks("outer", lambda sweep: [([member for member, _ in kept.get(sweep, [])], outer_tags)])
    if not (yield from passed(found)):
        return
    # the screen: which devices' inner nodes run, judged on the measures each start serves
    chosen, serving = {}, {}
    last = {k: len(rule[0]) - 1 for k, rule in enumerate(rules)}
    for sweep, members in kept.items():
        for member, serves in members:
            own = values[sweep]
            serving[(sweep, member)] = serves
            chosen[(sweep, member)] = choose(
                rules, means, classes, {measure: own[(member, "mean")][measure] for measure in serves},
                {measure: [(own[(member, (k, 0))][measure], own[(member, (k, last[k]))][measure])
                           for k in range(len(rules))] for measure in serves})

    def inner(members_of):
        return lambda sweep: [(members_of(sweep, k), [((k, node), set_of(means, k, float(x)))
                                                      for node, x in enumerate(rule[0][1:-1], start=1)])
                              for k, rule in enumerate(rules)]
    found = decks("inner", inner(lambda sweep, k: [member for member, _ in kept.get(sweep, [])
                                                   if k not in chosen[(sweep, member)]]))
    if found and not (yield from passed(found)):
        return

    def node_runs(sweep, member, measure):
        own = values[sweep]
        return [[own[(member, "mean")][measure] if (member, (k, node)) not in own else own[(member, (k, node))][measure]
                 for node in range(len(rule[0]))] for k, rule in enumerate(rules)]
    # entries whose estimates miss the screen's bounds run every inner node
    again = set()
    for (sweep, member), own in chosen.items():
        for measure in serving[(sweep, member)]:
            nominal = values[sweep][(member, "mean")][measure]
            if own and not entry_moments(rules, means, nominal, node_runs(sweep, member, measure), own)[1]:
                again.add((sweep, member))
    found = decks("again", inner(lambda sweep, k: [member for member, _ in kept.get(sweep, [])
                                                   if (sweep, member) in again and k in chosen[(sweep, member)]]))
    if found and not (yield from passed(found)):
        return
    for key in again:
        chosen[key] = {}

    drift = {"ps": 0.0, "pct": 0.0}
    for sweep, (arc, number, points, found_entries) in plans.items():
        store = arc.simulated[number]
        place = {(point, edge, name): member for member, (point, edge, name, _) in enumerate(found_entries)}
        table = cell.moments.setdefault(sweep, {})
        for point in points:
            table[point] = {}
            for figure in FIGURES:
                measure, edge = ("delay" if figure.startswith("delay") else "slew"), figure.split("_")[1]
                member = place[(point, edge, taken[(sweep, point, edge)][measure])]
                nominal = values[sweep][(member, "mean")][measure]
                try:
                    drift = drifted(drift, nominal, store[point][figure])
                    found_moments, _ = entry_moments(rules, means, nominal, node_runs(sweep, member, measure),
                                                     chosen[(sweep, member)])
                except KuvasError as error:
                    cell.failures.append(f"sigma {arc.label} at slew {point[0]} load {point[1]} {figure}: {error}")
                    return
                table[point][figure] = {name: found_moments[name] for name in MOMENTS}
    try:
        for arc in cell.arcs:
            arc.moments = arc_moments(cell, arc)
    except KuvasError as error:
        cell.failures.append(f"sigma: {error}")
        return
    kept_count = sum(len(members) for members in kept.values())
    cell.sigma = {"devices": len(devices), "nodes": NODES, "divisions": DIVISIONS, "decks": tally["decks"],
                  "runs": tally["runs"], "base_points": sum(len(plan[2]) for plan in plans.values()),
                  "entries": sum(len(plan[3]) for plan in plans.values()), "kept": kept_count,
                  "estimated": sum(len(own) for own in chosen.values()),
                  "beside_a_device": sum(reference is not None for own in chosen.values() for reference in own.values()),
                  "again": len(again), "nominal_drift_ps": drift["ps"], "nominal_drift_pct": drift["pct"]}


def drifted(drift, nominal, written):
    """The largest gap so far between a sigma deck's nominal run and the nominal table's value
    (s). The finer step moves a value by a fraction of a percent; a gap past DRIFT_PCT or
    DRIFT_PS, whichever is larger, means the run is not the table's edge and fails."""
    gap = abs(nominal - written)
    if gap > max(DRIFT_PCT / 100 * abs(written), DRIFT_PS * 1e-12):
        raise KuvasError(f"the run with every device at its mean gives {nominal / 1e-12:.3f} ps against "
                         f"{written / 1e-12:.3f} ps in the nominal table")
    return {"ps": max(drift["ps"], gap / 1e-12), "pct": max(drift["pct"], 100 * gap / abs(written))}


def moments(values, rules):
    """Mean shift, standard deviation and skewness (s, s, 1) of one figure from its runs: the
    first with every device at its mean, then each device through its nodes."""
    nominal, position, contributions = values[0], 1, []
    for xs, weights in rules:
        contributions.append(defects.contribution(values[position:position + len(xs)], weights))
        position += len(xs)
    if position != len(values):
        raise KuvasError(f"{len(values)} runs for {position} shift sets")
    found = defects.combine(nominal, contributions)
    return {name: found[name] for name in MOMENTS}


# ---- tables ------------------------------------------------------------------

def arc_moments(cell, arc):
    """{table: {moment: rows over base_1, each over base_2}} in Liberty units: at each point the
    moments of the state whose value the table holds."""
    figures = {number: characterise.table_figures(arc, number) for number in range(len(arc.states))}
    tables = {}
    for table in characterise.TABLES:
        tables[table] = {moment: [] for moment in MOMENTS}
        for x in arc.base_1:
            rows = {moment: [] for moment in MOMENTS}
            for y in arc.base_2:
                number = characterise.holders(arc, (x, y))[table]
                sweep = characterise.sweep_key(arc.related, arc.pin, arc.states[number][0])
                found = cell.moments[sweep][(x, y)][figures[number][table]]
                rows["mean_shift"].append(found["mean_shift"] / cell.time)
                rows["std_dev"].append(found["std_dev"] / cell.time)
                rows["skewness"].append(found["skewness"])
            for moment in MOMENTS:
                tables[table][moment].append(rows[moment])
    for table in tables.values():
        for rows in table.values():
            if not all(math.isfinite(value) for row in rows for value in row):
                raise KuvasError(f"{cell.name} {arc.label}: a moment is not finite")
    return tables


# ---- comments ----------------------------------------------------------------

def comment(profile, chosen):
    """The phrase an aged cell file adds to its comment on moment tables."""
    if not ageing.has_sigma(profile):
        return f"moment tables: none, profile {profile.name} gives no s_n and s_p"
    if not chosen:
        return "moment tables: none, the cell is outside the sigma set of this build"
    return f"moment tables: {liberty.DRAWN}, {ageing.describe_sigma(profile)}, {NODES}-node quadrature"


# ---- Monte Carlo check -------------------------------------------------------

DRAWS      = 1000       # per point
CHUNK      = 500        # draws a deck; ngspice's compose takes under a thousand values
BASE_SEED  = 14001
BOUND_PCT  = 10.0       # mean shift and standard deviation
BOUND_PS   = 0.2
SKEW_PCT   = 30.0
NOISE_PCT  = 3.3        # bootstrap error of the sample's standard deviation
OFF_GRID   = 0.01       # least distance of a point from an index value, relative
CASE_KEYS  = {"name", "cell", "corner", "pin", "related", "side", "slew", "load", "why"}


def read_points(path):
    """The fixed points of the check, each an unseen point of one arc state."""
    points = startcheck.case_tables(path, "point", CASE_KEYS, "sigma point", {"probe"})
    for point in points:
        named = point["name"]
        if "probe" in point and not (isinstance(point["probe"], str) and point["probe"].strip()):
            raise KuvasError(f"sigma point {named}: probe must say why the point does not gate")
        if not all(isinstance(point[key], (int, float)) and not isinstance(point[key], bool) and point[key] > 0
                   for key in ("slew", "load")):
            raise KuvasError(f"sigma point {named}: slew and load must be positive numbers")
        if not isinstance(point["side"], dict) or any(isinstance(level, bool) or level not in (0, 1)
                                                      for level in point["side"].values()):
            raise KuvasError(f"sigma point {named}: side must give each other input 0 or 1")
    return points


def draw_shifts(laws, point, arc, first, count):
    """Shifts (V) of draws first..first+count-1 of every device, seeded by cell, arc, point and draw."""
    found = []
    for number in range(first, first + count):
        generator = defects.generator(BASE_SEED, point["cell"], arc, point["name"], number)
        found.append([defects.draw(law, generator) for law in laws])
    return found


def sample(values, shifts, laws, nominal):
    """Mean shift, standard deviation and skewness of a Monte Carlo sample with control
    variates, each with its bootstrap error (ps, %, 1), and the plain sample's figures."""
    found = defects.controlled_moments(values, shifts, laws, nominal)
    plain = defects.sample_moments(values)
    return {"mean_shift": found["mean"] - nominal, "std_dev": found["std_dev"], "skewness": found["skewness"],
            "mean_shift_error": found["mean_error"], "std_dev_error_pct": 100 * found["std_dev_error"],
            "skewness_error": found["skewness_error"],
            "plain": {"mean_shift": plain["mean"] - nominal, "std_dev": plain["std_dev"],
                      "skewness": plain["skewness"], "std_dev_error_pct": 100 * defects.bootstrap_error(values)}}


def judge(table, drawn):
    """{moment: (verdict, error, allowed, noise)} of the table's moments (ps, ps, 1) against a
    sample's. Mean shift and standard deviation may differ by BOUND_PCT of the sample's or
    BOUND_PS, whichever is larger, the skewness by SKEW_PCT. A moment is undecided where the
    sample's own error is too large: the standard deviation's above NOISE_PCT, the others'
    above a third of their bound."""
    keys = ("mean_shift_error", "std_dev_error_pct", "skewness_error")
    values = [table.get(moment) for moment in MOMENTS] + [drawn.get(key) for key in MOMENTS + keys]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise KuvasError(f"a moment is missing or not finite: table {table}, sample {drawn}")
    found = {}
    for moment, key in zip(MOMENTS, keys):
        error = table[moment] - drawn[moment]
        if moment == "skewness":
            allowed = SKEW_PCT / 100 * abs(drawn[moment])
        else:
            allowed = max(BOUND_PCT / 100 * abs(drawn[moment]), BOUND_PS)
        noise = drawn[key]
        quiet = noise <= NOISE_PCT if moment == "std_dev" else noise <= allowed / 3
        verdict = ("pass" if abs(error) <= allowed else "FAIL") if quiet else "UNDECIDED"
        found[moment] = (verdict, error, allowed, noise)
    return found


def point_decks(cell, arc, number, point, devices, laws, starts=None, setting="plain"):
    """Monte Carlo decks of one point: both edges from every start (or from the (edge, start)
    pairs given), CHUNK draws a deck, each deck's first shift set every device at its mean;
    and one first-order deck, each device alone at its mean plus one sigma."""
    table, named = characterise.state_starts(cell, arc, number)
    layout = [(edge, name) for edge in ("first", "second") for name, _ in named[edge]
              if starts is None or (edge, name) in starts]
    indices = {(edge, name): index for edge in ("first", "second") for name, index in named[edge]}
    runs = [(point["slew"], point["load"], edge, indices[(edge, name)]) for edge, name in layout]
    means = [mean for *_, mean in devices]
    decks, drawn = [], []
    for first in range(0, DRAWS, CHUNK):
        sets = draw_shifts(laws, point, arc.label, first, CHUNK)
        drawn += sets
        shifts = [[source_value(device[1], value) for value in [device[3]] + [own[k] for own in sets]]
                  for k, device in enumerate(devices)]
        decks.append(characterise.state_deck(cell, arc, number, runs, f"montecarlo/{point['name']}/{first}",
                                             devices=[device[0] for device in devices], shifts=shifts,
                                             divisions=DIVISIONS, settle=SETTLE, setting=setting))
    steps = [means] + [means[:k] + [means[k] + law.sigma] + means[k + 1:] for k, law in enumerate(laws)]
    shifts = [[source_value(device[1], values[k]) for values in steps] for k, device in enumerate(devices)]
    first_order = characterise.state_deck(cell, arc, number, runs, f"montecarlo/{point['name']}/first-order",
                                          devices=[device[0] for device in devices], shifts=shifts,
                                          divisions=DIVISIONS, settle=SETTLE, setting=setting)
    return layout, decks, first_order, drawn


def nominal_deck(cell, arc, number, point, setting="plain"):
    """One run of each edge from every start at the point, every device at its mean."""
    _, named = characterise.state_starts(cell, arc, number)
    layout = [(edge, name) for edge in ("first", "second") for name, _ in named[edge]]
    runs = [(point["slew"], point["load"], edge, index) for edge in ("first", "second") for _, index in named[edge]]
    return layout, characterise.state_deck(cell, arc, number, runs, f"montecarlo/{point['name']}/nominal",
                                           divisions=DIVISIONS, settle=SETTLE, setting=setting)


def slower_starts(layout, runs):
    """{(edge, start)} whose nominal delay or slew is the slower of its edge's starts."""
    failed = next(((named, run) for named, run in zip(layout, runs) if not run.ok), None)
    if failed:
        raise KuvasError(f"nominal run of the {failed[0][0]} edge from the {failed[0][1]} start: {failed[1].reason}")
    chosen = set()
    for edge in ("first", "second"):
        own = [(named, run) for named, run in zip(layout, runs) if named[0] == edge]
        for measure in ("delay", "slew"):
            chosen.add(max(own, key=lambda pair: pair[1].values[measure])[0])
    return chosen


def evaluate(cell, arc, number, point, layout, chunks, first_order, drawn, laws):
    """Rows of one point: every moment of every table of the state against its Monte Carlo
    sample. chunks are the Monte Carlo decks' runs; each figure takes the start whose
    nominal run is slower, as the tables do."""
    count = len(chunks[0]) // len(layout)
    figures = {figure: table for table, figure in characterise.table_figures(arc, number).items()}
    rows = []
    for figure in FIGURES:
        kind, edge = figure.split("_")
        measure = "delay" if kind == "delay" else "slew"
        by_start = {}
        for place, (own_edge, name) in enumerate(layout):
            if own_edge != edge:
                continue
            runs = [run for chunk in chunks for run in chunk[place * count:(place + 1) * count]]
            steps = first_order[place * (len(first_order) // len(layout)):(place + 1) * (len(first_order) // len(layout))]
            failed = next((run for run in runs + steps if not run.ok), None)
            if failed:
                raise KuvasError(f"{point['name']} {edge} edge from the {name} start: {failed.reason}")
            nominal = runs[0].values[measure]
            found = [run.values[measure] for chunk in chunks for run in chunk[place * count + 1:(place + 1) * count]]
            spread = math.sqrt(sum((run.values[measure] - steps[0].values[measure]) ** 2 for run in steps[1:]))
            by_start[name] = (nominal, found, spread)
        name = max(by_start, key=lambda key: by_start[key][0])
        nominal, values, spread = by_start[name]
        scale = 1 / cell.time
        rows.append({"point": point["name"], "table": figures[figure], "start": name, "nominal": nominal * scale,
                     "draws": len(drawn), "first_order_std_dev": spread * scale,
                     "sample": sample([value * scale for value in values], drawn, laws, nominal * scale)})
    return rows


def table_moments(path, point, table):
    """The written moment tables of one table at the point, interpolated (ps, ps, 1)."""
    case = dict(point, table=None)
    found = {}
    for prefix, moment in liberty.MOMENTS[:3]:
        case["table"] = f"{prefix}_{table}"
        found[moment] = startcheck.table_value(path, case)
    return found


def check_rows(rows):
    """Every moment of every row judged; returns the report rows and whether all pass. A probe's
    rows are judged and reported, and never gate."""
    report, passed, gating = [], True, 0
    for row in rows:
        probe = row.get("probe")
        if "reason" in row:
            report.append(dict(row, verdict=f"{row.get('verdict', 'FAIL')} (probe)") if probe else row)
            passed &= bool(probe) or row.get("verdict") == "left out, pending"
            gating += not probe
            continue
        verdicts = judge(row["moments"], row["sample"])
        for moment in MOMENTS:
            verdict, error, allowed, noise = verdicts[moment]
            report.append({"point": row["point"], "table": row["table"], "moment": moment, "start": row["start"],
                           "table_value": row["moments"][moment], "sample_value": row["sample"][moment],
                           "plain_value": row["sample"]["plain"][moment], "error": error, "allowed": allowed,
                           "noise": noise, "plain_std_dev_error_pct": row["sample"]["plain"]["std_dev_error_pct"],
                           "draws": row["draws"], "nominal": row["nominal"],
                           "first_order_std_dev": row["first_order_std_dev"],
                           "verdict": f"{verdict} (probe)" if probe else verdict})
            passed &= bool(probe) or verdict == "pass"
            gating += not probe
    return report, passed and gating > 0


def report_text(report, others):
    lines = [f"{'Point':18} {'Table':16} {'Moment':10} {'Table':>9} {'Sample':>9} {'Plain':>9} {'Error':>9} "
             f"{'Allowed':>8} {'Noise':>7}  Verdict"]
    for row in report:
        if "moment" not in row:
            lines.append(f"{row['point']:18} {row['verdict']}: {row['reason']}")
            continue
        lines.append(f"{row['point']:18} {row['table']:16} {row['moment']:10} {row['table_value']:9.4f} "
                     f"{row['sample_value']:9.4f} {row['plain_value']:9.4f} {row['error']:+9.4f} {row['allowed']:8.4f} "
                     f"{row['noise']:7.4f}  {row['verdict']}")
    if others:
        lines.append(f"not in this build: {', '.join(others)}")
    judged = [row for row in report if "moment" in row and "(probe)" not in row["verdict"]]
    probes = [row for row in report if "moment" in row and "(probe)" in row["verdict"]]
    if probes:
        lines.append(f"probes, not gating: {sum(row['verdict'] == 'pass (probe)' for row in probes)} of {len(probes)} "
                     "moments pass")
    lines.append(f"sigma check: {sum(row['verdict'] == 'pass' for row in judged)} of {len(judged)} moments pass; mean "
                 f"shift and standard deviation within {BOUND_PCT:g}% of the sample's or {BOUND_PS:g} ps, skewness "
                 f"within {SKEW_PCT:g}%, {DRAWS} draws a point with each shift's powers 1 to "
                 f"{defects.CONTROL_DEGREE} as control variates; undecided where the bootstrap error of the standard "
                 f"deviation exceeds {NOISE_PCT:g}% or that of another moment a third of its bound")
    return "\n".join(lines) + "\n"


# ---- document tables ---------------------------------------------------------

TABLES_HEADER = (".. Generated by kuvas sigma --check --tables (kuvas/sigma.py) from the check's\n"
                 ".. report; do not edit.\n")


def tables_text(report, run):
    """reStructuredText tables of a check's rows, by moment, naming the run."""
    rows = [row for row in report if "moment" in row]
    if not rows:
        raise KuvasError("the check's report holds no judged moment")
    lines = [TABLES_HEADER]
    captions = {
        "std_dev": f"The standard deviation (ps) of run {run} is given below: the interpolated table, the sample's "
                   "estimate with control variates, the plain sample's, the error against the estimate, the "
                   "estimate's bootstrap error and the plain sample's, and the first-order figure (one sigma step "
                   "per device, added in quadrature).",
        "mean_shift": f"The mean shift (ps) of run {run} is given below, with the bound (10% of the sample's or "
                      "0.2 ps) and the estimate's bootstrap error.",
        "skewness": f"The skewness of run {run} is given below, with the bound (30% of the sample's) and the "
                    "estimate's bootstrap error."}
    for moment in MOMENTS:
        own = [row for row in rows if row["moment"] == moment]
        if moment == "std_dev":
            header = ("Point", "Figure", "Start", "Nominal", "Table", "Sample", "Plain", "Error (%)", "Noise (%)",
                      "Plain noise (%)", "First order", "Verdict")
            body = [(row["point"], row["table"], row["start"], f"{row['nominal']:.2f}", f"{row['table_value']:.3f}",
                     f"{row['sample_value']:.3f}", f"{row['plain_value']:.3f}",
                     f"{100 * row['error'] / row['sample_value']:+.2f}", f"{row['noise']:.2f}",
                     f"{row['plain_std_dev_error_pct']:.2f}", f"{row['first_order_std_dev']:.3f}", row["verdict"])
                    for row in own]
        else:
            header = ("Point", "Figure", "Table", "Sample", "Plain", "Error", "Allowed", "Noise", "Verdict")
            body = [(row["point"], row["table"], f"{row['table_value']:.4f}", f"{row['sample_value']:.4f}",
                     f"{row['plain_value']:.4f}", f"{row['error']:+.4f}", f"{row['allowed']:.4f}",
                     f"{row['noise']:.4f}", row["verdict"]) for row in own]
        lines += rst.table("\n".join(textwrap.wrap(captions[moment], 80)), header, body)
    return "\n".join(lines)


# ---- command -----------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=None, help="aged corners (default: every aged corner built)")
    parser.add_argument("--check", action="store_true", help="Monte Carlo at the fixed points against the tables")
    parser.add_argument("--points", nargs="+", default=["sigma.toml"], help="files of the fixed points and probes")
    parser.add_argument("--from", dest="source", default="build/cells", help="the written cell files")
    parser.add_argument("--out", default="build/cells", help="cell files; with --check, the report folder")
    parser.add_argument("--profile", default=None)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--check-cache", default="build/cache/montecarlo")
    parser.add_argument("--tables", default=None, help="with --check, reStructuredText tables of the report")
    parser.add_argument("--run-name", default="", help="the run named in the tables")
    characterise.add_input_arguments(parser)


def command(args):
    library = read_library(args.library)
    aged = [name for name in library["corners"] if library["corner"][name]["aged"]]
    corners = args.corners or aged
    wrong = [name for name in corners if name not in aged]
    if wrong:
        raise KuvasError(f"{', '.join(wrong)} is no aged corner of {args.library}")
    if not args.check:
        return characterise.command(argparse.Namespace(
            corners=corners, cells=args.cells, sigma=args.cells, out=args.out, profile=args.profile,
            midpoints="screen", starts="rule", library=args.library, facts=args.facts, netlists=args.netlists,
            cache=args.cache, run=args.run))
    return check(args, library, corners)


def check(args, library, corners):
    profile = ageing.load_profile(args.profile or library["profile"])
    facts = characterise.load_facts(args.facts)
    points = [point for path in args.points for point in read_points(path)]
    names = [point["name"] for point in points]
    if len(set(names)) != len(names):
        raise KuvasError(f"a point name is given twice in {', '.join(args.points)}")
    chosen = [point for point in points if point["cell"] in args.cells and point["corner"] in corners]
    others = [point["name"] for point in points if point not in chosen]
    if not chosen:
        raise KuvasError(f"no point of {', '.join(args.points)} is in this build")
    rows, cells, settings = [], {}, {}
    for point in chosen:
        source = Path(args.source) / point["corner"]
        written = source / f"{point['cell']}.lib"
        if not written.is_file():
            reason = "left out"
            try:
                reason += ": " + "; ".join(json.loads((source / f"{point['cell']}.status.json").read_text())["failures"])
            except (OSError, json.JSONDecodeError, KeyError) as error:
                reason = f"no cell file and no readable status ({error})"
            rows.append({"point": point["name"], "reason": reason[:300], "cell": point["cell"],
                         "corner": point["corner"]})
            continue
        key = (point["cell"], point["corner"])
        if key not in cells:
            cells[key] = characterise.prepare(point["cell"], point["corner"], library["corner"][point["corner"]],
                                              facts, args.netlists)
            try:
                settings[key] = json.loads((source / f"{point['cell']}.status.json").read_text())["settings"]
            except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
                raise KuvasError(f"can't read the settings of {point['cell']} at {point['corner']}: {error}")
    run_root = Path(args.run) / "montecarlo"
    engine.clear_run_folders(run_root)
    caches = {key: engine.Cache(Path(args.cache) / cell.corner / cell.name) for key, cell in cells.items()}
    characterise.operating_points(list(cells.values()), lambda pairs: engine.run_decks(
        [(caches[(cell.name, cell.corner)], deck) for cell, deck in pairs], run_root))
    # nominal runs choose the starts, as the tables do
    cache, nominal = engine.Cache(args.check_cache), {}
    for point in chosen:
        cell = cells.get((point["cell"], point["corner"]))
        if cell is None:
            continue
        try:
            if cell.failures:
                raise KuvasError(f"{cell.name}: {cell.failures[0]}")
            arc, number = find_state(cell, point)
            off_grid(point, arc)
            sweep = " ".join(map(str, characterise.sweep_key(arc.related, arc.pin, arc.states[number][0])))
            setting = settings[(cell.name, cell.corner)].get(sweep, "plain")
            nominal[point["name"]] = (cell, arc, number, setting, *nominal_deck(cell, arc, number, point, setting))
        except KuvasError as error:
            rows.append({"point": point["name"], "reason": str(error)})
    results = engine.run_decks([(cache, job[-1]) for job in nominal.values()], run_root)

    jobs = []
    for point in chosen:
        if point["name"] not in nominal:
            continue
        cell, arc, number, setting, layout, deck = nominal[point["name"]]
        try:
            starts = slower_starts(layout, results[deck.key])
            devices = gate_devices(cell.netlist.read_text(), cell.name)
            laws = distributions(devices, profile)
            layout, decks, first_order, drawn = point_decks(cell, arc, number, point, devices, laws, starts, setting)
        except (OSError, KuvasError) as error:
            rows.append({"point": point["name"], "reason": str(error)})
            continue
        jobs.append((point, cell, arc, number, layout, decks, first_order, drawn, laws))
    results = engine.run_decks([(cache, deck) for job in jobs for deck in job[5] + [job[6]]], run_root)
    for point, cell, arc, number, layout, decks, first_order, drawn, laws in jobs:
        written = Path(args.source) / point["corner"] / f"{point['cell']}.lib"
        try:
            for row in evaluate(cell, arc, number, point, layout, [results[deck.key] for deck in decks],
                                results[first_order.key], drawn, laws):
                row["moments"] = table_moments(written, point, row["table"])
                rows.append(row)
        except KuvasError as error:
            rows.append({"point": point["name"], "reason": str(error)})
    try:
        waived = [pattern for _, pattern in present_keys(Path(args.pending).read_text())]
    except OSError as error:
        raise KuvasError(f"can't read {args.pending}: {error}")
    probes = {point["name"]: point["probe"] for point in chosen if "probe" in point}
    for row in rows:
        if row["point"] in probes:
            row["probe"] = probes[row["point"]]
        if row.get("reason", "").startswith("left out"):
            item = f"{row['cell']}/{row['corner']}/present"
            if any(fnmatch.fnmatchcase(item, pattern) for pattern in waived):
                row["verdict"] = "left out, pending"
        elif "reason" in row:
            row["verdict"] = "FAIL"
    report, passed = check_rows(rows)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps({"rows": report, "not_in_build": others, "passed": passed,
                                                 "draws": DRAWS}, indent=1) + "\n")
    text = report_text(report, others)
    (out / "report.txt").write_text(text)
    print(text, end="")
    if args.tables:
        Path(args.tables).write_text(tables_text(report, args.run_name or "(unnamed)"))
    cache.prune()
    return 0 if passed else 1


def off_grid(point, arc):
    """Refuse a point within OFF_GRID of a value of the kit's base index in either axis."""
    for value, index, name in ((point["slew"], arc.base_1, "slew"), (point["load"], arc.base_2, "load")):
        if not index[0] < value < index[-1]:
            raise KuvasError(f"{point['name']}: {name} {value} lies outside the base index {index[0]} to {index[-1]}")
        near = min(index, key=lambda grid: abs(grid - value))
        if abs(value - near) < OFF_GRID * near:
            raise KuvasError(f"{point['name']}: {name} {value} lies within {100 * OFF_GRID:g}% of the index value "
                             f"{near}, so it is no unseen point")


def find_state(cell, point):
    """The arc without when and the state of the point's side vector."""
    for arc in cell.arcs:
        if arc.pin == point["pin"] and arc.related == point["related"]:
            for number, (side, _) in enumerate(arc.states):
                if side == dict(point["side"]):
                    return arc, number
    raise KuvasError(f"{point['name']}: {cell.name} has no state {point['related']}->{point['pin']} "
                     f"with {point['side']}")
