# ------------------------------------------------------------------------------
# characterise.py    Cell characterisation in ngspice with table refinement
# ------------------------------------------------------------------------------

import json
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from kuvas import KuvasError, engine, liberty, logic, refine
from kuvas.library import read_library
from kuvas.liberty import TABLES

MOST_POINTS    = 15        # on one axis
MOST_ROUNDS    = 6         # refinement steps, each growing the indices once
# Rounds of decks of one group of arcs: its grid, the first screen, and for each step the
# points of the grown grid and a screen, all well inside this count.
MOST_DECKS     = 3 * MOST_ROUNDS + 3
MIDPOINTS      = ("screen", "all")
START          = 10e-12    # first input edge
ARC_VALUES     = ("delay_first", "delay_second", "slew_first", "slew_second", "window")

# Simulator settings of the cell decks, in the order they are tried. The aged
# BSIM-CMG netlists find some operating points with one setting and not another
# (doc/characterisation.rst). The first setting that finds a vector's operating
# point gives its truth-table row and the .nodeset of every deck that starts
# there. Every sweep starts with the first setting, and a sweep that ngspice
# could not run moves, whole, to the next.
SIMULATOR      = "klu method=gear reltol=1e-4 chgtol=1e-18 trtol=1 itl1=1000 itl4=100 itl6=500"
SETTINGS       = (("plain", SIMULATOR), ("rshunt 1e12", SIMULATOR + " rshunt=1e12"),
                  ("reltol 1e-3", SIMULATOR.replace("reltol=1e-4", "reltol=1e-3")),
                  ("rshunt 1e10", SIMULATOR + " rshunt=1e10"))


# ---- set-up ------------------------------------------------------------------

def load_facts(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise KuvasError(f"can't read kit facts {path}: {error}")


def unit_seconds(text):
    found = re.fullmatch(r'"?\s*(\d*\.?\d*)\s*(fs|ps|ns|us)\s*"?', str(text))
    if not found:
        raise KuvasError(f"time_unit {text!r} can't be read")
    return float(found.group(1) or 1) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}[found.group(2)]


def unit_farads(value):
    scale, unit = (value if isinstance(value, (list, tuple)) else str(value).strip("() ").split(","))
    unit = str(unit).strip().lower()
    if unit not in ("ff", "pf"):
        raise KuvasError(f"capacitive_load_unit {value!r} can't be read")
    return float(scale) * {"ff": 1e-15, "pf": 1e-12}[unit]


def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise KuvasError(f"can't read netlist {netlist}: {error}")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise KuvasError(f"netlist {netlist} has no subcircuit {cell}")
    return found.group(1).split()


@dataclass
class Cell:
    name:       str
    corner:     str
    facts:      dict
    header:     dict
    netlist:    Path
    model:      Path
    vdd:        float
    temp:       float
    ports:      list
    time:       float        # seconds per Liberty time unit
    load:       float        # farads per Liberty capacitance unit
    failures:   list = field(default_factory=list)
    truth:      dict = field(default_factory=dict)
    arcs:       list = field(default_factory=list)
    pins:       dict = field(default_factory=dict)
    sweeps:     dict = field(default_factory=dict)    # (related, pin, side) -> {(slew, load): values}
    operating:  dict = field(default_factory=dict)    # input bits -> (setting, {"v(NODE)": volts}) of the truth table
    points:     int = 0
    rounds:     int = 0                                # rounds of arc decks run, the first included
    retried:    dict = field(default_factory=lambda: {"arcs": 0, "capacitance": 0})   # points run again
    sweep_settings: dict = field(default_factory=dict) # sweep -> setting, where not the first
    midpoints:  dict = field(default_factory=lambda: {"candidates": 0, "screened": 0, "missed": 0, "skipped": [],
                                                      "tables": 0, "unread": 0, "closest": None})

    @property
    def inputs(self):
        return self.facts["inputs"]

    @property
    def outputs(self):
        return self.facts["outputs"]

    def common(self):
        return dict(cell=self.name, corner=self.corner, model=self.model, netlist=self.netlist,
                    temp=self.temp, vdd=self.vdd, unset=f"{engine.UNSET:g}")

    def resistance(self):
        """A rough drive resistance for the first settling window; a short one is doubled in the deck."""
        drive = re.search(r"x(\d+)_", self.name)
        return 12e3 / (int(drive.group(1)) if drive else 1)

    def threshold(self, key):
        return float(self.header[key]) / 100 * self.vdd


# ---- truth table -------------------------------------------------------------

def truth_decks(cell):
    """One DC deck per simulator setting, each holding the operating point of every input vector."""
    nodes = {"VDD": "vdd", "VSS": "vss"}
    ports = " ".join(nodes.get(port, f"pin_{port}") for port in cell.ports)
    vectors = [sorted((pin, f"{cell.vdd * level:g}") for pin, level in vector.items())
               for vector in logic.vectors(cell.inputs)]
    names = [f"out_{pin}" for pin in cell.outputs]
    return [engine.render("truth.sp.j2", f"{cell.corner}/{cell.name}/truth/{setting}", names, len(vectors),
                          [cell.netlist, cell.model], nodes=True, setting=setting, options=options, ports=ports,
                          inputs=cell.inputs, outputs=cell.outputs, vectors=vectors, **cell.common())
            for setting, options in SETTINGS]


def bits(vector, pins):
    return tuple(vector[pin] for pin in pins)


def read_truth(cell, outcomes):
    """Truth table and operating points from the points of truth_decks(cell), in SETTINGS order."""
    if len(outcomes) != len(SETTINGS):
        raise KuvasError(f"{cell.name}: {len(outcomes)} truth-table decks read, {len(SETTINGS)} expected")
    tables = {pin: [] for pin in cell.outputs}
    for number, vector in enumerate(logic.vectors(cell.inputs)):
        found = next(((setting, points[number]) for (setting, _), points in zip(SETTINGS, outcomes)
                      if points[number].ok), None)
        if found is None:
            reasons = "; ".join(f"{setting}: {points[number].reason}" for (setting, _), points in zip(SETTINGS, outcomes))
            cell.failures.append(f"no operating point at {vector} with any of {len(SETTINGS)} settings ({reasons})")
            return
        setting, point = found
        cell.operating[bits(vector, cell.inputs)] = (setting, {key: value for key, value in point.values.items()
                                                               if key.startswith("v(")})
        for pin in cell.outputs:
            level = point.values[f"out_{pin}"]
            if level >= 0.9 * cell.vdd:
                tables[pin].append(1)
            elif level <= 0.1 * cell.vdd:
                tables[pin].append(0)
            else:
                cell.failures.append(f"output {pin} at {level:.3f} V for {vector} is no rail")
                return
    cell.truth = {pin: tuple(table) for pin, table in tables.items()}


def nodeset(cell, vector, outputs):
    """.nodeset pairs of a deck that starts at input vector `vector`: the node voltages of that
    vector's operating point, each output pin's node renamed as `outputs` {pin: node} gives and
    the nodes that sources drive left out."""
    _, voltages = cell.operating[bits(vector, cell.inputs)]
    driven = {"vdd", "vss"} | {f"pin_{pin.lower()}" for pin in cell.inputs}
    renamed = {f"pin_{pin.lower()}": node for pin, node in outputs.items()}
    pairs = []
    for key, volts in sorted(voltages.items()):
        node = key[2:-1]
        if node not in driven:
            pairs.append((renamed.get(node, node), f"{volts:.7g}"))
    return pairs


def later_setting(setting):
    """The setting tried after `setting`, None after the last."""
    names = [name for name, _ in SETTINGS]
    index = names.index(setting) + 1
    return names[index] if index < len(names) else None


def simulator_failure(reason):
    """A point whose operating point or transient ngspice could not complete, as against one that
    ran and failed a check (not settled, a measure missing after the last try)."""
    if any(words in reason for words in ("no result line", "deck error", "no begin line")):
        return True
    return any(words in reason.lower() for words in ("op failed", "timestep too small", "could not be simulated",
                                                     "singular matrix"))


# ---- arcs from the truth table -----------------------------------------------

@dataclass
class Arc:
    pin:        str
    related:    str
    sense:      str
    when:       str
    sdf_cond:   str
    index_1:    list
    index_2:    list
    states:     list                               # [(side vector, output rises with the input)]
    simulated:  dict = field(default_factory=dict) # state number -> {(slew, load): values}
    failed:     str = ""
    done:       bool = False
    steps:      int = 0                            # times the indices grew

    @property
    def label(self):
        return f"{self.related}->{self.pin}" + (f" when {self.when}" if self.when else "")


def sweep_key(related, pin, side):
    return related, pin, tuple(sorted(side.items()))


def plan_arcs(cell):
    """The kit's arcs of the cell with their sensitising states and senses from the truth table.

    Arcs that share a side state (a when arc and the default arc of the same pin) share
    its simulated points, so each state is swept once however many arcs hold it."""
    for kit in cell.facts["arcs"]:
        pin, related, when = kit["pin"], kit["related_pin"], kit.get("when")
        named = f"{cell.name}: arc {related}->{pin}" + (f" when {when!r}" if when else "")
        try:
            condition = logic.parse(when) if when else None
            states = logic.sensitising_states(cell.inputs, cell.truth[pin], related, condition)
        except KuvasError as error:
            cell.failures.append(f"{named}: {error}")
            continue
        if not states:
            cell.failures.append(f"{named}: the condition admits no sensitising state" if when else
                                 f"{named}: {related} never moves {pin} in the truth table, so the arc has no state")
            continue
        arc = Arc(pin, related, logic.sense_of(states), when, kit.get("sdf_cond"),
                  [float(x) for x in kit["index_1"]], [float(x) for x in kit["index_2"]], states)
        for number, (side, _) in enumerate(states):
            arc.simulated[number] = cell.sweeps.setdefault(sweep_key(related, pin, side), {})
        cell.arcs.append(arc)


def arc_deck(cell, arc, number, points, divisions=50, setting="plain", measure=False, options=None, settle=10):
    """The deck of one side state of an arc at the given points, from that state's operating
    point, with simulator setting `setting`. The first settling window is 2 ramps and `settle`
    time constants of the load and the cell's rough drive resistance; the largest step is
    1/`divisions` of a ramp and its window. The studies give other options and measure points."""
    side, rises = arc.states[number]
    nodes = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "out"}
    ports = " ".join(nodes.get(port, f"side_{port}") for port in cell.ports)
    levels = [(pin, f"{cell.vdd * level:g}") for pin, level in sorted(side.items())]
    first, second = ("rise", "fall") if rises else ("fall", "rise")
    lower = {edge: cell.threshold(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    upper = {edge: cell.threshold(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}

    def span(edge):
        return (lower[edge], upper[edge]) if edge == "rise" else (upper[edge], lower[edge])

    slews = [engine.spice_number(slew * cell.time) for slew, _ in points]
    loads = [engine.spice_number(load * cell.load) for _, load in points]
    side_text = " ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"
    options = {"options": options or dict(SETTINGS)[setting],
               "nodeset": nodeset(cell, side | {arc.related: 0}, {arc.pin: "out"})}
    return engine.render(
        "arc.sp.j2", f"{cell.corner}/{cell.name}/{arc.related}->{arc.pin}/{side_text}", ARC_VALUES, len(points), [cell.netlist, cell.model],
        related=arc.related, output=arc.pin, side_text=side_text, side=levels, ports=ports, slews=slews,
        loads=loads, t1=engine.spice_number(START), resistance=f"{cell.resistance():g}", divisions=divisions,
        first_rail=cell.vdd if rises else 0, last_rail=0 if rises else cell.vdd,
        vin_mid=cell.threshold("input_threshold_pct_rise"), vout_mid=cell.threshold(f"output_threshold_pct_{first}"),
        first_edge=first, second_edge=second, first_from=span(first)[0], first_to=span(first)[1],
        second_from=span(second)[0], second_to=span(second)[1], measure=measure, settle=settle, **options,
        **cell.common())


def tables_of(arc, number, values):
    """The four Liberty tables' entries (ps) from one state's point."""
    _, rises = arc.states[number]
    first, second = ("rise", "fall") if rises else ("fall", "rise")
    return {f"cell_{first}": values["delay_first"], f"cell_{second}": values["delay_second"],
            f"{first}_transition": values["slew_first"], f"{second}_transition": values["slew_second"]}


def worst(arc, cell, point):
    """The slowest state at one point, table by table, in Liberty units."""
    found = {}
    for number in range(len(arc.states)):
        entries = tables_of(arc, number, arc.simulated[number][point])
        for table, value in entries.items():
            value /= cell.time
            found[table] = max(found.get(table, value), value)
    return found


def cell_model(cell):
    """The writer's view of a characterised cell: functions from the truth table, tables as data."""
    timing = {pin: [liberty.Timing(arc.related, arc.sense, arc.when, arc.sdf_cond, list(arc.index_1),
                                   list(arc.index_2), arc_tables(arc, cell))
                    for arc in cell.arcs if arc.pin == pin] for pin in cell.outputs}
    return liberty.CellModel(cell.name, cell.corner, cell.facts["flavour"], cell.facts["area"], cell.header,
                             {pin: dict(cell.pins[pin]) for pin in cell.inputs},
                             {pin: logic.sum_of_products(cell.inputs, cell.truth[pin]) for pin in cell.outputs},
                             timing)


# ---- refinement --------------------------------------------------------------

def floor(cell):
    """The 0.8 ps floor of the interpolation bound in the cell's time unit."""
    return refine.TOLERANCE_PS * 1e-12 / cell.time


def grid(arc):
    return [(x, y) for x in arc.index_1 for y in arc.index_2]


def everywhere(arc, point):
    return all(point in store for store in arc.simulated.values())


def arc_tables(arc, cell):
    """The four tables of an arc on its present grid, the slowest state at each point."""
    rows = [[worst(arc, cell, (x, y)) for y in arc.index_2] for x in arc.index_1]
    return {table: [[entry[table] for entry in row] for row in rows] for table in TABLES}


def misses(arc, cell):
    """Simulated candidates where bilinear interpolation on the present grid misses."""
    simulated = {point: worst(arc, cell, point) for point in refine.candidates(arc.index_1, arc.index_2)
                 if everywhere(arc, point)}
    return refine.misses(arc.index_1, arc.index_2, arc_tables(arc, cell), simulated, floor(cell))


def wanted(arc, cell, midpoints="screen"):
    """Points the arc needs next: the grid where it is not simulated, then the candidates that
    the screen picks; with midpoints "all", the grid and every candidate at once."""
    missing = [point for point in grid(arc) if not everywhere(arc, point)]
    if midpoints == "all":
        return missing + [point for point in refine.candidates(arc.index_1, arc.index_2) if not everywhere(arc, point)]
    if missing:
        return missing
    return [point for point in refine.screen(arc.index_1, arc.index_2, arc_tables(arc, cell), floor(cell))
            if not everywhere(arc, point)]


def grow(cell, arc, midpoints="screen"):
    """Grow the arc's indices at simulated candidates that miss. Returns True when the arc is
    done: its grid simulated, no simulated candidate missing and nothing more wanted.

    With midpoints "all" every candidate is simulated, and the misses that the screen would
    not have simulated are kept in cell.midpoints for the study."""
    if any(not everywhere(arc, point) for point in grid(arc)):
        return False
    missed = misses(arc, cell)
    record = cell.midpoints
    if midpoints == "all":
        tables = arc_tables(arc, cell)
        screened = set(refine.screen(arc.index_1, arc.index_2, tables, floor(cell)))
        record["candidates"] += len(refine.candidates(arc.index_1, arc.index_2))
        record["screened"] += len(screened)
        record["missed"] += len({(x, y) for x, y, _, _ in missed})
        record["skipped"] += [
            {"arc": arc.label, "slew": x, "load": y, "table": table, "error_ps": error * cell.time / 1e-12,
             "error_pct": 100 * error / abs(worst(arc, cell, (x, y))[table])}
            for x, y, table, error in missed if (x, y) not in screened]
        for x, y, table, _ in missed:
            found = refine.readings(arc.index_1, arc.index_2, tables, x, y, floor(cell))
            own = float("inf") if found is None else found[table]
            record["tables"] += 1
            record["unread"] += own < 1
            if record["closest"] is None or own < record["closest"]["reading"]:
                record["closest"] = {"arc": arc.label, "slew": x, "load": y, "table": table, "reading": own}
    if not missed:
        return not wanted(arc, cell, midpoints)
    xs, ys = set(arc.index_1), set(arc.index_2)
    for x, y, _, _ in missed:
        if x not in arc.index_1:
            xs.add(x)
        if y not in arc.index_2:
            ys.add(y)
    worst_miss = max(missed, key=lambda miss: miss[3])
    where = f"at slew {worst_miss[0]} load {worst_miss[1]}"
    if len(xs) > MOST_POINTS or len(ys) > MOST_POINTS:
        arc.failed = (f"{arc.label} {worst_miss[2]} misses by {worst_miss[3]:.2f} ps {where} "
                      f"with {MOST_POINTS} points on an axis")
        return True
    arc.steps += 1
    if arc.steps > MOST_ROUNDS:
        arc.failed = (f"{arc.label} {worst_miss[2]} misses by {worst_miss[3]:.2f} ps {where} "
                      f"after {MOST_ROUNDS} refinement rounds")
        return True
    arc.index_1, arc.index_2 = sorted(xs), sorted(ys)
    return False


def sweep_groups(cell):
    """The cell's arcs in groups that share their sweeps, each group refined on its own."""
    groups = []
    for arc in cell.arcs:
        stores = {id(store) for store in arc.simulated.values()}
        joined = [group for group in groups if stores & group[0]]
        merged = (set(stores), [arc])
        for group in joined:
            groups.remove(group)
            merged = (merged[0] | group[0], group[1] + merged[1])
        groups.append(merged)
    return [sorted(arcs, key=cell.arcs.index) for _, arcs in groups]


def refinement(cell, arcs, midpoints="screen"):
    """The rounds of one group of arcs: a flow that yields [(cell, deck)] and takes back their
    results. One deck per sweep and round holds the points that every arc of it still wants."""
    for round_number in range(MOST_DECKS):
        live = [arc for arc in arcs if not arc.failed and not arc.done]
        if not live:
            return
        wants = {}
        for arc in live:
            points = wanted(arc, cell, midpoints)
            for number, (side, _) in enumerate(arc.states):
                entry = wants.setdefault(sweep_key(arc.related, arc.pin, side), (arc, number, {}))
                entry[2].update((point, None) for point in points if point not in arc.simulated[number])
        # A sweep that ngspice could not run at some point goes again, whole, with the next setting,
        # so that every table of a side state comes from one setting.
        todo = [(arc, number, list(points)) for arc, number, points in wants.values() if points]
        failed = {}
        while todo:
            jobs = []
            for arc, number, points in todo:
                sweep = sweep_key(arc.related, arc.pin, arc.states[number][0])
                setting = cell.sweep_settings.get(sweep, "plain")
                jobs.append((arc, number, points, sweep, setting, arc_deck(cell, arc, number, points, setting=setting)))
            results = yield [(cell, deck) for *_, deck in jobs]
            todo = []
            for arc, number, points, sweep, setting, deck in jobs:
                cell.points += sum(outcome.ran for outcome in results[deck.key])
                cell.rounds = max(cell.rounds, round_number + 1)
                outcomes = list(zip(points, results[deck.key]))
                store = arc.simulated[number]
                later = later_setting(setting)
                if later and any(not outcome.ok and simulator_failure(outcome.reason) for _, outcome in outcomes):
                    cell.sweep_settings[sweep] = later
                    again = list(store) + [point for point in points if point not in store]
                    store.clear()
                    cell.retried["arcs"] += len(again)
                    todo.append((arc, number, again))
                    continue
                for point, outcome in outcomes:
                    if not outcome.ok:
                        failed.setdefault(id(store), f"{arc.related}->{arc.pin} state {arc.states[number][0]} "
                                                     f"at slew {point[0]} load {point[1]} ({setting}): {outcome.reason}")
                    store[point] = outcome.values
        for arc in live:
            reasons = [failed[id(store)] for store in arc.simulated.values() if id(store) in failed]
            if reasons:
                arc.failed = f"{arc.label}: {reasons[0]}"
                continue
            arc.done = grow(cell, arc, midpoints)
    for arc in arcs:
        if not arc.done and not arc.failed:
            arc.failed = f"{arc.label} still wants points after {MOST_DECKS} rounds of decks"


def entries(cell):
    """Written entries of every sweep: the grid points of the tables that hold its state."""
    held = {}
    for arc in cell.arcs:
        for store in arc.simulated.values():
            held.setdefault(id(store), set()).update(grid(arc))
    return sum(len(points) for points in held.values())


# ---- pin capacitance ---------------------------------------------------------

def capacitance_deck(cell, pin, side, setting="plain"):
    """The deck of one pin and side state, from that state's operating point, with simulator
    setting `setting`."""
    others = [name for name in cell.inputs if name != pin]
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "in"}
    nodes |= {output: f"out_{output}" for output in cell.outputs}
    ports = " ".join(nodes.get(port, f"side_{port}") for port in cell.ports)
    first = cell.facts["arcs"][0]
    slew = first["index_1"][len(first["index_1"]) // 2] * cell.time
    load = first["index_2"][len(first["index_2"]) // 2] * cell.load
    window = slew / 0.8 + 20 * load * cell.resistance() + 100e-12
    state = sorted((other, f"{cell.vdd * level:g}") for other, level in side.items())
    side_text = " ".join(f"{other}={level}" for other, level in sorted(side.items())) or "none"
    options = dict(SETTINGS)[setting]
    pairs = nodeset(cell, side | {pin: 0}, {out: f"out_{out}" for out in cell.outputs})
    return engine.render(
        "capacitance.sp.j2", f"{cell.corner}/{cell.name}/capacitance/{pin}/{side_text}", ("cap_rise", "cap_fall"), 1,
        [cell.netlist, cell.model], pin=pin, state=state, outputs=cell.outputs, ports=ports,
        slew=engine.spice_number(slew), load=engine.spice_number(load), t1=engine.spice_number(START),
        window=engine.spice_number(window), step=engine.spice_number((slew / 0.8 + window) / 100),
        options=options, nodeset=pairs, **cell.common())


def capacitance(cells):
    """Rise and fall capacitance of every input: a flow that yields [(cell, deck)] and takes back
    their results. A side state that ngspice could not run goes again with each later setting of
    SETTINGS, in turn."""
    points = {}                                          # (cell, pin, side bits) -> Point
    todo = [(cell, pin, side, "plain") for cell in cells for pin in cell.inputs
            for side in logic.vectors([name for name in cell.inputs if name != pin])]
    while todo:
        decks = [(cell, pin, side, setting, capacitance_deck(cell, pin, side, setting))
                 for cell, pin, side, setting in todo]
        results = yield [(cell, deck) for cell, _, _, _, deck in decks]
        todo = []
        for cell, pin, side, setting, deck in decks:
            point = results[deck.key][0]
            later = later_setting(setting)
            points[(cell.name, pin, tuple(sorted(side.items())))] = point
            if not point.ok and later and simulator_failure(point.reason):
                cell.retried["capacitance"] += 1
                todo.append((cell, pin, side, later))
            elif setting != "plain":
                cell.sweep_settings[f"capacitance {pin} {side}"] = setting
    for cell in cells:
        for pin in cell.inputs:
            sides = logic.vectors([name for name in cell.inputs if name != pin])
            read_capacitance(cell, pin, [points[(cell.name, pin, tuple(sorted(side.items())))] for side in sides])


def pin_capacitance(cells, run):
    """capacitance(cells) with every round of decks run by run([(cell, deck)])."""
    drive(capacitance(cells), run)


def read_capacitance(cell, pin, points):
    """Rise and fall capacitance of a pin, the mean over its side states (one point each)."""
    if not points or not all(point.ok for point in points):
        cell.failures.append(f"capacitance of {pin}: " + ("; ".join(point.reason for point in points if not point.ok)
                                                          or "no side state was simulated"))
        return
    rise = [point.values["cap_rise"] / cell.load for point in points]
    fall = [point.values["cap_fall"] / cell.load for point in points]
    if min(rise + fall) <= 0:
        cell.failures.append(f"capacitance of {pin} is not positive: {rise} {fall}")
        return
    cell.pins[pin] = {"rise": sum(rise) / len(rise), "fall": sum(fall) / len(fall)}


# ---- driver ------------------------------------------------------------------

def prepare(name, corner_name, corner, facts, netlists):
    if name not in facts["cells"]:
        raise KuvasError(f"cell {name} is not in the kit facts; run kuvas kit for it")
    kit = facts["cells"][name]
    header = facts["headers"].get(f"{kit['flavour']}/{corner['process']}")
    if header is None:
        raise KuvasError(f"kit facts hold no header for {kit['flavour']}/{corner['process']}")
    netlist = Path(netlists) / corner_name / f"{name}.sp"
    return Cell(name, corner_name, kit, header, netlist.resolve(), engine.model_card(corner["process"]),
                corner["vdd"], corner["temp"], subckt_ports(netlist, name), unit_seconds(header["time_unit"]),
                unit_farads(header["capacitive_load_unit"]))


def operating_points(cells, run):
    """Truth tables and operating points of the cells; run([(cell, deck)]) gives {key: [Point]}."""
    decks = [(cell, truth_decks(cell)) for cell in cells]
    results = run([(cell, deck) for cell, group in decks for deck in group])
    for cell, group in decks:
        read_truth(cell, [results[deck.key] for deck in group])


def truth(cell):
    """The cell's truth table and arcs: a flow like capacitance()."""
    decks = truth_decks(cell)
    results = yield [(cell, deck) for deck in decks]
    read_truth(cell, [results[deck.key] for deck in decks])
    if not cell.failures:
        plan_arcs(cell)


def drive(flow, run):
    """Run a flow to its end with run([(cell, deck)]) serving each of its rounds in turn."""
    try:
        pairs = next(flow)
        while True:
            pairs = flow.send(run(pairs))
    except StopIteration:
        pass


def owner(name):
    """corner/cell of a deck name."""
    return "/".join(name.split("/")[:2])


def arc_deck_name(name):
    return name.split("/")[2] not in ("truth", "capacitance")


def rates(records, earlier=None):
    """{deck name: [core-seconds, points]} of the deck records, over those of an earlier build
    where a name ran again."""
    found = {name: list(pair) for name, pair in (earlier or {}).items()}
    fresh = {}
    for record in records:
        spent, points = fresh.get(record["deck"], (0.0, 0))
        fresh[record["deck"]] = [spent + record["cpu_s"], points + record["points"]]
    return found | fresh


DEFAULT_RATE = 0.1         # core-seconds a point, where no deck has run yet


def estimator(history, costs):
    """Expected core-seconds of a deck: its points at the cost per point of the decks of the same
    name, else of the arc decks of the same cell and corner, else of every arc deck, in this
    build or the last (history, {deck name: [core-seconds, points]})."""
    def estimate(deck):
        known = rates(costs, history)
        cell = [pair for name, pair in known.items() if owner(name) == owner(deck.name) and arc_deck_name(name)]
        every = [pair for name, pair in known.items() if arc_deck_name(name)]
        for found in ([known[deck.name]] if deck.name in known else [], cell, every):
            spent, points = sum(pair[0] for pair in found), sum(pair[1] for pair in found)
            if points:
                return deck.count * spent / points
        return deck.count * DEFAULT_RATE
    return estimate


def characterise(cells, cache_root, run_root, costs, midpoints="screen", history=None, workers=None):
    """Run every deck of the cells in one pool. Each cell's truth table comes first; then its pin
    capacitance and each group of arcs that share sweeps go on by themselves, so a deck starts
    as soon as the decks it needs are done. The cells may be of several corners."""
    caches = {id(cell): engine.Cache(Path(cache_root) / cell.corner / cell.name) for cell in cells}
    tally = {"points": 0, "core_s": 0.0, "decks": 0}

    def progress(deck, cost):
        tally["decks"] += 1
        if cost:
            tally["points"] += cost["points"]
            tally["core_s"] += cost["cpu_s"]
        spent = "from the cache" if cost is None else f"{cost['cpu_s']:.1f} core-s"
        print(f"kuvas characterise {deck.name}: deck {tally['decks']} done ({spent}), {len(pool.waiting)} "
              f"running or waiting, {tally['points']} points and {tally['core_s']:.1f} core-s simulated so far",
              file=sys.stderr, flush=True)

    pool = engine.Pool(run_root, costs, workers, progress, estimator(history or {}, costs))

    def start(flow, then=None, first=False):
        def advance(results):
            try:
                pairs = flow.send(results)
            except StopIteration:
                if then:
                    then()
                return
            pool.submit([(caches[id(cell)], deck) for cell, deck in pairs], advance, first)
        advance(None)

    def planned(cell):
        if cell.failures:
            return
        start(capacitance([cell]))
        for arcs in sweep_groups(cell):
            start(refinement(cell, arcs, midpoints))

    # A cell's truth table holds back all its other decks and costs little, so it goes first.
    for cell in cells:
        start(truth(cell), lambda cell=cell: planned(cell), first=True)
    pool.drain()

    for cell in cells:
        cell.failures += [arc.failed for arc in cell.arcs if arc.failed]
    for cache in caches.values():
        cache.prune()
    return pool


# ---- command -----------------------------------------------------------------

def add_input_arguments(parser, cache="build/cache"):
    """Options of every step that simulates cells: its inputs, cache and run folders."""
    parser.add_argument("--library", default="library.toml")
    parser.add_argument("--facts", default="build/kit/facts.json")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--cache", default=cache)
    parser.add_argument("--run", default="build/run")


def add_arguments(parser):
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default="build/cells")
    parser.add_argument("--profile", default=None, help="profile of an aged corner, for the library comment")
    parser.add_argument("--midpoints", choices=MIDPOINTS, default="screen",
                        help="screen: simulate the midpoints the screen picks; all: every midpoint, for the study")
    add_input_arguments(parser)


def last_rates(path):
    """The deck rates a costs file keeps, or those of its decks where it keeps none. A missing
    file gives none; a garbled one is said and gives none, so decks are ordered by points."""
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
        return report["rates"] if "rates" in report else rates(report["decks"])
    except (json.JSONDecodeError, KeyError, TypeError):
        print(f"kuvas characterise: {path} can't be read; decks are ordered by points alone", file=sys.stderr)
        return {}


def status_record(cell):
    return {"cell": cell.name, "corner": cell.corner, "ok": not cell.failures, "failures": cell.failures,
            "points": cell.points, "entries": entries(cell), "sweeps": len(cell.sweeps), "rounds": cell.rounds,
            "operating_points": dict(Counter(setting for setting, _ in cell.operating.values())),
            "retried_points": cell.retried,
            "settings": {" ".join(map(str, sweep)) if isinstance(sweep, tuple) else sweep: setting
                         for sweep, setting in cell.sweep_settings.items()},
            "arcs": {arc.label: [len(arc.index_1), len(arc.index_2)] for arc in cell.arcs},
            "midpoints": cell.midpoints}


def command(args):
    library = read_library(args.library)
    facts = load_facts(args.facts)
    cells, comments, history = [], {}, {}
    for name in args.corners:
        corner = library.get("corner", {}).get(name)
        if corner is None:
            raise KuvasError(f"corner {name} is not in {args.library}")
        comments[name] = liberty.corner_comment(name, args.profile, library, corner)
        cells += [prepare(cell, name, corner, facts, args.netlists) for cell in args.cells]
        history |= last_rates(Path(args.out) / name / "costs.json")
    costs, started = [], time.time()
    run_root = Path(args.run) / "cells"
    engine.clear_run_folders(run_root)
    pool = characterise(cells, args.cache, run_root, costs, args.midpoints, history)
    wall = time.time() - started
    for cell in cells:
        out = Path(args.out) / cell.corner
        out.mkdir(parents=True, exist_ok=True)
        target, status = out / f"{cell.name}.lib", out / f"{cell.name}.status.json"
        target.unlink(missing_ok=True)
        if not cell.failures:
            liberty.write_cell(target, cell_model(cell), comments[cell.corner])
        else:
            print(f"kuvas characterise: {cell.name} at {cell.corner} left out: {cell.failures[0]}")
        status.write_text(json.dumps(status_record(cell), indent=1) + "\n")
    known = rates(costs, history)
    for name in args.corners:
        report = {"corner": name, "corners": args.corners, "cells": args.cells, "wall_s": wall,
                  "workers": pool.workers, "midpoints": args.midpoints,
                  "decks": [deck for deck in costs if deck["deck"].split("/")[0] == name],
                  "rates": {deck: pair for deck, pair in known.items() if deck.split("/")[0] == name}}
        (Path(args.out) / name / "costs.json").write_text(json.dumps(report) + "\n")
    return 0
