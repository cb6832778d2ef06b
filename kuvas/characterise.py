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

from kuvas import KuvasError, ageing, engine, interp, levels, liberty, logic, refine
from kuvas.library import read_library
from kuvas.liberty import TABLES

MOST_POINTS    = 15        # on one axis
MOST_ROUNDS    = 6         # refinement steps, each growing the indices once
# Rounds of decks of one group of arcs: its grid, the first screen, and for each step the
# points of the grown grid and a screen, all well inside this count.
MOST_DECKS     = 3 * MOST_ROUNDS + 3
MIDPOINTS      = ("screen", "all")
STARTS         = ("rule", "study")
START          = 10e-12    # first input edge
ARC_VALUES     = ("delay_first", "delay_second", "slew_first", "slew_second", "window")
RUN_VALUES     = ("delay", "slew", "window")
SPREAD_FLOOR   = 2e-12     # s; starts that differ by less than this within 2 ps read small
EDGES          = ("first", "second")
# Starts whose values differ by no more than this read as equal, and such a difference names
# no slower start; a fortieth of the refinement's 0.8 ps floor.
START_EQUAL_PS = 0.02
DIVISIONS      = 50        # largest step, as a share of a ramp and its window
SETTLE         = 6         # first window, in time constants of the load and the rough drive

# Simulator settings of the cell decks, in the order they are tried. The aged
# BSIM-CMG netlists find some operating points with one setting and not another
# (doc/characterisation.rst). Only a setting without a shunt gives held levels;
# a vector that none of those can serve is held in a transient instead, and a
# shunted point gives that transient its first guess. Every sweep starts with the first setting,
# and a sweep that ngspice could not run moves, whole, to the next.
SIMULATOR      = "klu method=gear reltol=1e-4 chgtol=1e-18 trtol=1 itl1=1000 itl4=100 itl6=500"
SETTINGS       = (("plain", SIMULATOR), ("rshunt 1e12", SIMULATOR + " rshunt=1e12"),
                  ("reltol 1e-3", SIMULATOR.replace("reltol=1e-4", "reltol=1e-3")),
                  ("rshunt 1e10", SIMULATOR + " rshunt=1e10"))
SHUNTLESS      = ("plain", "reltol 1e-3")     # settings whose operating points give held levels
# Holds run at reltol 1e-3: at 1e-4 a floating node's millivolt drift held the step
# near its limit, and one hold of AOI22xp33 L aged took over 8 minutes against 5 s.
HOLD_OPTIONS   = SIMULATOR.replace("reltol=1e-4", "reltol=1e-3")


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
    operating:  dict = field(default_factory=dict)    # input bits -> (setting, {"v(NODE)": volts}), first setting found
    nodes:      list = field(default_factory=list)    # nodes that no source drives
    ranges:     dict = field(default_factory=dict)    # input bits -> {"held", "low", "high": {node: volts}}
    held_by:    dict = field(default_factory=dict)    # input bits -> "operating point" or "hold"
    points:     int = 0
    transients: int = 0                                # arc runs, an edge from one start each
    study:      dict = field(default_factory=lambda: {"transients": 0, "wanted": set()})  # what the rule would run
    rounds:     int = 0                                # rounds of arc decks run, the first included
    retried:    dict = field(default_factory=lambda: {"arcs": 0, "capacitance": 0})   # points run again
    sweep_settings: dict = field(default_factory=dict) # sweep -> setting, where not the first
    midpoints:  dict = field(default_factory=lambda: {"candidates": 0, "screened": 0, "missed": 0, "skipped": [],
                                                      "tables": 0, "unread": 0, "closest": None})
    moments:    dict = field(default_factory=dict)    # sweep -> {(slew, load): {figure: moments}}, aged with sigma
    sigma:      dict = field(default_factory=dict)    # what the sigma decks ran, for the status file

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


def read_operating(cell, outcomes):
    """The operating point of every vector from the points of truth_decks(cell): the first
    setting, in SETTINGS order, that found it."""
    if len(outcomes) != len(SETTINGS):
        raise KuvasError(f"{cell.name}: {len(outcomes)} truth-table decks read, {len(SETTINGS)} expected")
    for number, vector in enumerate(logic.vectors(cell.inputs)):
        found = next(((setting, points[number]) for (setting, _), points in zip(SETTINGS, outcomes)
                      if points[number].ok), None)
        if found:
            setting, point = found
            cell.operating[bits(vector, cell.inputs)] = (setting, {key: value for key, value in point.values.items()
                                                                   if key.startswith("v(")})


def read_truth(cell):
    """The truth table from the held level of every output."""
    tables = {pin: [] for pin in cell.outputs}
    for vector in logic.vectors(cell.inputs):
        held = cell.ranges[bits(vector, cell.inputs)]["held"]
        for pin in cell.outputs:
            level = held[f"pin_{pin.lower()}"]
            if level >= 0.9 * cell.vdd:
                tables[pin].append(1)
            elif level <= 0.1 * cell.vdd:
                tables[pin].append(0)
            else:
                cell.failures.append(f"output {pin} held at {level:.3f} V for {vector} is no rail")
                return
    cell.truth = {pin: tuple(table) for pin, table in tables.items()}


def entry_ramp(cell):
    """The ramp of an entry edge: the cell's fastest slew index, over 0.8."""
    slews = list(cell.facts.get("index_1", [])) + [slew for arc in cell.facts["arcs"] for slew in arc["index_1"]]
    if not slews:
        raise KuvasError(f"{cell.name}: the kit facts give no slew index")
    return min(float(slew) for slew in slews) * cell.time / 0.8


def node_levels(cell):
    """Held levels and reachable ranges of every vector: a flow like truth()."""
    if not cell.operating:
        cell.failures.append(f"no operating point of any vector with any of {len(SETTINGS)} settings, "
                             "so the nodes are not known")
        return
    ports = {port: {"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports}
    try:
        elements = levels.circuit(Path(cell.netlist).read_text(), cell.name, ports)
    except (OSError, KuvasError) as error:
        cell.failures.append(f"can't read the conducting elements of {cell.netlist}: {error}")
        return
    _, found = next(iter(cell.operating.values()))
    cell.nodes = levels.free_nodes(levels.node_names(found), cell.inputs, elements)

    def loose(vector, held):
        return levels.loose(cell, elements, vector, held)

    start = {}
    try:
        for vector, (setting, volts) in cell.operating.items():
            if setting in SHUNTLESS:
                held = {node: volts[f"v({node})"] for node in cell.nodes}
                start[vector] = levels.settled(held, loose(vector, held))
                cell.held_by[vector] = "operating point"
    except KuvasError as error:
        cell.failures.append(str(error))
        return
    every = [bits(vector, cell.inputs) for vector in logic.vectors(cell.inputs)]
    missing = [vector for vector in every if vector not in start]
    if missing:
        flows = {}
        for vector in missing:
            guess = cell.operating.get(vector, (None, {}))[1]
            flows[vector] = levels.hold(cell, vector, cell.nodes, {node: guess.get(f"v({node})", 0.0)
                                                                   for node in cell.nodes}, HOLD_OPTIONS, elements)
        # one deck a vector and round, because a hold of a floating node can take a minute
        flow = levels.together(flows)
        try:
            decks = next(flow)
            while True:
                results = yield [(cell, deck) for deck in decks]
                decks = flow.send(results)
        except StopIteration as done:
            held = done.value
        for vector in missing:
            if isinstance(held[vector], KuvasError):
                cell.failures.append(str(held[vector]))
                return
            start[vector] = held[vector]
            cell.held_by[vector] = "hold"
    flow, number = levels.reach(start), 1
    runs = next(flow)
    while True:
        deck = levels.entry_deck(cell, runs, cell.nodes, entry_ramp(cell), number, SIMULATOR)
        results = yield [(cell, deck)]
        points = results[deck.key]
        failed = next(((run, point) for run, point in zip(runs, points) if not point.ok), None)
        if failed:
            (vector, pin, neighbour, name, _), point = failed
            cell.failures.append(f"entry into {dict(zip(cell.inputs, vector))} by {cell.inputs[pin]} from the "
                                 f"{name} levels of {dict(zip(cell.inputs, neighbour))}: {point.reason}")
            return
        try:
            runs = flow.send([levels.read_levels(point, cell.nodes) for point in points])
            number += 1
        except StopIteration as done:
            cell.ranges = done.value
            return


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
    base_1:     list = field(default_factory=list) # the kit's own indices
    base_2:     list = field(default_factory=list)
    moments:    dict = field(default_factory=dict) # written on the base indices, where the cell has them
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
        base = [float(x) for x in kit["index_1"]], [float(x) for x in kit["index_2"]]
        arc = Arc(pin, related, logic.sense_of(states), when, kit.get("sdf_cond"), list(base[0]), list(base[1]),
                  states, *base)
        for number, (side, _) in enumerate(states):
            arc.simulated[number] = cell.sweeps.setdefault(sweep_key(related, pin, side), {})
        cell.arcs.append(arc)


def arc_deck(cell, arc, number, points, divisions=DIVISIONS, setting="plain", measure=False, options=None,
             settle=SETTLE, plan=None):
    """The deck of one side state of an arc at the given points, with simulator setting `setting`.
    Each point runs the edges of the related pin that plan[point] names ({edge: [start names]}),
    each from the starts named there; without a plan, both edges from every start of their
    starting vectors (levels.starts). The first settling window is 2 ramps and `settle` time
    constants of the load and the cell's rough drive resistance; the largest step is
    1/`divisions` of a ramp and its window. The studies give other options and measure runs."""
    named = state_starts(cell, arc, number)[1]
    runs, layout = [], []
    for slew, load in points:
        layout.append([])
        chosen = plan[(slew, load)] if plan is not None else {edge: [name for name, _ in named[edge]] for edge in EDGES}
        for edge in EDGES:
            indices = dict(named[edge])
            for name in chosen.get(edge, ()):
                runs.append((slew, load, edge, indices[name]))
                layout[-1].append((edge, name))
    deck = state_deck(cell, arc, number, runs, "", lambda outcomes: fold_runs(layout, outcomes), divisions=divisions,
                      setting=setting, measure=measure, options=options, settle=settle)
    deck.runs = tuple((point, edge, name) for point, order in zip(points, layout) for edge, name in order)
    return deck


def state_starts(cell, arc, number):
    """Starting levels of one side state's edges: [levels] and {"first"|"second": [(start name,
    index into the levels)]}, the first edge rising."""
    side, _ = arc.states[number]
    table, named = [], {}
    for edge, level in (("first", 0), ("second", 1)):
        entry = cell.ranges[bits(side | {arc.related: level}, cell.inputs)]
        named[edge] = []
        for name, start in levels.starts(entry):
            named[edge].append((name, len(table)))
            table.append(start)
    return table, named


def state_deck(cell, arc, number, runs, kind, fold=None, devices=(), shifts=(), divisions=DIVISIONS,
               setting="plain", measure=False, options=None, settle=SETTLE, groups=None):
    """A deck of one side state: runs [(slew, load, "first"|"second", start index)] in Liberty
    units. With devices (gate source names), each run repeats for every set of shifts, shifts[N]
    holding device N's source values; or, with groups [(members, shifts)], the runs numbered in
    members repeat for the sets of their group's shifts, group by group. `kind` names such decks
    apart."""
    side, rises = arc.states[number]
    table, _ = state_starts(cell, arc, number)
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports)
    levels_ = [(pin, f"{cell.vdd * level:g}") for pin, level in sorted(side.items())]
    lower = {edge: cell.threshold(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    upper = {edge: cell.threshold(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}
    out_rise, out_fall = ("rise", "fall") if rises else ("fall", "rise")

    def span(edge):
        return (lower[edge], upper[edge]) if edge == "rise" else (upper[edge], lower[edge])

    if devices and groups is None:
        groups = [(range(len(runs)), shifts)]
    for members, values in groups or ():
        if len(values) != len(devices) or any(len(own) != len(values[0]) for own in values) or not values[0]:
            raise KuvasError(f"{cell.name}: {len(devices)} devices but shifts for {len(values)}, or of unequal counts")
        if not members or any(not 0 <= member < len(runs) for member in members):
            raise KuvasError(f"{cell.name}: a group of shifts names no run or a run the deck does not hold")
    count = sum(len(members) * len(values[0]) for members, values in groups) if devices else len(runs)
    side_text = " ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"
    name = f"{cell.corner}/{cell.name}/" + (f"{kind}/" if kind else "") + f"{arc.related}->{arc.pin}/{side_text}"
    return engine.render(
        "arc.sp.j2", name, RUN_VALUES, count, [cell.netlist, cell.model], fold=fold,
        related=arc.related, output=arc.pin, side_text=side_text, side=levels_, ports=ports,
        input=f"pin_{arc.related.lower()}", out=f"pin_{arc.pin.lower()}", free=cell.nodes,
        table=[[engine.control_word(start[node]) for start in table] for node in cell.nodes],
        slews=[engine.spice_number(run[0] * cell.time) for run in runs],
        loads=[engine.spice_number(run[1] * cell.load) for run in runs],
        rising=[str(int(run[2] == "first")) for run in runs], starts=[str(run[3]) for run in runs],
        entries=len(runs), counter="run" if devices else "k", devices=list(devices),
        groups=[{"members": [str(member) for member in members],
                 "shifts": [[engine.control_word(value) for value in own] for own in values]}
                for members, values in groups or ()],
        t1=engine.spice_number(START), resistance=f"{cell.resistance():g}",
        divisions=divisions, rail_before_rise=0 if rises else cell.vdd, rail_after_rise=cell.vdd if rises else 0,
        rail_before_fall=cell.vdd if rises else 0, rail_after_fall=0 if rises else cell.vdd,
        vin_mid=cell.threshold("input_threshold_pct_rise"),
        vout_mid_rise=cell.threshold(f"output_threshold_pct_{out_rise}"),
        vout_mid_fall=cell.threshold(f"output_threshold_pct_{out_fall}"), edge_rise=out_rise, edge_fall=out_fall,
        from_rise=span(out_rise)[0], to_rise=span(out_rise)[1], from_fall=span(out_fall)[0], to_fall=span(out_fall)[1],
        measure=measure, settle=settle, options=options or dict(SETTINGS)[setting], **cell.common())


def fold_runs(layout, runs):
    """Points from the runs of an arc deck. Each table takes the slowest start of its edge; a
    point keeps every start's delay and slew ("delay_first_low"), the starts each edge ran, how
    many of its edges took delay and slew from different starts ("split") and the largest
    difference between starts of one figure, relative to the slower or to 2 ps, whichever is
    larger ("spread"). An edge that did not run leaves its values out."""
    points, position = [], 0
    for order in layout:
        chunk = runs[position:position + len(order)]
        position += len(order)
        failed = next(((named, run) for named, run in zip(order, chunk) if not run.ok), None)
        if failed:
            (edge, name), run = failed
            began = any(run.ran for run in chunk)
            points.append(engine.Point(False, {}, f"{edge} edge from the {name} start: {run.reason}" if began
                                       else run.reason))
            continue
        values = {}
        for edge in EDGES:
            own = [(run.values, name) for (side, name), run in zip(order, chunk) if side == edge]
            if not own:
                continue
            slowest = {figure: max(own, key=lambda pair: pair[0][figure]) for figure in ("delay", "slew")}
            values[f"delay_{edge}"] = slowest["delay"][0]["delay"]
            values[f"slew_{edge}"] = slowest["slew"][0]["slew"]
            values[f"start_delay_{edge}"] = slowest["delay"][1]
            values[f"start_slew_{edge}"] = slowest["slew"][1]
            values[f"starts_{edge}"] = [name for _, name in own]
            values[f"window_{edge}"] = max(found["window"] for found, _ in own)
            values[f"split_{edge}"] = int(slowest["delay"][1] != slowest["slew"][1])
            values[f"spread_{edge}"] = 0.0
            for figure in ("delay", "slew"):
                found = [pair[0][figure] for pair in own]
                for number, name in enumerate(name for _, name in own):
                    values[f"{figure}_{edge}_{name}"] = found[number]
                # relative to the slower value, but never to less than 2 ps, as the bounds read
                values[f"spread_{edge}"] = max(values[f"spread_{edge}"],
                                               (max(found) - min(found)) / max(max(found), SPREAD_FLOOR))
        points.append(engine.Point(True, totals(values)))
    if position != len(runs):
        raise KuvasError(f"{len(runs)} runs for a layout of {position}")
    return points


def totals(values):
    """A point's values with its edges' figures summed up: "split", "spread" and "runs"."""
    edges = [edge for edge in EDGES if f"delay_{edge}" in values]
    return values | {"split": sum(values[f"split_{edge}"] for edge in edges),
                     "spread": max((values[f"spread_{edge}"] for edge in edges), default=0.0),
                     "runs": sum(len(values[f"starts_{edge}"]) for edge in edges)}


def ran(values, edge):
    """Whether a point's values hold an edge."""
    return values is not None and f"delay_{edge}" in values


def table_figures(arc, number):
    """{Liberty table: point value} of one state, the first edge rising."""
    _, rises = arc.states[number]
    first, second = ("rise", "fall") if rises else ("fall", "rise")
    return {f"cell_{first}": "delay_first", f"cell_{second}": "delay_second",
            f"{first}_transition": "slew_first", f"{second}_transition": "slew_second"}


def edge_of(arc, number, table):
    """The edge of one state ("first" or "second") that gives a Liberty table."""
    return table_figures(arc, number)[table].split("_")[1]


def tables_of(arc, number, values):
    """The Liberty tables' entries (s) from one state's point, of the edges it ran."""
    return {table: values[figure] for table, figure in table_figures(arc, number).items() if figure in values}


def available(arc, point):
    """The tables whose edge has run at the point in every state of the arc."""
    found = []
    for table in TABLES:
        if all(ran(store.get(point), edge_of(arc, number, table)) for number, store in arc.simulated.items()):
            found.append(table)
    return found


def holders(arc, point):
    """{table: the state whose value the table holds at one point}: the slowest, the first
    state where two are equal, for each table that every state ran there."""
    found, held = {}, {}
    tables = available(arc, point)
    if not tables:
        return held
    for number in range(len(arc.states)):
        for table, value in tables_of(arc, number, arc.simulated[number][point]).items():
            if table in tables and (table not in found or value > found[table]):
                found[table], held[table] = value, number
    return held


def worst(arc, cell, point):
    """The slowest state at one point, table by table, in Liberty units."""
    return {table: tables_of(arc, number, arc.simulated[number][point])[table] / cell.time
            for table, number in holders(arc, point).items()}


def cell_model(cell):
    """The writer's view of a characterised cell: functions from the truth table, tables as data."""
    timing = {pin: [liberty.Timing(arc.related, arc.sense, arc.when, arc.sdf_cond, list(arc.index_1),
                                   list(arc.index_2), arc_tables(arc, cell), arc.moments or None, list(arc.base_1),
                                   list(arc.base_2))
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
    return len(available(arc, point)) == len(TABLES)


def arc_tables(arc, cell):
    """The four tables of an arc on its present grid, the slowest state at each point."""
    rows = [[worst(arc, cell, (x, y)) for y in arc.index_2] for x in arc.index_1]
    return {table: [[entry[table] for entry in row] for row in rows] for table in TABLES}


def misses(arc, cell):
    """Simulated candidates where bilinear interpolation on the present grid misses, judged on
    the tables that ran there."""
    simulated = {point: worst(arc, cell, point) for point in refine.candidates(arc.index_1, arc.index_2)}
    simulated = {point: tables for point, tables in simulated.items() if tables}
    return refine.misses(arc.index_1, arc.index_2, arc_tables(arc, cell), simulated, floor(cell))


def wanted(arc, cell, midpoints="screen"):
    """{point: [tables]} the arc needs next: the grid where a table has not run, then the
    candidates that the screen picks, each with the tables it picks there; with midpoints
    "all", every candidate with every table. The grid goes first, because the start rule
    reads it."""
    found = {point: list(TABLES) for point in grid(arc) if not everywhere(arc, point)}
    if found:
        return found
    if midpoints == "all":
        return {point: list(TABLES) for point in refine.candidates(arc.index_1, arc.index_2)
                if not everywhere(arc, point)}
    picked = refine.screen(arc.index_1, arc.index_2, arc_tables(arc, cell), floor(cell))
    return {point: [table for table in tables if table not in available(arc, point)]
            for point, tables in picked.items() if set(tables) - set(available(arc, point))}


# ---- second start ------------------------------------------------------------

def slower_starts(values, edge, names):
    """The starts of an edge that a point's values name slower than the others by more than
    START_EQUAL_PS, for delay or slew; None where a start did not run there."""
    found = set()
    for figure in ("delay", "slew"):
        keys = [f"{figure}_{edge}_{name}" for name in names]
        if values is None or any(key not in values for key in keys):
            return None
        runs = [values[key] for key in keys]
        if max(runs) - min(runs) > START_EQUAL_PS * 1e-12:
            found.add(names[runs.index(max(runs))])
    return found


def bounding(index, value):
    """The index values around a value: itself on the index, else the two on either side."""
    if value in index:
        return [value]
    at, _ = interp.interval(index, value, "base index")
    return [index[at], index[at + 1]]


def rule_starts(arc, number, point, edge, names):
    """The starts an edge runs at a point, of its vector's starts `names`. A point of the base
    grid runs them all. Elsewhere the base points around it, the corners of the base grid cell
    that holds it, decide: where every corner names the same start slower, or none, for delay
    and slew, that start alone runs (the first where none is named); where they name different
    starts, even by a little (finding T3: a slew 1.6% apart inside a cell whose corners
    differed by -0.18 and +0.18 ps), or a corner did not run them all, every start runs."""
    if len(names) < 2 or (point[0] in arc.base_1 and point[1] in arc.base_2):
        return list(names)
    try:
        corners = [(x, y) for x in bounding(arc.base_1, point[0]) for y in bounding(arc.base_2, point[1])]
    except KuvasError:
        return list(names)
    named = set()
    for corner in corners:
        found = slower_starts(arc.simulated[number].get(corner), edge, names)
        if found is None:
            return list(names)
        named |= found
    if len(named) > 1:
        return list(names)
    return [named.pop() if named else names[0]]


def grow(cell, arc, midpoints="screen"):
    """Grow the arc's indices at simulated candidates that miss. Returns True when the arc is
    done: its grid simulated, no simulated candidate missing and nothing more wanted.

    Every missed table is read by the screen at its own candidate, and the lowest reading is
    kept in cell.midpoints. With midpoints "all" every candidate is simulated, and the misses
    that the screen would not have simulated, or whose table it would not have picked, are
    kept there for the study."""
    if any(not everywhere(arc, point) for point in grid(arc)):
        return False
    missed = misses(arc, cell)
    record = cell.midpoints
    tables = arc_tables(arc, cell)
    if midpoints == "all":
        screened = refine.screen(arc.index_1, arc.index_2, tables, floor(cell))
        record["candidates"] += len(refine.candidates(arc.index_1, arc.index_2))
        record["screened"] += len(screened)
        record["missed"] += len({(x, y) for x, y, _, _ in missed})
        record["skipped"] += [
            {"arc": arc.label, "slew": x, "load": y, "table": table, "error_ps": error * cell.time / 1e-12,
             "error_pct": 100 * error / abs(worst(arc, cell, (x, y))[table])}
            for x, y, table, error in missed if table not in screened.get((x, y), ())]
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


def plans(cell, arcs, midpoints="screen", starts="rule"):
    """{sweep: (arc, state number, {point: {edge: [start names]}})} of the runs the arcs want
    next, each edge at most once. With starts "rule" a point runs the edges of the tables it
    is wanted for, from the starts that rule_starts chooses. With "study" it runs both edges
    from every start, and cell.study counts the runs the rule would have made."""
    found = {}
    for arc in arcs:
        asked = wanted(arc, cell, midpoints)
        if starts == "study":
            # a candidate that joined the grid ran both edges already, but the rule runs its other edge now
            for point, tables in ({point: TABLES for point in grid(arc)} | asked).items():
                for number in range(len(arc.states)):
                    count_rule(cell, arc, number, point, {edge_of(arc, number, table) for table in tables})
        for point, tables in asked.items():
            for number, (side, _) in enumerate(arc.states):
                sweep = sweep_key(arc.related, arc.pin, side)
                store = arc.simulated[number]
                _, named = state_starts(cell, arc, number)
                chosen = set(EDGES) if starts == "study" else {edge_of(arc, number, table) for table in tables}
                edges = [edge for edge in EDGES if edge in chosen and not ran(store.get(point), edge)]
                if not edges:
                    continue
                plan = found.setdefault(sweep, (arc, number, {}))[2].setdefault(point, {})
                for edge in edges:
                    names = [name for name, _ in named[edge]]
                    plan[edge] = names if starts == "study" else rule_starts(arc, number, point, edge, names)
    return found


def count_rule(cell, arc, number, point, edges):
    """Count in cell.study the runs that the rule makes for edges of one state at a point, each
    point, state and edge once."""
    _, named = state_starts(cell, arc, number)
    sweep = sweep_key(arc.related, arc.pin, arc.states[number][0])
    for edge in sorted(edges):
        if (sweep, point, edge) not in cell.study["wanted"]:
            cell.study["wanted"].add((sweep, point, edge))
            cell.study["transients"] += len(rule_starts(arc, number, point, edge, [name for name, _ in named[edge]]))


def narrowed(values, edge, names):
    """A point's values with one edge's delay and slew taken from the starts `names` alone."""
    values = dict(values)
    for figure in ("delay", "slew"):
        found = {name: values[f"{figure}_{edge}_{name}"] for name in names}
        slower = max(found, key=found.get)
        values[f"{figure}_{edge}"], values[f"start_{figure}_{edge}"] = found[slower], slower
    values[f"split_{edge}"] = int(values[f"start_delay_{edge}"] != values[f"start_slew_{edge}"])
    return totals(values)


def refinement(cell, arcs, midpoints="screen", starts="rule"):
    """The rounds of one group of arcs: a flow that yields [(cell, deck)] and takes back their
    results. One deck per sweep and round holds the runs that every arc of it still wants."""
    for round_number in range(MOST_DECKS):
        live = [arc for arc in arcs if not arc.failed and not arc.done]
        if not live:
            return
        # A sweep that ngspice could not run at some point goes again, whole, with the next setting,
        # so that every table of a side state comes from one setting.
        todo = list(plans(cell, live, midpoints, starts).values())
        failed = {}
        while todo:
            jobs = []
            for arc, number, plan in todo:
                sweep = sweep_key(arc.related, arc.pin, arc.states[number][0])
                setting = cell.sweep_settings.get(sweep, "plain")
                points = list(plan)
                jobs.append((arc, number, plan, sweep, setting,
                             arc_deck(cell, arc, number, points, setting=setting, plan=plan)))
            results = yield [(cell, deck) for *_, deck in jobs]
            todo = []
            for arc, number, plan, sweep, setting, deck in jobs:
                outcomes = list(zip(plan, results[deck.key]))
                store = arc.simulated[number]
                # a point counts once, though its edges may run in decks of their own
                cell.points += sum(outcome.ran and point not in store for point, outcome in outcomes)
                cell.transients += sum(len(starts) for point, outcome in outcomes if outcome.ran
                                       for starts in plan[point].values())
                cell.rounds = max(cell.rounds, round_number + 1)
                later = later_setting(setting)
                if later and any(not outcome.ok and simulator_failure(outcome.reason) for _, outcome in outcomes):
                    cell.sweep_settings[sweep] = later
                    again = {point: {edge: values[f"starts_{edge}"] for edge in EDGES if ran(values, edge)}
                             for point, values in store.items()}
                    for point, edges in plan.items():
                        again.setdefault(point, {}).update(edges)
                    store.clear()
                    cell.retried["arcs"] += len(again)
                    todo.append((arc, number, again))
                    continue
                for point, outcome in outcomes:
                    if not outcome.ok:
                        failed.setdefault(id(store), f"{arc.related}->{arc.pin} state {arc.states[number][0]} "
                                                     f"at slew {point[0]} load {point[1]} ({setting}): {outcome.reason}")
                        store[point] = {}
                        continue
                    values = totals(store.get(point, {}) | outcome.values)
                    if starts == "study":
                        # the tables take the rule's starts; every start stays beside them
                        _, named = state_starts(cell, arc, number)
                        for edge in plan[point]:
                            values = narrowed(values, edge, rule_starts(arc, number, point, edge,
                                                                        [name for name, _ in named[edge]]))
                    store[point] = values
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
    """The deck of one pin and side state, with simulator setting `setting`: a rising and a
    falling edge of the pin, each from the held levels of its starting vector."""
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports)
    first = cell.facts["arcs"][0]
    slew = first["index_1"][len(first["index_1"]) // 2] * cell.time
    load = first["index_2"][len(first["index_2"]) // 2] * cell.load
    window = slew / 0.8 + 20 * load * cell.resistance() + 100e-12
    state = sorted((other, f"{cell.vdd * level:g}") for other, level in side.items())
    side_text = " ".join(f"{other}={level}" for other, level in sorted(side.items())) or "none"
    held = [cell.ranges[bits(side | {pin: level}, cell.inputs)]["held"] for level in (0, 1)]
    return engine.render(
        "capacitance.sp.j2", f"{cell.corner}/{cell.name}/capacitance/{pin}/{side_text}", ("cap",), 2,
        [cell.netlist, cell.model], fold=fold_capacitance, pin=pin, state=state, outputs=cell.outputs, ports=ports,
        input=f"pin_{pin.lower()}", free=cell.nodes, table=[[engine.control_word(start[node]) for start in held]
                                                             for node in cell.nodes],
        slew=engine.spice_number(slew), load=engine.spice_number(load), t1=engine.spice_number(START),
        window=engine.spice_number(window), step=engine.spice_number((slew / 0.8 + window) / 100),
        options=dict(SETTINGS)[setting], **cell.common())


def fold_capacitance(runs):
    """One point from the rising and the falling run of a capacitance deck."""
    if len(runs) != 2:
        raise KuvasError(f"a capacitance deck gave {len(runs)} runs, 2 expected")
    failed = next(((edge, run) for edge, run in zip(("rising", "falling"), runs) if not run.ok), None)
    if failed:
        edge, run = failed
        return [engine.Point(False, {}, f"{edge} edge: {run.reason}" if any(run.ran for run in runs) else run.reason)]
    return [engine.Point(True, {"cap_rise": runs[0].values["cap"], "cap_fall": runs[1].values["cap"]})]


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
    """Node levels, truth tables and arcs of the cells; run([(cell, deck)]) gives {key: [Point]}.
    The cells' flows go round by round together, so each round is one call of run."""
    flows = {id(cell): truth(cell) for cell in cells}
    asked = {}
    for key, flow in list(flows.items()):
        try:
            asked[key] = next(flow)
        except StopIteration:
            del flows[key]
    while asked:
        results = run([pair for pairs in asked.values() for pair in pairs])
        for key in list(asked):
            try:
                asked[key] = flows[key].send(results)
            except StopIteration:
                del asked[key]


def truth(cell):
    """The cell's operating points, node levels, truth table and arcs: a flow like capacitance()."""
    decks = truth_decks(cell)
    results = yield [(cell, deck) for deck in decks]
    read_operating(cell, [results[deck.key] for deck in decks])
    yield from node_levels(cell)
    if cell.failures:
        return
    read_truth(cell)
    if not cell.failures:
        plan_arcs(cell)


def drive(flow, run):
    """Run a flow to its end with run(what it asks for) serving each of its rounds in turn, and
    return what the flow returns."""
    try:
        pairs = next(flow)
        while True:
            pairs = flow.send(run(pairs))
    except StopIteration as done:
        return done.value


def owner(name):
    """corner/cell of a deck name."""
    return "/".join(name.split("/")[:2])


def arc_deck_name(name):
    return name.split("/")[2] not in ("truth", "capacitance", "levels", "sigma")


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


def characterise(cells, cache_root, run_root, costs, midpoints="screen", history=None, workers=None, after=None,
                 starts="rule"):
    """Run every deck of the cells in one pool. Each cell's truth table comes first; then its pin
    capacitance and each group of arcs that share sweeps go on by themselves, so a deck starts
    as soon as the decks it needs are done. The cells may be of several corners. after(cell), where
    given, is a flow that runs once every arc of the cell is done, or None."""
    caches = {id(cell): engine.Cache(Path(cache_root) / cell.corner / cell.name) for cell in cells}
    # Sigma decks keep a cache of their own, so a build without them prunes none.
    own = {}

    def cache_of(cell, deck):
        if deck.name.split("/")[2] != "sigma":
            return caches[id(cell)]
        return own.setdefault(id(cell), engine.Cache(Path(cache_root) / cell.corner / cell.name / "sigma"))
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
            pool.submit([(cache_of(cell, deck), deck) for cell, deck in pairs], advance, first)
        advance(None)

    def planned(cell):
        if cell.failures:
            return
        start(capacitance([cell]))
        groups = sweep_groups(cell)
        left = [len(groups)]

        def finished():
            left[0] -= 1
            if left[0] or not after or any(arc.failed for arc in cell.arcs):
                return
            flow = after(cell)
            if flow:
                start(flow)

        for arcs in groups:
            start(refinement(cell, arcs, midpoints, starts), finished)

    # A cell's truth table holds back all its other decks and costs little, so it goes first.
    for cell in cells:
        start(truth(cell), lambda cell=cell: planned(cell), first=True)
    pool.drain()

    for cell in cells:
        cell.failures += [arc.failed for arc in cell.arcs if arc.failed]
    for cache in list(caches.values()) + list(own.values()):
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
    parser.add_argument("--starts", choices=STARTS, default="rule",
                        help="rule: a second start off the base grid only where it matters; study: every start "
                             "of both edges at every point, the tables from the rule's starts")
    parser.add_argument("--sigma", nargs="*", default=[], metavar="CELL",
                        help="cells that get moment tables at the aged corners")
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
            "points": cell.points, "transients": cell.transients, "entries": entries(cell),
            "sweeps": len(cell.sweeps), "rounds": cell.rounds,
            "operating_points": dict(Counter(setting for setting, _ in cell.operating.values())),
            "retried_points": cell.retried,
            "settings": {" ".join(map(str, sweep)) if isinstance(sweep, tuple) else sweep: setting
                         for sweep, setting in cell.sweep_settings.items()},
            "arcs": {arc.label: [len(arc.index_1), len(arc.index_2)] for arc in cell.arcs},
            "midpoints": cell.midpoints, "starts": start_record(cell), "levels": level_record(cell),
            "sigma": cell.sigma}


def level_record(cell):
    """Held levels of every vector and the range of each floating node, as the status file keeps them."""
    record = {}
    for vector, entry in sorted(cell.ranges.items()):
        record["".join(map(str, vector))] = {
            "inputs": " ".join(cell.inputs), "held_by": cell.held_by.get(vector),
            "span_mV": round(1e3 * levels.span(entry["low"], entry["high"]), 3),
            "floating": {node: [round(entry["low"][node], 6), round(entry["held"][node], 6), round(entry["high"][node], 6)]
                         for node in entry["floating"]},
            "held": {node: round(volts, 6) for node, volts in sorted(entry["held"].items())}}
    return record


def start_record(cell):
    """How the starts of the cell's sweeps differ: states whose edges ran from two starts anywhere,
    the edges run, those whose delay and slew came from different starts, and the largest
    difference between starts."""
    two, split, points, edges, largest = 0, 0, 0, 0, None
    for (related, pin, side), store in cell.sweeps.items():
        if not store:
            continue
        two += any(len(values.get(f"starts_{edge}", ())) > 1 for values in store.values() for edge in EDGES)
        for point, values in store.items():
            points += 1
            edges += sum(ran(values, edge) for edge in EDGES)
            split += int(values.get("split", 0))
            if largest is None or values.get("spread", 0) > largest["spread"]:
                largest = {"arc": f"{related}->{pin}", "side": dict(side), "slew": point[0], "load": point[1],
                           "spread": values.get("spread", 0)}
    return {"sweeps": len(cell.sweeps), "two_starts": two, "points": points, "edges": edges, "split": split,
            "largest": largest}


def command(args):
    from kuvas import sigma, startstudy

    library = read_library(args.library)
    facts = load_facts(args.facts)
    unknown = sorted(set(args.sigma) - set(args.cells))
    if unknown:
        raise KuvasError(f"--sigma names cells that are not characterised here: {', '.join(unknown)}")
    profile = ageing.load_profile(args.profile or library["profile"])
    cells, comments, history = [], {}, {}
    for name in args.corners:
        corner = library.get("corner", {}).get(name)
        if corner is None:
            raise KuvasError(f"corner {name} is not in {args.library}")
        text = liberty.corner_comment(name, args.profile, library, corner)
        for cell in args.cells:
            comments[(name, cell)] = f"{text}; {sigma.comment(profile, cell in args.sigma)}" if corner["aged"] else text
        cells += [prepare(cell, name, corner, facts, args.netlists) for cell in args.cells]
        history |= last_rates(Path(args.out) / name / "costs.json")
    costs, started = [], time.time()
    run_root = Path(args.run) / "cells"
    engine.clear_run_folders(run_root)

    def after(cell):
        aged = library["corner"][cell.corner]["aged"]
        return sigma.flow(cell, profile) if aged and cell.name in args.sigma and ageing.has_sigma(profile) else None

    pool = characterise(cells, args.cache, run_root, costs, args.midpoints, history, after=after, starts=args.starts)
    wall = time.time() - started
    for cell in cells:
        out = Path(args.out) / cell.corner
        out.mkdir(parents=True, exist_ok=True)
        target, status = out / f"{cell.name}.lib", out / f"{cell.name}.status.json"
        target.unlink(missing_ok=True)
        if not cell.failures:
            liberty.write_cell(target, cell_model(cell), comments[(cell.corner, cell.name)])
        else:
            print(f"kuvas characterise: {cell.name} at {cell.corner} left out: {cell.failures[0]}")
        record = status_record(cell)
        if args.starts == "study" and not cell.failures:
            record["start_study"] = startstudy.changes(cell)
        status.write_text(json.dumps(record, indent=1) + "\n")
    known = rates(costs, history)
    for name in args.corners:
        report = {"corner": name, "corners": args.corners, "cells": args.cells, "wall_s": wall,
                  "workers": pool.workers, "midpoints": args.midpoints, "starts": args.starts,
                  "decks": [deck for deck in costs if deck["deck"].split("/")[0] == name],
                  "rates": {deck: pair for deck, pair in known.items() if deck.split("/")[0] == name}}
        (Path(args.out) / name / "costs.json").write_text(json.dumps(report) + "\n")
    return 0
