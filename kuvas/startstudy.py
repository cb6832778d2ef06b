# ------------------------------------------------------------------------------
# startstudy.py    The start rule against every start everywhere
# ------------------------------------------------------------------------------

import csv
import textwrap
from pathlib import Path

from kuvas import KuvasError, refine, rst
from kuvas.cells import base_and_flavour
from kuvas.characterise import TABLES, arc_tables, available, entries, floor, misses, table_figures
from kuvas.midpointstudy import built_records

COUNTS  = ("transients_all", "transients_rule", "entries")
CHANGE  = ("arc", "table", "slew", "load", "all_ps", "rule_ps", "change_ps", "change_pct")
MISSES  = ("tables", "unread")
# A change of a written entry past the step noise: the step-halving study's bound, with its
# floor at 40 ps, where the refinement's and the arcs' bounds put theirs.
NOISE_PCT = 0.5
NOISE_PS  = 0.2
LISTED_PCT = 0.1      # changes past this are listed in the tables; the CSV holds every one


# ---- changes -----------------------------------------------------------------

def every_start(values, figure):
    """A point's figure (delay_first and so on) over every start its edge ran, the slower kept."""
    kind, edge = figure.split("_")
    names = values.get(f"starts_{edge}")
    if not names:
        raise KuvasError(f"a point holds no starts of its {edge} edge")
    return max(values[f"{kind}_{edge}_{name}"] for name in names)


def every_worst(arc, cell, point):
    """The slowest state at one point over every start, table by table, in Liberty units, for the
    tables that ran there in every state."""
    figures = [table_figures(arc, number) for number in range(len(arc.states))]
    return {table: max(every_start(arc.simulated[number][point], figures[number][table])
                       for number in range(len(arc.states))) / cell.time for table in available(arc, point)}


def changes(cell):
    """The study record of a cell characterised with --starts study: the transients that ran and
    those the rule would have run, every written entry where the rule's starts give another
    value than every start, and the candidates of each arc's last grid that miss with every
    start though they hold under the rule ("lost")."""
    record = {"transients_all": cell.transients, "transients_rule": cell.study["transients"],
              "entries": entries(cell), "changed": [], "lost": []}
    to_ps = cell.time / 1e-12
    for arc in cell.arcs:
        rule = arc_tables(arc, cell)
        grid = [[every_worst(arc, cell, (x, y)) for y in arc.index_2] for x in arc.index_1]
        every_tables = {table: [[entry[table] for entry in row] for row in grid] for table in TABLES}
        simulated = {point: every_worst(arc, cell, point) for point in refine.candidates(arc.index_1, arc.index_2)}
        held = {(x, y, table) for x, y, table, _ in misses(arc, cell)}
        for x, y, table, error in refine.misses(arc.index_1, arc.index_2, every_tables,
                                                {point: found for point, found in simulated.items() if found},
                                                floor(cell)):
            if (x, y, table) not in held:
                record["lost"].append({"arc": arc.label, "table": table, "slew": x, "load": y,
                                       "error_ps": error * to_ps,
                                       "bound_ps": refine.bound(simulated[(x, y)][table], floor(cell)) * to_ps})
        for table in TABLES:
            for i, x in enumerate(arc.index_1):
                for j, y in enumerate(arc.index_2):
                    every = every_tables[table][i][j]
                    if rule[table][i][j] != every:
                        record["changed"].append({
                            "arc": arc.label, "table": table, "slew": x, "load": y, "all_ps": every * to_ps,
                            "rule_ps": rule[table][i][j] * to_ps, "change_ps": (rule[table][i][j] - every) * to_ps,
                            "change_pct": 100 * (rule[table][i][j] - every) / abs(every)})
    return record


# ---- report ------------------------------------------------------------------

def past_noise(change):
    """Whether a changed entry moved by more than the step noise that lets two starts tie."""
    return abs(change["change_ps"]) > max(NOISE_PCT / 100 * abs(change["all_ps"]), NOISE_PS)


def read_study(folder):
    """Status records of a build with every start (kuvas characterise --starts study)."""
    records = []
    for status, record in built_records(folder, "starts", "study", "--starts study"):
        study, misses = record.get("start_study"), record.get("midpoints")
        if not isinstance(study, dict) or any(not isinstance(study.get(key), int) for key in COUNTS) \
                or not isinstance(study.get("changed"), list) or not isinstance(study.get("lost"), list) \
                or any(not isinstance(change, dict) or set(CHANGE) - set(change) for change in study["changed"]) \
                or not isinstance(misses, dict) or any(not isinstance(misses.get(key), int) for key in MISSES):
            raise KuvasError(f"{status} holds no start study")
        records.append(record)
    return records


def kind_rows(records):
    """Per cell kind, flavour and corner: entries, transients with every start and under the rule,
    entries the rule changes, those past the step noise, and the largest change."""
    rows = {}
    for record in records:
        kind, flavour = base_and_flavour(record["cell"])
        study = record["start_study"]
        row = rows.setdefault((kind, flavour, record["corner"]), {
            "entries": 0, "transients_all": 0, "transients_rule": 0, "changed": 0, "past": 0, "lost": 0,
            "largest": None})
        row["entries"] += study["entries"]
        row["transients_all"] += study["transients_all"]
        row["transients_rule"] += study["transients_rule"]
        row["changed"] += len(study["changed"])
        row["lost"] += len(study["lost"])
        row["past"] += sum(past_noise(change) for change in study["changed"])
        for change in study["changed"]:
            if row["largest"] is None or abs(change["change_pct"]) > abs(row["largest"]["change_pct"]):
                row["largest"] = change
    return rows


def ratio(transients, entries):
    return f"{transients / entries:.2f}" if entries else "-"


def report(records, run):
    lines = [".. Generated by kuvas start-study; do not edit.", ""]
    rows = kind_rows(records)
    caption = textwrap.wrap(
        f"Run {run} characterised every cell below with every start of both edges at every point, its tables "
        "taken from the starts that the rule chooses. The table gives, per cell kind, flavour and corner, the "
        "written entries, the transients per written entry that ran and that the rule would have run, the "
        "entries in which the rule's starts give another value than every start (all of them, and those past "
        f"the step noise of {NOISE_PCT:g}% or {NOISE_PS:g} ps), the largest change, and the candidates of each "
        "arc's last grid that miss with every start but hold under the rule.", 80)
    table_rows = []
    total = {"entries": 0, "all": 0, "rule": 0, "changed": 0, "past": 0, "lost": 0}
    for (kind, flavour, corner), row in sorted(rows.items()):
        largest = row["largest"]
        table_rows.append((kind, flavour, corner, row["entries"], ratio(row["transients_all"], row["entries"]),
                           ratio(row["transients_rule"], row["entries"]), row["changed"], row["past"],
                           f"{largest['change_ps']:+.3f}, {largest['change_pct']:+.2f}%" if largest else "-",
                           row["lost"]))
        for key, name in (("entries", "entries"), ("all", "transients_all"), ("rule", "transients_rule"),
                          ("changed", "changed"), ("past", "past"), ("lost", "lost")):
            total[key] += row[name]
    table_rows.append(("all", "", "", total["entries"], ratio(total["all"], total["entries"]),
                       ratio(total["rule"], total["entries"]), total["changed"], total["past"], "", total["lost"]))
    lines += rst.table("\n".join(caption), ("Kind", "Flavour", "Corner", "Entries", "Transients per entry (all)",
                                            "Transients per entry (rule)", "Changed", "Past the noise",
                                            "Largest change (ps)", "Misses lost"), table_rows)
    lost = [dict(miss, cell=record["cell"], corner=record["corner"]) for record in records
            for miss in record["start_study"]["lost"]]
    if lost:
        caption = textwrap.wrap(f"The candidates of run {run} that miss with every start but hold under the rule "
                                "are listed below.", 80)
        lines += rst.table("\n".join(caption), ("Cell", "Corner", "Arc", "Table", "Slew (ps)", "Load (fF)",
                                                "Miss (ps)", "Bound (ps)"),
                           [(miss["cell"], miss["corner"], miss["arc"], miss["table"], f"{miss['slew']:g}",
                             f"{miss['load']:g}", f"{miss['error_ps']:.3f}", f"{miss['bound_ps']:.3f}")
                            for miss in lost])
    past = [dict(change, cell=record["cell"], corner=record["corner"]) for record in records
            for change in record["start_study"]["changed"] if abs(change["change_pct"]) > LISTED_PCT]
    if past:
        caption = textwrap.wrap(f"The written entries of run {run} that the rule changes by more than "
                                f"{LISTED_PCT:g}% are listed below.", 80)
        lines += rst.table("\n".join(caption), ("Cell", "Corner", "Arc", "Table", "Slew (ps)", "Load (fF)",
                                                "Every start (ps)", "Rule (ps)", "Change (ps)", "Change (%)"),
                           [(change["cell"], change["corner"], change["arc"], change["table"], f"{change['slew']:g}",
                             f"{change['load']:g}", f"{change['all_ps']:.3f}", f"{change['rule_ps']:.3f}",
                             f"{change['change_ps']:+.3f}", f"{change['change_pct']:+.2f}")
                            for change in sorted(past, key=lambda change: -abs(change["change_pct"]))])
    missed = sum(record["midpoints"]["tables"] for record in records)
    unread = sum(record["midpoints"]["unread"] for record in records)
    closest = min((dict(record["midpoints"]["closest"], cell=record["cell"], corner=record["corner"])
                   for record in records if record["midpoints"].get("closest")),
                  key=lambda miss: miss["reading"], default=None)
    text = (f"Every candidate of run {run} ran both edges, so each table that missed can be set against the "
            f"screen's own reading of it at that candidate: {missed} tables missed, {unread} of them read below "
            "the bound, whose edge a candidate would not have run")
    if closest:
        text += (f", and the lowest reading was {closest['reading']:.2f} times the bound ({closest['cell']} at "
                 f"{closest['corner']}, {closest['arc']} {closest['table']} at {closest['slew']:g} ps and "
                 f"{closest['load']:g} fF)")
    lines += textwrap.wrap(text + ".", 80) + [""]
    return "\n".join(lines)


def write_changes(records, path):
    """Every written entry the rule changes, as CSV."""
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("cell", "corner") + CHANGE)
        for record in records:
            for change in record["start_study"]["changed"]:
                writer.writerow([record["cell"], record["corner"]] + [change[key] for key in CHANGE])


# ---- command -----------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell files of a build with --starts all")
    parser.add_argument("--out", required=True, help="RST tables; the CSV of every changed entry goes beside it")
    parser.add_argument("--run", required=True, help="the name of the run in the documents")


def command(args):
    records = read_study(args.cells)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = report(records, args.run)
    out.write_text(text)
    write_changes(records, out.with_suffix(".csv"))
    print(text, end="")
    return 0
