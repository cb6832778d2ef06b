# ------------------------------------------------------------------------------
# path.py    Decoder worst path: OpenSTA against a path deck
# ------------------------------------------------------------------------------

import csv
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from kuvas import KuvasError, characterise, engine, logic
from kuvas.liberty import library_name
from kuvas.library import read_library
from kuvas.rst import table as rst_table

ROOT          = Path(__file__).resolve().parent.parent
PATH_TCL      = ROOT / "sta" / "path.tcl"
BOUND_PCT     = 10.0        # timed path against the path deck
SHIFT_BOUND   = 4.0         # decoder shift figure, in tolerances of the aged path
SHIFT_SHARE   = 0.1         # that tolerance, as a share of the aged delay
INPUT_SLEW    = 20.0        # ps, as sta/kuvas.tcl sets it
OUTPUT_LOAD   = 2.88        # fF, as sta/kuvas.tcl sets it
SETTLE        = 300e-12     # s before the edge
WINDOW        = 700e-12     # s after the edge's ramp
STEP          = 0.5e-12     # s, largest time step of the path deck
MOST_VECTORS  = 1 << 16     # levels of the other inputs tried by the sensitisation
SUPPLIES      = {"VDD": "vdd", "VSS": "vss"}


# ---- mapped netlist ----------------------------------------------------------

@dataclass
class Instance:
    name:  str
    cell:  str
    pins:  dict                   # pin -> net


@dataclass
class Design:
    top:        str
    inputs:     list
    outputs:    list
    instances:  list
    aliases:    dict = field(default_factory=dict)    # net -> net or constant it is assigned from

    def net(self, name):
        seen = set()
        while name in self.aliases and name not in seen:
            seen.add(name)
            name = self.aliases[name]
        return name


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"
CONSTANT   = r"1'[bh][01]"


def _net_name(text, where):
    text = text.strip()
    if re.fullmatch(CONSTANT, text):
        return text[-1]
    if not re.fullmatch(IDENTIFIER, text):
        raise KuvasError(f"{where}: net {text!r} is not a net name, bit or constant")
    return re.sub(r"\s+", "", text.lstrip("\\"))


def _bits(declaration, where):
    found = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?(.+)", declaration.strip(), re.S)
    names = [name.strip() for name in found.group(3).split(",")]
    if found.group(1) is None:
        return names
    high, low = int(found.group(1)), int(found.group(2))
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for name in names for bit in range(high, low + step, step)]


def read_mapped(path, cells=None):
    """The Design of a Yosys netlist (write_verilog -noattr). With cells, a cell the library lacks fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KuvasError(f"can't read mapped netlist {path}: {error}")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise KuvasError(f"mapped netlist {path} holds {len(modules)} modules, not one")
    top, body = modules[0]
    design = Design(top, [], [], [])
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        where = f"mapped netlist {path}: {statement[:80]!r}"
        kind = statement.split()[0]
        if kind in ("input", "output"):
            (design.inputs if kind == "input" else design.outputs).extend(
                _bits(statement[len(kind):].replace("wire", ""), where))
        elif kind == "wire":
            continue
        elif kind == "assign":
            found = re.fullmatch(r"assign (.+?) = (.+)", statement)
            if not found:
                raise KuvasError(f"{where}: can't read the assignment")
            design.aliases[_net_name(found.group(1), where)] = _net_name(found.group(2), where)
        else:
            found = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
            if not found:
                raise KuvasError(f"{where}: not a cell instance this reader knows")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", found.group(3)):
                pins[pin] = _net_name(net, where)
            if not pins:
                raise KuvasError(f"{where}: the instance connects no pin by name")
            design.instances.append(Instance(found.group(2).lstrip("\\"), found.group(1), pins))
    if not design.instances:
        raise KuvasError(f"mapped netlist {path} holds no cell instance")
    if cells is not None:
        missing = sorted({instance.cell for instance in design.instances if instance.cell not in cells})
        if missing:
            raise KuvasError(f"mapped netlist {path} uses {', '.join(missing)}, which the library does not hold")
    return design


# ---- library -----------------------------------------------------------------

@dataclass
class LibraryFacts:
    path:       Path
    cells:      dict           # cell -> {"inputs": [pin], "outputs": {pin: function}}
    header:     dict           # library attributes, unquoted


def read_library_facts(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise KuvasError(f"can't read library {path}: {error}")
    header = {str(attribute.name): attribute.value if isinstance(attribute.value, list)
              else str(attribute.value).strip('"') for attribute in library.attributes}
    cells = {}
    for cell in library.get_groups("cell"):
        inputs, outputs = [], {}
        for pin in cell.get_groups("pin"):
            name, direction = str(pin.args[0]).strip('"'), str(pin["direction"]).strip('"')
            if direction == "input":
                inputs.append(name)
            elif direction == "output":
                if pin["function"] is None:
                    raise KuvasError(f"library {path}: output {name} of {cell.args[0]} has no function")
                outputs[name] = str(pin["function"]).strip('"')
        cells[str(cell.args[0])] = {"inputs": inputs, "outputs": outputs}
    if not cells:
        raise KuvasError(f"library {path} holds no cell")
    return LibraryFacts(Path(path), cells, header)


# ---- OpenSTA -----------------------------------------------------------------

@dataclass
class Stage:
    instance:   str
    cell:       str
    input:      str            # pin names
    output:     str
    input_edge: str            # rise or fall
    edge:       str            # of the output
    input_slew: float          # ps
    slew:       float
    delay:      float
    load:       float          # fF, the output net's load as OpenSTA timed it


@dataclass
class TimedPath:
    start:      str
    start_edge: str
    end:        str
    end_edge:   str
    arrival:    float
    stages:     list

    def narrowing(self):
        """KUVAS_PATH of sta/path.tcl that times this path alone."""
        spec = [f"{self.start_edge}_from", self.start]
        for stage in self.stages:
            spec += [f"{stage.input_edge}_through", f"{stage.instance}/{stage.input}",
                     f"{stage.edge}_through", f"{stage.instance}/{stage.output}"]
        spec += [f"{self.end_edge}_to", self.end]
        return " ".join(spec)

    def pins(self):
        return [self.start] + [f"{stage.instance}/{pin}" for stage in self.stages
                               for pin in (stage.input, stage.output)] + [self.end]


EDGES    = {"^": "rise", "v": "fall"}
NUMBER   = r"-?\d+(?:\.\d+)?"
PIN_LINE = re.compile(rf"^\s*(?:(?P<cap>{NUMBER})\s+)?(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+"
                      rf"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<kind>[^)]+)\)\s*$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[v^]\s+input external delay\s*$")
ARRIVAL  = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$", re.M)


def parse_report(text, where):
    """The TimedPath of report_checks -format full -fields {input_pins slew cap} for one path."""
    starts = re.findall(r"^Startpoint: (\S+) \(input port\)", text, re.M)
    ends = re.findall(r"^Endpoint: (\S+) \(output port\)", text, re.M)
    for name, found in (("Startpoint", starts), ("Endpoint", ends)):
        if len(found) != 1:
            raise KuvasError(f"{where}: OpenSTA's report holds {len(found)} '{name}: ... port' lines, not one")
    header = re.search(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*\n-+\n", text, re.M)
    if not header:
        raise KuvasError(f"{where}: OpenSTA's report has no path table (Cap Slew Delay Time Description)")
    body = text[header.end():]
    closing = ARRIVAL.search(body)
    if not closing:
        raise KuvasError(f"{where}: OpenSTA's path table ends without its data arrival time")
    lines = [line for line in body[:closing.start()].split("\n") if line.strip()]
    pins = []
    for line in lines:
        found = PIN_LINE.match(line)
        if found:
            pins.append(found)
        elif not EXTERNAL.match(line):
            raise KuvasError(f"{where}: can't read OpenSTA path line {line.strip()!r}")
    if len(pins) < 4 or len(pins) % 2:
        raise KuvasError(f"{where}: OpenSTA's path holds {len(pins)} pin lines, not ports and whole stages")
    first, last = pins[0], pins[-1]
    if (first["kind"], first["pin"], last["kind"], last["pin"]) != ("in", starts[0], "out", ends[0]):
        raise KuvasError(f"{where}: the path table does not run from {starts[0]} (in) to {ends[0]} (out)")
    stages = []
    for entry, exit in zip(pins[1:-1:2], pins[2:-1:2]):
        instance, _, pin_in = entry["pin"].rpartition("/")
        name, _, pin_out = exit["pin"].rpartition("/")
        if not instance or instance != name or entry["kind"] != exit["kind"] or exit["cap"] is None:
            raise KuvasError(f"{where}: lines {entry['pin']} and {exit['pin']} are not one cell's input and output")
        stages.append(Stage(instance, exit["kind"], pin_in, pin_out, EDGES[entry["edge"]], EDGES[exit["edge"]],
                            float(entry["slew"]), float(exit["slew"]), float(exit["delay"]), float(exit["cap"])))
    return TimedPath(starts[0], EDGES[first["edge"]], ends[0], EDGES[last["edge"]],
                     float(closing.group(1)), stages)


def run_sta(liberty, netlist, top, narrowing="", where=None):
    """TimedPath of the worst path, or of the path that narrowing names, as OpenSTA times it.

    liberty is one library or a list of them."""
    libraries = [Path(path) for path in (liberty if isinstance(liberty, (list, tuple)) else [liberty])]
    where = where or f"OpenSTA on {Path(netlist).name} with {', '.join(path.name for path in libraries)}"
    environment = dict(os.environ, LIBERTY=" ".join(str(path) for path in libraries), NETLIST=str(netlist),
                       TOP=top, KUVAS_PATH=narrowing)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(PATH_TCL)], capture_output=True,
                              text=True, env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise KuvasError(f"{where}: OpenSTA can't be run: {error}")
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^(Error|kuvas: error)", output, re.M):
        raise KuvasError(f"{where}: OpenSTA failed:\n{output.strip()[-1500:]}")
    return parse_report(output, where)


# ---- logic and sensitisation -------------------------------------------------

def evaluate(design, functions, levels):
    """{net: 0/1} of every net for input levels {input: 0/1}; functions as read_library_facts gives."""
    values = dict(levels)
    values.update({"0": 0, "1": 1})
    waiting = list(design.instances)
    while waiting:
        later = []
        for instance in waiting:
            cell = functions[instance.cell]
            inputs = {pin: design.net(instance.pins.get(pin, "")) for pin in cell["inputs"]}
            unconnected = [pin for pin, net in inputs.items() if not net]
            if unconnected:
                raise KuvasError(f"instance {instance.name} ({instance.cell}) leaves input {unconnected[0]} open")
            if not all(net in values for net in inputs.values()):
                later.append(instance)
                continue
            vector = {pin: values[net] for pin, net in inputs.items()}
            for pin, function in cell["outputs"].items():
                if pin in instance.pins:
                    values[design.net(instance.pins[pin])] = logic.parse(function)(vector)
        if len(later) == len(waiting):
            raise KuvasError(f"instances {', '.join(item.name for item in later[:4])} have inputs no input or "
                             f"cell drives, or a loop")
        waiting = later
    for net, source in design.aliases.items():
        values.setdefault(net, values.get(design.net(source)))
    return values


def path_nets(design, path):
    """Nets of the path's start port and of each stage's output, checked against the netlist."""
    instances = {instance.name: instance for instance in design.instances}
    nets = [design.net(path.start)]
    for stage in path.stages:
        instance = instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise KuvasError(f"path stage {stage.instance} ({stage.cell}) is not an instance of {design.top}")
        if design.net(instance.pins.get(stage.input, "")) != nets[-1]:
            raise KuvasError(f"path stage {stage.instance}: pin {stage.input} is not on net {nets[-1]}")
        nets.append(design.net(instance.pins.get(stage.output, "")))
    if nets[-1] != design.net(path.end):
        raise KuvasError(f"the path's last stage does not drive {path.end}")
    return nets


def check_sensitised(design, functions, path, held):
    """Raise unless, with the other inputs at `held`, the start edge moves every net of the path the way OpenSTA has it."""
    nets = path_nets(design, path)
    before_level = 0 if path.start_edge == "rise" else 1
    before = evaluate(design, functions, held | {path.start: before_level})
    after = evaluate(design, functions, held | {path.start: 1 - before_level})
    edges = [path.start_edge] + [stage.edge for stage in path.stages]
    names = [path.start] + [f"{stage.instance}/{stage.output}" for stage in path.stages]
    for net, edge, name in zip(nets, edges, names):
        wanted = (0, 1) if edge == "rise" else (1, 0)
        if (before[net], after[net]) != wanted:
            levels = " ".join(f"{pin}={level}" for pin, level in sorted(held.items()))
            raise KuvasError(f"with {levels}, {name} goes {before[net]} to {after[net]}, "
                             f"not the {edge} of the timed path")
    return before, after


def sensitise(design, functions, path):
    """Levels {input: 0/1} of the other inputs under which every stage of the path switches; the first in count order."""
    others = [name for name in design.inputs if name != path.start]
    if path.start not in design.inputs:
        raise KuvasError(f"path start {path.start} is not an input of {design.top}")
    if 1 << len(others) > MOST_VECTORS:
        raise KuvasError(f"{design.top} has {len(others)} other inputs, more than the sensitisation tries")
    for bits in itertools.product((0, 1), repeat=len(others)):
        held = dict(zip(others, bits))
        try:
            check_sensitised(design, functions, path, held)
        except KuvasError:
            continue
        return held
    raise KuvasError(f"no level of the other inputs of {design.top} makes every stage of the path from "
                     f"{path.start} to {path.end} switch")


# ---- path deck ---------------------------------------------------------------

def spice_node(net):
    return "n_" + re.sub(r"\W", "_", net)


@dataclass
class Corner:
    name:     str
    process:  str
    vdd:      float
    temp:     float


def threshold(header, key, vdd):
    try:
        return float(header[key]) / 100 * vdd
    except (KeyError, ValueError):
        raise KuvasError(f"library header has no readable {key}")


def path_deck(design, library, path, held, corner, netlists, setting="plain"):
    """The deck of the mapped design with the path's start driven and the other inputs held."""
    nets = path_nets(design, path)
    before, after = check_sensitised(design, library.cells, path, held)
    before_level = before[design.net(path.start)]
    vdd, header = corner.vdd, library.header
    time_unit = characteristic_time(header)

    # nets, instances and their cell files
    all_nets = sorted({design.net(net) for instance in design.instances for net in instance.pins.values()}
                      | {design.net(net) for net in design.inputs + design.outputs} - {"0", "1"})
    nodes = {net: spice_node(net) for net in all_nets}
    if len(set(nodes.values())) != len(nodes):
        raise KuvasError(f"two nets of {design.top} give the same SPICE node")
    nodes.update({"0": "vss", "1": "vdd"})
    lines, files = [], {}
    for instance in design.instances:
        netlist = (Path(netlists) / corner.name / f"{instance.cell}.sp").resolve()
        ports = characterise.subckt_ports(netlist, instance.cell)
        files[instance.cell] = netlist
        connected = []
        for port in ports:
            if port in SUPPLIES:
                connected.append(SUPPLIES[port])
            elif port in instance.pins:
                connected.append(nodes[design.net(instance.pins[port])])
            else:
                raise KuvasError(f"instance {instance.name}: port {port} of {instance.cell} is not connected")
        name = re.sub(r"\W", "_", instance.name)
        lines.append(f"X{name} {' '.join(connected)} {instance.cell}")

    # start, checks and crossings
    def rail(level):
        return f"{vdd * level:g}"

    edge = SETTLE
    ramp = INPUT_SLEW * time_unit / 0.8
    crossings = []
    for net, direction in zip(nets, [path.start_edge] + [stage.edge for stage in path.stages]):
        low = threshold(header, f"slew_lower_threshold_pct_{direction}", vdd)
        high = threshold(header, f"slew_upper_threshold_pct_{direction}", vdd)
        middle = threshold(header, f"output_threshold_pct_{direction}" if net != nets[0]
                           else f"input_threshold_pct_{direction}", vdd)
        first, second = (low, high) if direction == "rise" else (high, low)
        crossings.append((nodes[net], direction, f"{middle:g}", f"{first:g}", f"{second:g}"))
    title = (f"{design.top} on {library.path.name} corner {corner.name} start {path.start} {path.start_edge} "
             f"end {path.end} {path.end_edge}")
    return engine.render(
        "path.sp.j2", f"path/{library.path.stem}", ("unsettled",) + tuple(
            name for index in range(len(nets)) for name in (f"cross{index}", f"slew{index}")), 1,
        [engine.model_card(corner.process)] + [files[cell] for cell in sorted(files)],
        title=title, model=engine.model_card(corner.process), netlists=[files[cell] for cell in sorted(files)],
        temp=corner.temp, options=dict(characterise.SETTINGS)[setting], vdd=vdd,
        start=nodes[design.net(path.start)], start_from=rail(before_level), start_to=rail(1 - before_level),
        edge=engine.spice_number(edge), edge_end=engine.spice_number(edge + ramp),
        held=[(nodes[design.net(pin)], rail(level)) for pin, level in sorted(held.items())],
        instances=lines, outputs=sorted({nodes[design.net(port)] for port in design.outputs}),
        load=engine.spice_number(OUTPUT_LOAD * characteristic_load(header)),
        levels=[(nodes[net], rail(before[net])) for net in all_nets],
        checks=[(nodes[net], rail(before[net]), rail(after[net])) for net in all_nets],
        tolerance=f"{0.01 * vdd:g}", crossings=crossings, step=engine.spice_number(STEP),
        stop=engine.spice_number(edge + ramp + WINDOW), unset=f"{engine.UNSET:g}")


def characteristic_time(header):
    return characterise.unit_seconds(header.get("time_unit", ""))


def characteristic_load(header):
    if "capacitive_load_unit" not in header:
        raise KuvasError("library header has no capacitive_load_unit")
    return characterise.unit_farads(header["capacitive_load_unit"])


@dataclass
class DeckTiming:
    delay:   float             # ps, start pin to end pin
    stages:  list              # [(delay ps, slew ps)] per stage
    start_slew: float


def read_path_point(point, path, time_unit, where):
    """DeckTiming of the path deck's one point; a failed point or missing value fails."""
    if not point.ok:
        raise KuvasError(f"{where}: the path deck failed: {point.reason}")
    count = len(path.stages) + 1
    missing = [name for index in range(count) for name in (f"cross{index}", f"slew{index}")
               if name not in point.values]
    if missing:
        raise KuvasError(f"{where}: the path deck ended without {', '.join(missing)}")
    crossings = [point.values[f"cross{index}"] / time_unit for index in range(count)]
    slews = [point.values[f"slew{index}"] / time_unit for index in range(count)]
    stages = [(crossings[index + 1] - crossings[index], slews[index + 1]) for index in range(count - 1)]
    return DeckTiming(crossings[-1] - crossings[0], stages, slews[0])


# ---- stage decks -------------------------------------------------------------

def stage_decks(design, library, path, held, corner_name, corner, facts, netlists):
    """[(Cell, Arc)] of the single-cell decks, one per stage, with the side levels of its instance."""
    before, _ = check_sensitised(design, library.cells, path, held)
    instances = {instance.name: instance for instance in design.instances}
    jobs = []
    for stage in path.stages:
        cell = characterise.prepare(stage.cell, corner_name, corner, facts, netlists)
        instance = instances[stage.instance]
        side = {pin: before[design.net(instance.pins[pin])] for pin in library.cells[stage.cell]["inputs"]
                if pin != stage.input}
        arc = characterise.Arc(stage.output, stage.input, "", "", "", [], [],
                               [(side, stage.input_edge == stage.edge)])
        jobs.append((cell, arc))
    return jobs


def stage_sum(jobs, path, run):
    """Sum of the single-cell decks' delays (ps) along the path; run([(cell, deck)]) gives {key: [Point]}."""
    cells = {cell.name: cell for cell, _ in jobs}
    characterise.operating_points(list(cells.values()), run)
    for cell in cells.values():
        if cell.failures:
            raise KuvasError(f"stage cell {cell.name}: {'; '.join(cell.failures)}")
    decks = []
    for (cell, arc), stage in zip(jobs, path.stages):
        cell = cells[cell.name]
        decks.append((cell, characterise.arc_deck(cell, arc, 0, [(stage.input_slew, stage.load)])))
    results = run(decks)
    total, delays = 0.0, []
    for (cell, deck), stage in zip(decks, path.stages):
        point = results[deck.key][0]
        if not point.ok:
            raise KuvasError(f"stage deck {deck.name} failed: {point.reason}")
        value = point.values["delay_first" if stage.input_edge == "rise" else "delay_second"] / cell.time
        delays.append(value)
        total += value
    return total, delays


# ---- figures -----------------------------------------------------------------

def error_pct(sta, spice):
    """OpenSTA against ngspice, in percent of ngspice."""
    if not spice > 0:
        raise KuvasError(f"the transistor-level delay {spice!r} ps is not positive")
    return 100.0 * (sta - spice) / spice


def within_bound(error, bound=BOUND_PCT):
    return abs(error) <= bound


def shift_figure(fresh, aged, share=SHIFT_SHARE):
    """(aged - fresh) / (share * aged) of one path timed on both libraries."""
    if not aged > 0:
        raise KuvasError(f"the aged path delay {aged!r} ps is not positive")
    return (aged - fresh) / (share * aged)


def gate(results, shifts):
    """Misses of the path bound and of the shift figure, as lines."""
    problems = []
    for result in results:
        if not within_bound(result.error):
            problems.append(f"{result.flavour} {result.corner}: OpenSTA {result.path.arrival:.2f} ps against "
                            f"ngspice {result.deck.delay:.2f} ps is {result.error:+.2f}%, beyond {BOUND_PCT:g}%")
        if not within_bound(result.stage_error):
            problems.append(f"{result.flavour} {result.corner}: the stage decks sum to {result.stage_sum:.2f} ps "
                            f"against the path deck's {result.deck.delay:.2f} ps, {result.stage_error:+.2f}%, "
                            f"beyond {BOUND_PCT:g}%")
    for flavour, _, _, fresh, aged, figure in shifts:
        if figure < SHIFT_BOUND:
            problems.append(f"{flavour}: decoder shift figure {figure:.2f} is below {SHIFT_BOUND:g}")
    return problems


# ---- command -----------------------------------------------------------------

@dataclass
class Result:
    flavour:   str
    corner:    str
    path:      TimedPath
    held:      dict
    deck:      DeckTiming
    error:     float
    stage_sum: float
    stage_delays: list
    stage_error: float


def library_file(folder, flavour, corner):
    return Path(folder) / corner / f"{library_name(flavour, corner)}.lib"


def mapped_file(folder, flavour, corner):
    return Path(folder) / f"{library_name(flavour, corner)}.v"


def add_arguments(parser):
    parser.add_argument("--flavours", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "tt_aged"])
    parser.add_argument("--lib", default="build/lib", help="folder of the written libraries")
    parser.add_argument("--map", default="build/map", help="folder of the mapped netlists")
    parser.add_argument("--top", default="decoder4to16")
    parser.add_argument("--out", default="build/path")
    characterise.add_input_arguments(parser, cache="build/cache/path")


def check_path(flavour, corner_name, library_toml, args, cache, facts):
    corner_table = library_toml["corner"][corner_name]
    corner = Corner(corner_name, corner_table["process"], corner_table["vdd"], corner_table["temp"])
    liberty = library_file(args.lib, flavour, corner_name)
    library = read_library_facts(liberty)
    netlist = mapped_file(args.map, flavour, corner_name)
    design = read_mapped(netlist, library.cells)
    path = run_sta(liberty, netlist, args.top)
    held = sensitise(design, library.cells, path)
    where = netlist.name

    def run(pairs):
        return engine.run_decks([(cache, deck) for _, deck in pairs], Path(args.run) / "path")

    deck = path_deck(design, library, path, held, corner, args.netlists)
    point = run([(None, deck)])[deck.key][0]
    timing = read_path_point(point, path, characteristic_time(library.header), where)
    jobs = stage_decks(design, library, path, held, corner_name, corner_table, facts, args.netlists)
    total, delays = stage_sum(jobs, path, run)
    return Result(flavour, corner_name, path, held, timing, error_pct(path.arrival, timing.delay), total, delays,
                  error_pct(total, timing.delay))


def command(args):
    library_toml = read_library(args.library)
    for corner in args.corners:
        if corner not in library_toml["corners"]:
            raise KuvasError(f"corner {corner} is not one of {args.library}")
    facts = characterise.load_facts(args.facts)
    cache = engine.Cache(args.cache)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    results, problems = [], []
    for flavour in args.flavours:
        for corner in args.corners:
            try:
                result = check_path(flavour, corner, library_toml, args, cache, facts)
            except KuvasError as error:
                problems.append(f"{flavour} {corner}: {error}")
                print(f"kuvas path: {flavour} {corner}: {error}", file=sys.stderr)
                continue
            results.append(result)
            print(f"kuvas path: {flavour} {corner}: {result.path.start} {result.path.start_edge} to "
                  f"{result.path.end} {result.path.end_edge}, OpenSTA {result.path.arrival:.2f} ps, ngspice "
                  f"{result.deck.delay:.2f} ps, error {result.error:+.2f}%; stage decks {result.stage_sum:.2f} ps "
                  f"({result.stage_error:+.2f}%)", flush=True)

    # shift figure on the aged worst path
    shifts = []
    aged_corners = [corner for corner in args.corners if library_toml["corner"][corner]["aged"]]
    fresh_corners = [corner for corner in args.corners if not library_toml["corner"][corner]["aged"]]
    for result in results:
        if result.corner not in aged_corners or not fresh_corners:
            continue
        fresh = fresh_corners[0]
        try:
            timed = run_sta(library_file(args.lib, result.flavour, fresh),
                            mapped_file(args.map, result.flavour, result.corner), args.top,
                            result.path.narrowing())
            if timed.pins() != result.path.pins():
                raise KuvasError(f"OpenSTA timed {' '.join(timed.pins())} on the {fresh} library, "
                                 f"not the aged path")
        except KuvasError as error:
            problems.append(f"{result.flavour} shift figure: {error}")
            print(f"kuvas path: {result.flavour} shift figure: {error}", file=sys.stderr)
            continue
        figure = shift_figure(timed.arrival, result.path.arrival)
        shifts.append((result.flavour, fresh, result.corner, timed.arrival, result.path.arrival, figure))
        print(f"kuvas path: {result.flavour} shift figure {figure:.2f} ({fresh} {timed.arrival:.2f} ps, "
              f"{result.corner} {result.path.arrival:.2f} ps)", flush=True)

    cache.prune()
    write_reports(out, results, shifts)
    print(report_text(results, shifts))
    problems += gate(results, shifts)
    if results:
        worst = max(results, key=lambda result: abs(result.error))
        print(f"kuvas path: largest error {worst.error:+.2f}% ({worst.flavour} {worst.corner}) over "
              f"{len(results)} paths")
    if problems:
        raise KuvasError("path check failed:\n  " + "\n  ".join(problems))
    return 0


# ---- reports -----------------------------------------------------------------

def write_reports(out, results, shifts):
    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "start", "start_edge", "end", "end_edge", "stages", "held",
                         "sta_ps", "spice_ps", "error_pct", "stage_decks_ps", "stage_decks_error_pct"])
        for result in results:
            writer.writerow([result.flavour, result.corner, result.path.start, result.path.start_edge,
                             result.path.end, result.path.end_edge, len(result.path.stages),
                             " ".join(f"{pin}={level}" for pin, level in sorted(result.held.items())),
                             f"{result.path.arrival:.3f}", f"{result.deck.delay:.3f}", f"{result.error:.3f}",
                             f"{result.stage_sum:.3f}", f"{result.stage_error:.3f}"])
    with open(out / "shift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "fresh_corner", "aged_corner", "fresh_ps", "aged_ps", "figure"])
        for flavour, fresh_corner, aged_corner, fresh, aged, figure in shifts:
            writer.writerow([flavour, fresh_corner, aged_corner, f"{fresh:.3f}", f"{aged:.3f}", f"{figure:.3f}"])
    (out / "tables.rst").write_text(report_text(results, shifts))


def report_text(results, shifts):
    lines = [".. Generated by kuvas path; do not edit.", ""]
    rows = [[result.flavour, result.corner, f"{result.path.start} {result.path.start_edge}",
             f"{result.path.end} {result.path.end_edge}", str(len(result.path.stages)),
             f"{result.path.arrival:.2f}", f"{result.deck.delay:.2f}", f"{result.error:+.2f}",
             f"{result.stage_sum:.2f}", f"{result.stage_error:+.2f}"] for result in results]
    lines += rst_table("The worst path of each library, timed by OpenSTA and simulated in the path deck, "
                       "with the sum of single-cell stage decks:",
                       ["Flavour", "Corner", "Start", "End", "Stages", "OpenSTA (ps)", "ngspice (ps)",
                        "Error (%)", "Stage decks (ps)", "Against deck (%)"], rows)
    if shifts:
        lines += rst_table("The aged worst path timed on both libraries gives the shift figure:",
                           ["Flavour", "Fresh (ps)", "Aged (ps)", "Shift figure"],
                           [[flavour, f"{fresh:.2f}", f"{aged:.2f}", f"{figure:.2f}"]
                            for flavour, _, _, fresh, aged, figure in shifts])
    for result in results:
        rows = [["start", result.path.start, "", result.path.start_edge, "", "", f"{INPUT_SLEW:.2f}",
                 f"{result.deck.start_slew:.2f}", ""]]
        for stage, (delay, slew), single in zip(result.path.stages, result.deck.stages, result.stage_delays):
            rows.append([stage.instance, stage.cell, f"{stage.input}->{stage.output}", stage.edge,
                         f"{stage.delay:.2f}", f"{delay:.2f}", f"{stage.slew:.2f}", f"{slew:.2f}", f"{single:.2f}"])
        held = " ".join(f"{pin}={level}" for pin, level in sorted(result.held.items()))
        lines += rst_table(f"Stages of {result.flavour} at {result.corner}, with {held} (delays and slews in ps):",
                           ["Instance", "Cell", "Arc", "Edge", "OpenSTA delay", "Deck delay",
                            "OpenSTA slew", "Deck slew", "Stage deck delay"], rows)
    return "\n".join(lines)
