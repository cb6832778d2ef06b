# ------------------------------------------------------------------------------
# report.py    Error histograms and misses of a sign-off run
# ------------------------------------------------------------------------------

import csv
import fnmatch
import json
import math
import os
import re
import statistics
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from kuvas import KuvasError, logic
from kuvas.cells import base_and_flavour
from kuvas.derate import delay_tables
from kuvas.pending import present_keys
from kuvas.rst import table as _table

# ---- bins --------------------------------------------------------------------

# Signed error in percent: 1% bins from -10 to +10 and one open bin at each end.
EDGES = list(range(-10, 11))
LABELS = ([f"< {EDGES[0]}"] + [f"{low} to {high}" for low, high in zip(EDGES, EDGES[1:])]
          + [f">= {EDGES[-1]}"])
# signoff names an arcs item CELL/CORNER/KIND/RELATED-PIN[@CONDITION]/EDGE[/between],
# the condition being the timing group's when, as in A1-Y@(A2&B1&!B2).
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^/@-]+)-(?P<pin>[^/@]+)"
                  r"(@(?P<when>[^/@]+))?/(?P<edge>rise|fall)(?P<rest>(/between)?)$")
ARC_TYPES = ("single-state", "when", "default")


def bin_index(error):
    """Index into LABELS; a bin holds its lower edge and not its upper one."""
    if not math.isfinite(error):
        raise KuvasError(f"error {error!r} % cannot be binned")
    if error < EDGES[0]:
        return 0
    if error >= EDGES[-1]:
        return len(LABELS) - 1
    return 1 + int(math.floor(error - EDGES[0]))


def histogram(errors):
    counts = [0] * len(LABELS)
    for error in errors:
        counts[bin_index(error)] += 1
    return counts


# ---- errors ------------------------------------------------------------------

def item_error(kind, table_ps, ngspice_ps):
    """Signed error in percent of one arcs item.

    ngspice_ps holds the fastest and slowest value over the side states the
    sign-off ran. A delay is compared with the slowest, which the table must
    hold; a slew counts only by its distance outside that range.
    """
    values = [float(value) for value in ngspice_ps]
    if not values or not all(math.isfinite(value) and value > 0 for value in values + [float(table_ps)]):
        raise KuvasError(f"{kind} item with table {table_ps!r} ps and ngspice {ngspice_ps!r} ps "
                         f"has no positive finite value to compare")
    low, high = min(values), max(values)
    if kind == "delay":
        return 100 * (table_ps - high) / high
    if kind == "slew":
        if table_ps < low:
            return 100 * (table_ps - low) / low
        if table_ps > high:
            return 100 * (table_ps - high) / high
        return 0.0
    raise KuvasError(f"item kind {kind!r} is neither delay nor slew")


@dataclass
class Item:
    name:    str
    cell:    str
    corner:  str
    kind:    str
    arc:     str
    edge:    str
    between: bool
    when:    str
    status:  str
    error:   float
    text:    str

    @property
    def flavour(self):
        return base_and_flavour(self.cell)[1]

    @property
    def base(self):
        return base_and_flavour(self.cell)[0]


def read_report(path):
    """(arcs items, liberty items) of signoff's report.json; each part must be there."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise KuvasError(f"can't read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise KuvasError(f"{path} is not JSON: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise KuvasError(f"{path} has no checks")
    parts = []
    for name in ("arcs", "liberty"):
        part = checks.get(name)
        if not isinstance(part, dict) or not isinstance(part.get("items"), list):
            raise KuvasError(f"{path} has no {name} section with items")
        parts.append(part["items"])
    items = []
    for raw in parts[0]:
        name = raw.get("name", "") if isinstance(raw, dict) else ""
        if "/capacitance/" in name:
            continue
        match = ITEM.match(name)
        if not match:
            raise KuvasError(f"{path}: arcs item {name!r} is not CELL/CORNER/delay|slew/A-Y[@WHEN]/EDGE[/between]")
        for key in ("table_ps", "ngspice_ps", "status"):
            if key not in raw:
                raise KuvasError(f"{path}: arcs item {name} has no {key}")
        items.append(Item(name=name, cell=match["cell"], corner=match["corner"], kind=match["kind"],
                          arc=f"{match['related']}->{match['pin']}", edge=match["edge"],
                          between=match["rest"] == "/between", when=match["when"] or "", status=raw["status"],
                          error=item_error(match["kind"], float(raw["table_ps"]), raw["ngspice_ps"]),
                          text=raw.get("text", "")))
    if not items:
        raise KuvasError(f"{path}: the arcs section holds no delay or slew item")
    return items, parts[1]


def read_reference(path):
    """[(cell, error %)] of signoff's reference rows; a garbled row fails."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise KuvasError(f"can't read {path}: {error.strerror}")
    found, zero = [], 0
    with handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "own_ps", "kit_ps"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise KuvasError(f"{path}: the header lacks {', '.join(sorted(needed))}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise KuvasError(f"{path}:{number}: row {row!r} is garbled")
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise KuvasError(f"{path}:{number}: row {row!r} is not finite")
            if kit == 0:
                zero += 1
                continue
            found.append((row["cell"], 100 * (own - kit) / abs(kit)))
    if not found:
        raise KuvasError(f"{path} holds no reference row")
    return found, zero


# ---- arc types ---------------------------------------------------------------

def arc_types(library_paths):
    """{(cell, 'A->Y'): set of when strings, '' for a group without one} of the written libraries."""
    groups = defaultdict(set)
    for path in library_paths:
        for cell, pin, related, when, _ in delay_tables(path):
            groups[(cell, f"{related}->{pin}")].add(when)
    return groups


def arc_type(item, groups):
    """single-state, when or default, from the timing groups of the item's pin pair.

    The item's condition must equal, in logic, a when of a written timing group."""
    found = groups.get((item.cell, item.arc))
    if found is None:
        raise KuvasError(f"{item.name}: no written library holds arc {item.arc} of {item.cell}")
    if not item.when:
        if "" not in found:
            raise KuvasError(f"{item.name}: arc {item.arc} of {item.cell} has no timing group without a when")
        return "single-state" if found == {""} else "default"
    for when in found - {""}:
        if same_logic(item.when, when):
            return "when"
    raise KuvasError(f"{item.name}: condition {item.when} is no when of arc {item.arc} of {item.cell} "
                     f"({', '.join(sorted(found - {''})) or 'it has none'})")


def same_logic(first, second):
    """Two conditions over the pins they name agree on every vector."""
    pins = sorted(set(re.findall(r"[A-Za-z_]\w*", first)) | set(re.findall(r"[A-Za-z_]\w*", second)))
    return logic.table(first, pins) == logic.table(second, pins)


# ---- misses ------------------------------------------------------------------

def misses(items, liberty_items, statuses, pending_text):
    """Lines of every failed arcs item and every part left out, grouped by cell and arc."""
    present = present_keys(pending_text)
    grouped = defaultdict(list)
    for item in items:
        if item.status != "pass":
            where = "between points" if item.between else "on a point"
            grouped[(item.cell, item.arc)].append(
                f"{item.corner} {item.kind} {item.edge}{' when ' + item.when if item.when else ''} {where}: "
                f"{item.error:+.2f}% ({item.text})")
    for raw in liberty_items:
        if raw.get("status") != "pass" and raw.get("name", "").endswith("/present"):
            name = raw["name"]
            keys = [key for key, pattern in present if fnmatch.fnmatchcase(name, pattern)]
            key = f" [{keys[0]}]" if keys else ""
            parts = name.split("/")
            if len(parts) == 3:
                grouped[(parts[0], "left out")].append(f"{parts[1]}: {raw.get('text', '')}{key}")
            else:
                grouped[(parts[0], "left out")].append(f"{raw.get('text', '')}{key}")
    for status in statuses:
        if not status.get("ok", False):
            grouped[(status["cell"], "left out")].append(
                f"{status['corner']}: " + "; ".join(status.get("failures", [])))
    lines = []
    for (cell, arc), found in sorted(grouped.items()):
        lines.append(f"{cell} {arc}")
        lines += [f"    {line}" for line in found]
    return lines


def read_statuses(folder):
    statuses = []
    for path in sorted(Path(folder).glob("*/*.status.json")):
        try:
            statuses.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise KuvasError(f"can't read {path}: {error}")
    return statuses


# ---- tables and pictures -----------------------------------------------------

def populations(items, reference):
    """{(population, flavour, corner): [error %]}."""
    found = defaultdict(list)
    for item in items:
        found[("arcs", item.flavour, item.corner)].append(item.error)
    for cell, error in reference:
        found[("kit", base_and_flavour(cell)[1], "tt")].append(error)
    return dict(sorted(found.items()))


def compass(items, groups):
    """[(cell kind, arc type, largest abs error on points, between points, items)]."""
    table = defaultdict(lambda: [None, None, 0])
    for item in items:
        entry = table[(item.base, arc_type(item, groups))]
        slot = 1 if item.between else 0
        if entry[slot] is None or abs(item.error) > abs(entry[slot]):
            entry[slot] = item.error
        entry[2] += 1
    return [(base, kind, *values) for (base, kind), values in sorted(table.items())]


def write_pictures(folder, found):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    written = []
    for (population, flavour, corner), errors in found.items():
        counts = histogram(errors)
        figure, axes = pyplot.subplots(figsize=(7, 3.2))
        axes.bar(range(len(counts)), counts, color="#4a6fa5")
        axes.set_xticks(range(len(counts)), LABELS, rotation=90, fontsize=7)
        axes.set_xlabel("signed error (%)")
        axes.set_ylabel("entries")
        what = "library against ngspice" if population == "arcs" else "library against kit tables"
        axes.set_title(f"{flavour} {corner}: {what}, {len(errors)} entries", fontsize=9)
        figure.tight_layout()
        path = Path(folder) / f"{population}_{flavour}_{corner}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def write_tables(path, found, compass_rows, miss_lines, item_count):
    keys = list(found)
    header = ["Error (%)"] + [f"{'ngspice' if p == 'arcs' else 'kit'} {f} {c}" for p, f, c in keys]
    counts = [histogram(found[key]) for key in keys]
    rows = [[label] + [column[index] for column in counts] for index, label in enumerate(LABELS)]
    rows.append(["entries"] + [len(found[key]) for key in keys])
    lines = [".. Generated by kuvas report --tables; do not edit.", ""]
    lines += _table("The table below counts the signed errors per flavour and corner, of the "
                    "library against ngspice (arcs items) and against the kit's tables "
                    "(reference rows).", header, rows)
    shown = lambda value: "no items" if value is None else f"{value:+.2f}"
    lines += _table("The table below gives the largest error of each cell kind and arc type, "
                    "on grid points and between them.",
                    ["Cell", "Arc type", "On points (%)", "Between (%)", "Items"],
                    [[base, kind, shown(on), shown(between), count]
                     for base, kind, on, between, count in compass_rows])
    lines += ["The misses by cell and arc are listed below.", "", "::", ""]
    lines += [f"   {line}" for line in (miss_lines or [f"no misses, {item_count} items read"])]
    lines.append("")
    Path(path).write_text("\n".join(lines))


# ---- command line ------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--signoff", default="build/signoff/kuvas",
                        help="signoff's output folder, holding report.json and models/")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--cells", default="build/cells", help="cell files and their status records")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--tables", metavar="FILE", help="also write the report's tables here")


def command(args):
    folder = Path(args.signoff)
    items, liberty_items = read_report(folder / "report.json")
    reference, zero = read_reference(folder / "models" / "reference.tt.csv")
    try:
        report = json.loads((folder / "report.json").read_text())
        libraries = [path for path in report.get("inputs", {}) if path.endswith(".lib")]
        pending_text = Path(args.pending).read_text()
    except OSError as error:
        raise KuvasError(f"can't read {error.filename}: {error.strerror}")
    if not libraries:
        raise KuvasError(f"{folder / 'report.json'} names no Liberty file among its inputs")
    groups = arc_types(libraries)

    found = populations(items, reference)
    compass_rows = compass(items, groups)
    miss_lines = misses(items, liberty_items, read_statuses(args.cells), pending_text)

    os.makedirs(args.out, exist_ok=True)
    pictures = write_pictures(args.out, found)
    for (population, flavour, corner), errors in found.items():
        what = "ngspice" if population == "arcs" else "kit"
        print(f"{flavour} {corner} against {what}: {len(errors)} entries, "
              f"median {statistics.median(errors):+.2f}%, largest {max(errors, key=abs):+.2f}%")
    if zero:
        print(f"reference rows with a kit value of 0 ps, left out of the histogram: {zero}")
    print(f"{len(pictures)} pictures in {args.out}")
    for line in miss_lines or [f"no misses, {len(items)} items read"]:
        print(line)
    if args.tables:
        write_tables(args.tables, found, compass_rows, miss_lines, len(items))
    return 0
