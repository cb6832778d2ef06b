# ------------------------------------------------------------------------------
# startcheck.py    Edges from explicit starts against the written tables
# ------------------------------------------------------------------------------

import fnmatch
import json
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from kuvas import KuvasError, characterise, engine, interp, levels, logic
from kuvas.library import read_library
from kuvas.pending import present_keys

LIMIT_PCT  = 5.0
LIMIT_PS   = 2.0
GAP        = 500e-12       # between the edges of a case's history
START      = 10e-12
TABLES     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KEYS       = {"name", "cell", "corner", "pin", "related", "edge", "side", "begin", "history", "slew", "load", "table",
              "why"}
OPTIONAL   = {"entered"}
EDGES      = {"rise": (0, 1), "fall": (1, 0)}


# ---- cases -------------------------------------------------------------------

def case_tables(path, group, keys, label, optional=frozenset()):
    """The [[group]] tables of a TOML file, each with exactly the keys (and any of optional) and
    a name of its own; label names a table in messages, as in "start case"."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KuvasError(f"can't read {label}s {path}: {error}")
    tables = data.get(group)
    if set(data) - {group} or not isinstance(tables, list) or not tables \
            or not all(isinstance(table, dict) for table in tables):
        raise KuvasError(f"{path} must hold [[{group}]] tables and nothing else")
    names = set()
    for table in tables:
        named = table.get("name", "?")
        unknown, missing = set(table) - keys - optional, keys - set(table)
        if unknown or missing:
            raise KuvasError(f"{label} {named}: " + "; ".join(
                ([f"unknown key {', '.join(sorted(unknown))}"] if unknown else [])
                + ([f"missing {', '.join(sorted(missing))}"] if missing else [])))
        if named in names:
            raise KuvasError(f"{label} {named} is given twice")
        names.add(named)
    return tables


def read_cases(path):
    """The cases of a starts file, each checked for its keys, levels and history."""
    cases = case_tables(path, "case", KEYS, "start case", OPTIONAL)
    for case in cases:
        named = case["name"]
        if case["edge"] not in EDGES or case["table"] not in TABLES:
            raise KuvasError(f"start case {named}: edge {case['edge']!r} or table {case['table']!r} can't be read")
        if not all(isinstance(case[key], (int, float)) and case[key] > 0 for key in ("slew", "load")):
            raise KuvasError(f"start case {named}: slew and load must be positive numbers")
        for run in histories(case):
            sequence(run)
    return cases


def histories(case):
    """The runs of a case, each a case of one history: its own, then for every pin of `entered`
    the vector before the measured edge entered by that pin's edge from its other level."""
    named, entered = case["name"], case.get("entered", [])
    if not isinstance(entered, list) or "entered" in case and not entered:
        raise KuvasError(f"start case {named}: entered must be a list of side inputs")
    if len(set(map(str, entered))) != len(entered) or not set(map(str, entered)) <= set(case["side"]):
        raise KuvasError(f"start case {named}: entered {entered} must name side inputs, each once")
    runs = [case]
    for pin in entered:
        level = case["side"][pin]
        begin = dict(case["side"]) | {case["related"]: EDGES[case["edge"]][0], pin: 1 - level}
        runs.append(dict(case, name=f"{named}.{pin}", begin=begin, history=[f"{pin} {'rise' if level else 'fall'}"]))
    return runs


def sequence(case):
    """The vectors a case's run passes through, from its first to the one before the measured
    edge, each a dict of input levels; the history must lead to the side state and the related
    pin's level before its edge."""
    named = case["name"]
    vector = dict(case["begin"])
    if any(level not in (0, 1) for level in vector.values()) or case["related"] not in vector:
        raise KuvasError(f"start case {named}: begin {vector} is no input vector with {case['related']}")
    found = [dict(vector)]
    for step in case["history"]:
        words = str(step).split()
        if len(words) != 2 or words[0] not in vector or words[1] not in EDGES:
            raise KuvasError(f"start case {named}: history step {step!r} is no 'PIN rise|fall'")
        before, after = EDGES[words[1]]
        if vector[words[0]] != before:
            raise KuvasError(f"start case {named}: {words[0]} can't {words[1]} from {vector[words[0]]}")
        vector[words[0]] = after
        found.append(dict(vector))
    wanted = dict(case["side"]) | {case["related"]: EDGES[case["edge"]][0]}
    if vector != wanted:
        raise KuvasError(f"start case {named}: the history ends at {vector}, not at {wanted}")
    return found


# ---- gate --------------------------------------------------------------------

def judge(table_ps, run_ps, both=False):
    """(passes, error ps, error %) of a table against a direct run; only a table faster than the
    run by more than LIMIT_PCT or LIMIT_PS, whichever is larger, fails, or with both a table
    that far off on either side."""
    error = table_ps - run_ps
    allowed = max(LIMIT_PCT / 100 * abs(run_ps), LIMIT_PS)
    return (abs(error) <= allowed if both else error >= -allowed), error, 100 * error / abs(run_ps)


def slowest(runs):
    """(name, ps) of the slowest of a case's runs {name: ps}."""
    if not runs:
        raise KuvasError("a case with no run can't be judged")
    return max(runs.items(), key=lambda item: item[1])


# ---- written tables ----------------------------------------------------------

def table_value(path, case):
    """The written table of the case's arc at its slew and load (ps): the arc whose when holds
    for the side state, else the arc without when."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, Exception) as error:
        raise KuvasError(f"can't read {path}: {error}")
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]) == case["cell"]]
    if not cells:
        raise KuvasError(f"{path} holds no cell {case['cell']}")
    levels = dict(case["side"]) | {case["related"]: 0}
    chosen = {}
    for pin in cells[0].get_groups("pin"):
        if str(pin.args[0]) != case["pin"]:
            continue
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != case["related"]:
                continue
            when = str(timing["when"]).strip('"') if timing["when"] else ""
            if not when or logic.parse(when)(levels):
                chosen[when] = timing
    whens = [when for when in chosen if when]
    if len(whens) > 1:
        raise KuvasError(f"{case['name']}: the side state meets several when arcs: {whens}")
    timing = chosen.get(whens[0]) if whens else chosen.get("")
    if timing is None:
        raise KuvasError(f"{case['name']}: {path} has no arc {case['related']}->{case['pin']} for {case['side']}")
    table = timing.get_group(case["table"])
    if table is None:
        raise KuvasError(f"{case['name']}: the arc has no {case['table']} table")
    template = templates.get(str(table.args[0]))
    index_1, index_2 = ([float(x) for x in (table if table[index] is not None else template).get_array(index)[0]]
                        for index in ("index_1", "index_2"))
    values = [[float(x) for x in row] for row in table.get_array("values")]
    return interp.bilinear(index_1, index_2, values, case["slew"], case["load"])


# ---- direct run --------------------------------------------------------------

def held_levels(status, vector, inputs):
    key = "".join(str(vector[pin]) for pin in inputs)
    try:
        return status["levels"][key]["held"]
    except (KeyError, TypeError):
        raise KuvasError(f"the status file holds no held levels of {vector}")


def case_deck(case, cell, status, start):
    """One run from the levels `start` of the case's first vector, which the check's own hold
    left, through its history to the measured edge."""
    vectors = sequence(case)
    ramp = case["slew"] * cell.time / 0.8
    times = [START + number * GAP for number in range(len(vectors))]
    sources = []
    for pin in cell.inputs:
        points = [(0.0, vectors[0][pin])]
        for number, vector in enumerate(vectors[1:] + [dict(vectors[-1]) | {case["related"]: EDGES[case["edge"]][1]}]):
            if vector[pin] != points[-1][1]:
                points += [(times[number], points[-1][1]), (times[number] + ramp, vector[pin])]
        sources.append((pin, " ".join(f"{engine.spice_number(t)} {cell.vdd * level:g}" for t, level in points)))
    out_key = f"pin_{case['pin'].lower()}"
    after = dict(vectors[-1]) | {case["related"]: EDGES[case["edge"]][1]}
    rails = [cell.vdd if held_levels(status, vector, cell.inputs)[out_key] > cell.vdd / 2 else 0.0
             for vector in (vectors[-1], after)]
    if rails[0] == rails[1]:
        raise KuvasError(f"{case['name']}: the measured edge does not move {case['pin']}")
    out_edge = "rise" if rails[1] > rails[0] else "fall"
    lower, upper = (cell.threshold(f"slew_{end}_threshold_pct_{out_edge}") for end in ("lower", "upper"))
    load = case["load"] * cell.load
    window = 2 * ramp + 20 * load * cell.resistance() + 50e-12
    edge_at = times[-1]
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports)
    return engine.render(
        "start.sp.j2", f"{cell.corner}/{cell.name}/start/{case['name']}", ("delay", "slew"), 1,
        [cell.netlist, cell.model], case=case["name"], sources=sources, ports=ports, out=out_key,
        input=f"pin_{case['related'].lower()}", load=engine.spice_number(load),
        held=[(node, f"{volts:.7g}") for node, volts in sorted(start.items())], options=characterise.SIMULATOR,
        stop=engine.spice_number(edge_at + ramp + window), step=engine.spice_number((ramp + window) / 50),
        before=engine.spice_number(edge_at), edge=case["edge"], out_edge=out_edge,
        vin_mid=cell.threshold("input_threshold_pct_rise"), vout_mid=cell.threshold(f"output_threshold_pct_{out_edge}"),
        first=lower if out_edge == "rise" else upper, second=upper if out_edge == "rise" else lower,
        out_before=rails[0], out_after=rails[1], **cell.common())


def hold_flow(cell, vector):
    """The levels of one vector that the check finds itself, by the characterisation's rule: the
    cell's operating point of the vector where a setting without a shunt finds it, else holds of
    1 ns, 1 ms and 10 ms from the first operating point found, or from 0 V where none is. A
    flow that yields [deck] and takes back {key: [Point]}, and returns the range as
    levels.settled or levels.read_hold gives it; a hold that fails raises. The decks are the
    characterisation's own, so their results can come from its cache."""
    elements = levels.circuit(Path(cell.netlist).read_text(), cell.name,
                              {port: {"VDD": "vdd", "VSS": "vss"}.get(port, f"pin_{port}") for port in cell.ports})
    nodes = levels.netlist_nodes(cell, elements)
    named = dict(zip(cell.inputs, vector))
    decks = characterise.truth_decks(cell)
    results = yield decks
    characterise.read_operating(cell, [results[deck.key] for deck in decks])
    setting, found = cell.operating.get(vector, (None, {}))
    guess = {node: found.get(f"v({node})", 0.0) for node in nodes}
    if setting in characterise.SHUNTLESS:
        return levels.settled(guess, levels.loose(cell, elements, vector, guess))
    return (yield from levels.hold(cell, vector, nodes, guess, characterise.HOLD_OPTIONS, elements))


def level_problems(entry, found, vdd):
    """Where the check's own holds of a case's first vector (found, a range) leave the levels that
    the status file gives the vector (entry). A node the file calls driven must stay within 0.1%
    of VDD of its held level, as the holds agree. A floating node must stay within its range,
    widened by the 20 mV below which a range counts as one level, because a floating node has
    not settled after 10 ms (finding G3). A node that one side has and the other lacks is a
    problem too."""
    if not isinstance(entry, dict) or not isinstance(entry.get("held"), dict) \
            or not isinstance(entry.get("floating", {}), dict):
        return ["the status file holds no levels of the vector"]
    if set(found["held"]) != set(entry["held"]):
        extra = sorted(set(found["held"]) ^ set(entry["held"]))
        return [f"the holds set nodes {', '.join(extra[:3])} that the status file does not, or the other way round"]
    problems = []
    for node in sorted(found["held"]):
        held = entry["held"][node]
        if node in entry["floating"]:
            (low, _, high), allowed = entry["floating"][node], levels.SPAN
        else:
            low, high, allowed = held, held, levels.HOLD_AGREES * vdd
        for level in (found["low"][node], found["high"][node]):
            if not low - allowed <= level <= high + allowed:
                problems.append(f"{node} at {level:.4f} V after the check's hold, outside {low:.4f} to "
                                f"{high:.4f} V of the status file by more than {1e3 * allowed:.1f} mV")
    return problems


def run_value(case, point, cell):
    if not point.ok:
        raise KuvasError(f"{case['name']}: the direct run failed: {point.reason}")
    figure = point.values["delay" if case["table"].startswith("cell_") else "slew"]
    return figure / cell.time


# ---- command -----------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--cases", default="starts.toml")
    parser.add_argument("--cells", nargs="+", required=True, help="cells of this build")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--from", dest="source", default="build/cells", help="the written cell files")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/starts")
    parser.add_argument("--cells-cache", default="build/cache",
                        help="the characterisation's cache, which holds the truth-table and hold decks")
    characterise.add_input_arguments(parser, cache="build/cache/starts")


def check(built, pending_text):
    """Rows of the check for [(case, table ps or None, {run name: ps} or None, reason)] and whether
    it passes. A table is judged against the slowest of its case's runs, in both directions where
    the case names entries. A case whose cell was left out passes only under a present row of the
    pending list."""
    waived = [pattern for _, pattern in present_keys(pending_text)]
    rows, passed = [], True
    for case, table, runs, reason in built:
        if table is None:
            item = f"{case['cell']}/{case['corner']}/present"
            left = reason.startswith("left out") and any(fnmatch.fnmatchcase(item, pattern) for pattern in waived)
            rows.append({"case": case["name"], "verdict": "left out, pending" if left else "FAIL", "reason": reason})
            passed &= left
            continue
        name, run = slowest(runs)
        both = "entered" in case
        ok, error_ps, error_pct = judge(table, run, both)
        rows.append({"case": case["name"], "cell": case["cell"], "corner": case["corner"], "table": case["table"],
                     "table_ps": table, "run_ps": run, "slowest": name, "runs": runs,
                     "sides": "both" if both else "faster", "error_ps": error_ps, "error_pct": error_pct,
                     "verdict": "pass" if ok else "FAIL"})
        passed &= ok
    return rows, passed and bool(rows)


def own_holds(flows, run):
    """{name: range or the reason its holds failed} of hold_flow flows {name: flow}, their rounds
    run together by run([deck]) -> {key: [Point]}."""
    found = characterise.drive(levels.together(flows), run)
    return {name: str(value) if isinstance(value, KuvasError) else value for name, value in found.items()}


def command(args):
    cases = read_cases(args.cases)
    library = read_library(args.library)
    facts = characterise.load_facts(args.facts)
    chosen = [case for case in cases if case["cell"] in args.cells and case["corner"] in args.corners]
    others = [case["name"] for case in cases if case not in chosen]
    if not chosen:
        raise KuvasError(f"no case of {args.cases} is in this build")
    built, waiting, flows = [], [], {}
    for case in chosen:
        source = Path(args.source) / case["corner"]
        written, status_path = source / f"{case['cell']}.lib", source / f"{case['cell']}.status.json"
        try:
            status = json.loads(status_path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            built.append([case, None, None, f"can't read {status_path}: {error}"])
            continue
        if not written.is_file():
            built.append([case, None, None, f"left out: {'; '.join(status.get('failures', []))[:200]}"])
            continue
        corner = library.get("corner", {}).get(case["corner"])
        if corner is None:
            raise KuvasError(f"corner {case['corner']} is not in {args.library}")
        cell = characterise.prepare(case["cell"], case["corner"], corner, facts, args.netlists)
        entry = [case, None, {}, ""]
        built.append(entry)
        try:
            entry[1] = table_value(written, case)
            for run in histories(case):
                begin = (case["cell"], case["corner"], tuple(run["begin"][pin] for pin in cell.inputs))
                if begin not in flows:
                    flows[begin] = hold_flow(cell, begin[2])
                waiting.append((entry, run, cell, status, begin))
        except KuvasError as error:
            entry[1], entry[3] = None, str(error)
    cache = engine.Cache(args.cache)
    run_root = Path(args.run) / "starts"
    cells = {}

    def cell_cache(deck):
        corner, name = characterise.owner(deck.name).split("/")
        return cells.setdefault((corner, name), engine.Cache(Path(args.cells_cache) / corner / name))
    holds = own_holds(flows, lambda decks: engine.run_decks([(cell_cache(deck), deck) for deck in decks], run_root))
    jobs = []
    for entry, run, cell, status, begin in waiting:
        if entry[1] is None:
            continue
        own, key = holds[begin], "".join(map(str, begin[2]))
        problems = [own] if isinstance(own, str) else level_problems(status.get("levels", {}).get(key), own, cell.vdd)
        if problems:
            entry[1], entry[3] = None, f"held levels of {key}: {'; '.join(problems[:3])}"
            continue
        try:
            jobs.append((entry, run, cell, case_deck(run, cell, status, own["held"])))
        except KuvasError as error:
            entry[1], entry[3] = None, str(error)
    results = engine.run_decks([(cache, deck) for *_, deck in jobs], run_root)
    for entry, run, cell, deck in jobs:
        if entry[1] is None:
            continue
        try:
            entry[2][run["name"]] = run_value(run, results[deck.key][0], cell)
        except KuvasError as error:
            entry[1], entry[3] = None, str(error)
    try:
        pending_text = Path(args.pending).read_text()
    except OSError as error:
        raise KuvasError(f"can't read {args.pending}: {error}")
    rows, passed = check(built, pending_text)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps({"rows": rows, "not_in_build": others, "passed": passed}, indent=1) + "\n")
    text = report_text(rows, others)
    (out / "report.txt").write_text(text)
    print(text, end="")
    cache.prune()
    return 0 if passed else 1


def report_text(rows, others):
    lines = [f"{'Case':34} {'Table':16} {'Table ps':>9} {'Run ps':>9} {'Error ps':>9} {'Error %':>8}  Verdict"]
    for row in rows:
        if "table_ps" in row:
            lines.append(f"{row['case']:34} {row['table']:16} {row['table_ps']:9.2f} {row['run_ps']:9.2f} "
                         f"{row['error_ps']:+9.2f} {row['error_pct']:+8.2f}  {row['verdict']}")
            if row["sides"] == "both":
                lines.append(f"{'':34} both sides, against the slowest of "
                             + ", ".join(f"{name} {ps:.2f}" for name, ps in row["runs"].items()))
        else:
            lines.append(f"{row['case']:34} {row['verdict']}: {row['reason']}")
    if others:
        lines.append(f"not in this build: {', '.join(others)}")
    lines.append(f"start check: {sum(row['verdict'] == 'pass' for row in rows)} of {len(rows)} cases pass; a table "
                 f"may not be faster than its run by more than {LIMIT_PCT:g}% or {LIMIT_PS:g} ps, nor off the slowest "
                 f"run of a case with entries by as much on either side")
    return "\n".join(lines) + "\n"
