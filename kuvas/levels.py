# ------------------------------------------------------------------------------
# levels.py    Node levels of every input vector and their reachable ranges
# ------------------------------------------------------------------------------

from kuvas import KuvasError, engine

SPAN          = 0.020       # V; a vector whose nodes span less runs one start
AFTER         = 150e-12     # an entry's levels are read this long after its ramp
SETTLE        = 1e-9        # a first short hold from the guess, with small steps
HOLDS         = (1e-3, 10e-3)
HOLD_AGREES   = 0.001       # of VDD, between the two holds
HOLD_STEPS    = 1000        # largest step of a hold, as a share of its length
ENTRY_STEPS   = 200
PASSES        = 2
START         = 10e-12      # the ramp of an entry begins here


# ---- held levels -------------------------------------------------------------

def node_names(found):
    """Sorted nodes of an operating point's {"v(NODE)": volts}, less those sources drive."""
    return sorted(key[2:-1] for key in found if key.startswith("v("))


def free_nodes(names, inputs, elements=()):
    """The nodes a start sets: not those the deck's sources drive, nor the second node of a
    voltage source in the cell, because ngspice holds both nodes of a source at their .ic levels
    against each other and starts them off their levels."""
    driven = {"vdd", "vss"} | {f"pin_{pin.lower()}" for pin in inputs}
    driven |= {other for kind, _, other, _ in elements if kind == "source"}
    return [name for name in names if name not in driven]


def read_hold(vector, short, long, vdd, loose):
    """The range {"held", "low", "high"} of a vector from the levels after its two holds. Every
    node that the vector drives must agree between them; a node in `loose`, which it does not
    drive, takes both levels as its range."""
    if short.keys() != long.keys():
        raise KuvasError(f"hold of {vector}: the two holds read different nodes")
    for node in sorted(set(short) - set(loose)):
        if abs(long[node] - short[node]) > HOLD_AGREES * vdd:
            raise KuvasError(f"hold of {vector}: driven node {node} at {short[node]:.6g} V after {HOLDS[0] * 1e3:g} ms "
                             f"and {long[node]:.6g} V after {HOLDS[1] * 1e3:g} ms, more than {HOLD_AGREES:.1%} of VDD apart")
    loose = set(loose)
    return {"held": dict(long), "floating": sorted(loose),
            "low": {node: min(long[node], short[node]) if node in loose else long[node] for node in long},
            "high": {node: max(long[node], short[node]) if node in loose else long[node] for node in long}}


def settled(levels, loose=()):
    """The range of a vector held at one set of levels."""
    return {"held": dict(levels), "low": dict(levels), "high": dict(levels), "floating": sorted(loose)}


# ---- reachable ranges --------------------------------------------------------

def span(low, high):
    return max((high[node] - low[node] for node in low), default=0.0)


def starts(entry):
    """[(name, {node: volts})] an edge of this vector starts from: the held levels, or the lowest
    and the highest level of every node where its range spans SPAN or more."""
    if span(entry["low"], entry["high"]) < SPAN:
        return [("held", entry["held"])]
    return [("low", entry["low"]), ("high", entry["high"])]


def widen(entry, levels):
    """Widen the ranges of the vector's floating nodes by the levels an entry left."""
    for node, volts in levels.items():
        if node not in entry["held"]:
            raise KuvasError(f"an entry read node {node}, which the held levels lack")
    for node in entry["floating"]:
        entry["low"][node] = min(entry["low"][node], levels[node])
        entry["high"][node] = max(entry["high"][node], levels[node])


def reach(start):
    """The reachable range of every floating node of every vector: a flow that yields entry runs
    [(to vector, pin number, from vector, start name, start levels)] and takes back the levels
    each run left. Vectors are tuples of bits; each run flips one of them. start holds each
    vector's first range {"held", "low", "high", "floating"}. Returns the ranges after PASSES
    passes, each entering from the ranges of the pass before."""
    ranges = {vector: {key: (dict(value) if isinstance(value, dict) else list(value)) for key, value in entry.items()}
              for vector, entry in start.items()}
    for _ in range(PASSES):
        before = {vector: starts(entry) for vector, entry in ranges.items()}
        runs = []
        for vector in sorted(ranges):
            for number in range(len(vector)):
                neighbour = vector[:number] + (1 - vector[number],) + vector[number + 1:]
                if neighbour not in ranges:
                    raise KuvasError(f"vector {neighbour} has no held levels")
                runs += [(vector, number, neighbour, name, levels) for name, levels in before[neighbour]]
        results = yield runs
        if len(results) != len(runs):
            raise KuvasError(f"{len(results)} entry results for {len(runs)} runs")
        for (vector, *_), levels in zip(runs, results):
            widen(ranges[vector], levels)
    return ranges


def drive_reach(held, simulate):
    """reach(held) with simulate(runs) giving each run's levels."""
    flow = reach(held)
    try:
        runs = next(flow)
        while True:
            runs = flow.send(simulate(runs))
    except StopIteration as done:
        return done.value


# ---- decks -------------------------------------------------------------------

def level_deck(cell, purpose, nodes, table, runs, divisions, options):
    """A deck of runs, each from start levels table[start] on `nodes`, with each input going from
    its first to its second level: runs [(start, {pin: (from, to)}, ramp s, stop s)]. Each run
    prints every node's level at its stop."""
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports)
    columns = [[engine.control_word(start[node]) for start in table] for node in nodes]
    levels = {pin: ([engine.control_word(run[1][pin][0]) for run in runs],
                    [engine.control_word(run[1][pin][1]) for run in runs]) for pin in cell.inputs}
    return engine.render(
        "levels.sp.j2", f"{cell.corner}/{cell.name}/levels/{purpose}", [f"l{i}" for i in range(len(nodes))],
        len(runs), [cell.netlist, cell.model], purpose=purpose, inputs=cell.inputs, free=nodes, ports=ports,
        options=options, t1=engine.spice_number(START), table=columns, levels=levels,
        starts=[str(run[0]) for run in runs], ramps=[engine.spice_number(run[2]) for run in runs],
        stops=[engine.spice_number(run[3]) for run in runs], divisions=divisions, **cell.common())


def read_levels(point, nodes):
    return {node: point.values[f"l{i}"] for i, node in enumerate(nodes)}


def pin_levels(cell, vector):
    return {f"pin_{pin.lower()}": cell.vdd * bit for pin, bit in zip(cell.inputs, vector)}


def hold_deck(cell, vectors, nodes, guesses, options, lengths=HOLDS):
    """Holds of each vector, one of each length, from the guessed levels."""
    table = [guesses[vector] for vector in vectors]
    runs = []
    for number, vector in enumerate(vectors):
        still = {pin: (cell.vdd * bit, cell.vdd * bit) for pin, bit in zip(cell.inputs, vector)}
        runs += [(number, still, 1e-12, length) for length in lengths]
    name = ("hold" if lengths == HOLDS else "settle") + "".join(f"/{''.join(map(str, vector))}" for vector in vectors)
    return level_deck(cell, name, nodes, table, runs, HOLD_STEPS, options)


def hold(cell, vector, nodes, guess, options, elements):
    """The range of a vector held in transients from the guessed levels: a flow that yields [deck]
    and takes back {key: [Point]}. A shunted guess is no start of the unshunted circuit, and its
    first femtoseconds need steps that a hold's step limit refuses, so a short hold with small
    steps goes first, then the holds of HOLDS from where it left the nodes. A failed run raises."""
    named = dict(zip(cell.inputs, vector))
    settle = hold_deck(cell, [vector], nodes, {vector: guess}, options, (SETTLE,))
    results = yield [settle]
    (point,) = results[settle.key]
    if not point.ok:
        raise KuvasError(f"settling hold of {named}: {point.reason}")
    deck = hold_deck(cell, [vector], nodes, {vector: read_levels(point, nodes)}, options)
    results = yield [deck]
    short, long = results[deck.key]
    failed = next((point for point in (short, long) if not point.ok), None)
    if failed:
        raise KuvasError(f"hold of {named}: {failed.reason}")
    ended = read_levels(long, nodes)
    return read_hold(named, read_levels(short, nodes), ended, cell.vdd, loose(cell, elements, vector, ended))


def together(flows):
    """Flows {name: flow}, each yielding [deck] and taking back {key: [Point]}, run round by round
    as one such flow. It returns {name: what the flow returned, or the KuvasError it raised}."""
    found, asked = {}, {}
    for name, flow in flows.items():
        asked[name] = next(flow)
    while asked:
        results = yield [deck for decks in asked.values() for deck in decks]
        for name in list(asked):
            try:
                asked[name] = flows[name].send(results)
            except StopIteration as done:
                found[name] = done.value
                del asked[name]
            except KuvasError as error:
                found[name] = error
                del asked[name]
    return found


def entry_deck(cell, runs, nodes, ramp, number, options):
    """Entry runs of reach() as a deck: the flipped pin moves over one ramp, and the levels are
    read AFTER the ramp's end."""
    table, rows = [], []
    for index, (vector, pin, neighbour, _, levels) in enumerate(runs):
        table.append(levels)
        moves = {name: (cell.vdd * neighbour[i], cell.vdd * vector[i]) for i, name in enumerate(cell.inputs)}
        rows.append((index, moves, ramp, START + ramp + AFTER))
    return level_deck(cell, f"entry{number}", nodes, table, rows, ENTRY_STEPS, options)


# ---- which nodes a vector drives ---------------------------------------------

def circuit(text, cell, ports):
    """The cell's conducting elements, flattened as ngspice names their nodes under instance X1:
    [(kind, node, node, gate)] with kind "wire" (resistor), "source" (voltage source, whose second
    node follows its first and whose value is the last field) or the model of a transistor, whose
    gate is the last field. ports maps the cell's ports to the deck's nodes."""
    from kuvas.netlist import _joined, _statements, _subcircuits
    blocks = _subcircuits("cell netlist", text.splitlines())
    named, ports_of = {}, {}
    for name, lines in blocks.items():
        statements = _statements(lines)
        named[name.lower()] = [_joined(statement) for statement in statements[1:-1]]
        # ports can go on + lines of the header
        ports_of[name.lower()] = [word.lower() for word in _joined(statements[0]).split()[2:]]
    if cell.lower() not in named:
        raise KuvasError(f"netlist has no subcircuit {cell}")
    elements = []

    def walk(name, prefix, outside):
        formal = ports_of[name]

        def node(word):
            word = word.lower()
            return outside[word] if word in outside else f"{prefix}{word}" if word != "0" else "0"

        outside = dict(zip(formal, outside))
        for statement in named[name]:
            words = statement.split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].lower()
            if kind in "rv":
                if kind == "r":
                    elements.append(("wire", node(words[1]), node(words[2]), None))
                else:
                    try:
                        value = float(words[-1])
                    except ValueError:
                        raise KuvasError(f"netlist: voltage source {words[0]} has no DC value")
                    elements.append(("source", node(words[1]), node(words[2]), value))
            elif kind in "mn" and len(words) > 5:
                elements.append((words[5].lower(), node(words[1]), node(words[3]), node(words[2])))
            elif kind == "x":
                inner = words[-1].lower()
                if inner not in named:
                    raise KuvasError(f"netlist: instance {words[0]} of unknown subcircuit {words[-1]}")
                walk(inner, f"{prefix}{words[0].lower()}.", [node(word) for word in words[1:-1]])

    lowered = {port.lower(): node.lower() for port, node in ports.items()}
    walk(cell.lower(), "x1.", [lowered[port] for port in ports_of[cell.lower()]])
    return elements


def loose(cell, elements, vector, held):
    """The nodes of held ({node: volts}) that float in a vector of the cell's inputs."""
    every = held | {"vdd": cell.vdd, "vss": 0.0} | pin_levels(cell, vector)
    sources = ["vdd", "vss"] + [f"pin_{pin.lower()}" for pin in cell.inputs]
    return [node for node in floating(elements, every, sources, cell.vdd) if node in held]


def netlist_nodes(cell, elements):
    """The nodes a start sets, from the cell's conducting elements alone."""
    names = {node for kind, one, other, gate in elements
             for node in ((one, other) if kind in ("wire", "source") else (one, other, gate))}
    return free_nodes(sorted(names - {"0"}), cell.inputs, elements)


def floating(elements, levels, sources, vdd):
    """Nodes with no conducting path to a source: resistors and voltage sources conduct, and a
    transistor conducts where its gate is more than VDD/2 past its source (levels {node: volts}
    of every node)."""
    parent, levels = {}, dict(levels)
    for kind, one, other, value in elements:
        if kind == "source" and other not in levels and one in levels:
            levels[other] = levels[one] - value

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for kind, one, other, gate in elements:
        if kind not in ("wire", "source"):
            try:
                low, high, control = min(levels[one], levels[other]), max(levels[one], levels[other]), levels[gate]
            except KeyError as missing:
                raise KuvasError(f"no level of node {missing} to tell whether its transistor conducts")
            if ("pmos" in kind and high - control <= vdd / 2) or ("pmos" not in kind and control - low <= vdd / 2):
                root(one), root(other)
                continue
        parent[root(one)] = root(other)
    driven = {root(source) for source in sources if source in parent}
    return sorted(node for node in parent if root(node) not in driven)
