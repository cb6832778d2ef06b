# ------------------------------------------------------------------------------
# pointstudy.py    Where the time of one transient point goes
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from kuvas import KuvasError, engine, rst
from kuvas.characterise import (DIVISIONS, SETTINGS, SETTLE, add_input_arguments, arc_deck, load_facts,
                                operating_points, prepare)
from kuvas.library import read_library
from kuvas.stepstudy import change

# POINTS in the Makefile names the same cells, for their netlists
CELLS    = ("INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_L")
CORNERS  = ("tt", "tt_aged")
COST     = re.compile(r"^kuvas cost (\S+) try (\S+) timepoints (\S+) before (\S+) first (\S+) "
                      r"first_quiet (\S+) second_quiet (\S+)\s*$", re.M)
STEPS    = ("timepoints", "before", "first", "first_quiet", "second_quiet")
USAGE    = {"iterations": r"Total iterations = (\S+)", "transient_iterations": r"Transient iterations = (\S+)",
            "accepted": r"Accepted timepoints = (\S+)", "rejected": r"Rejected timepoints = (\S+)"}


def read_tries(text, count):
    """Every try of every point of a measured deck: {point: [try figures]}. A try whose figures
    are missing or garbled fails the study."""
    tries = {point: [] for point in range(count)}
    start = 0
    for match in COST.finditer(text):
        try:
            point, number = int(match.group(1)), int(float(match.group(2)))
            steps = dict(zip(STEPS, (float(match.group(index)) for index in range(3, 8))))
        except ValueError:
            raise KuvasError(f"garbled cost line {match.group(0)!r}")
        if point not in tries or number != len(tries[point]):
            raise KuvasError(f"cost line out of order: {match.group(0)!r}")
        span = text[start:match.start()]
        figures = {}
        for name, pattern in USAGE.items():
            found = re.findall(pattern, span)
            if len(found) != 1:
                raise KuvasError(f"point {point} try {number}: {len(found)} lines of {name} before its cost line")
            figures[name] = float(found[0])
        tries[point].append(figures | steps)
        start = match.end()
    empty = [point for point, found in tries.items() if not found]
    if empty:
        raise KuvasError(f"no cost line for points {empty}")
    return tries


def breakdown(tries, deck_cpu_s):
    """Where the time of a point goes, per point: Newton iterations of the operating point and of
    the transient, and the transient's time steps before the first edge, during each edge and in
    each settled tail, all of the try that was kept; the share of iterations spent in tries run
    again with a longer window; and the deck's core-seconds a point."""
    kept = [found[-1] for found in tries.values()]
    every = [figures for found in tries.values() for figures in found]
    points = len(kept)

    def mean(name):
        return sum(figures[name] for figures in kept) / points

    second = [figures["timepoints"] - figures["before"] - figures["first"] for figures in kept]
    return {"points": points, "cpu_ms": 1000 * deck_cpu_s / points,
            "operating_iterations": mean("iterations") - mean("transient_iterations"),
            "transient_iterations": mean("transient_iterations"),
            "again_pct": 100 * (1 - sum(figures["iterations"] for figures in kept)
                                / sum(figures["iterations"] for figures in every)),
            "again_points": sum(len(found) > 1 for found in tries.values()),
            "timepoints": mean("timepoints"), "before": mean("before"),
            "first_edge": mean("first") - mean("first_quiet"), "first_quiet": mean("first_quiet"),
            "second_edge": sum(second) / points - mean("second_quiet"), "second_quiet": mean("second_quiet"),
            "rejected": mean("rejected")}


MEASURES = ("delay", "slew")      # of one run, an edge from one start

# Other simulator settings of the same decks: text replaced in the options, the largest
# step as 1/divisions of a ramp and its window, and the first window's time constants.
VARIANTS = (("reference", {"replace": ("reltol=1e-4", "reltol=1e-5"), "divisions": 200}),
            ("trtol 3", {"replace": ("trtol=1", "trtol=3")}),
            ("chgtol 5e-18", {"replace": ("chgtol=1e-18", "chgtol=5e-18")}),
            ("method trap", {"replace": ("method=gear", "method=trap")}),
            ("divisions 25", {"divisions": 25}),
            ("window 10 RC", {"settle": 10}))


def largest_change(points, against):
    """The largest relative change in per cent of any measure of any point against the same
    point of another run. A failed point or a measure of zero fails the study."""
    if len(points) != len(against):
        raise KuvasError(f"{len(points)} points against {len(against)}")
    largest = 0.0
    for number, (point, other) in enumerate(zip(points, against)):
        if not (point.ok and other.ok):
            raise KuvasError(f"point {number} failed: {point.reason or other.reason}")
        for name in MEASURES:
            try:
                largest = max(largest, change(other.values[name], point.values[name]))
            except KuvasError as error:
                raise KuvasError(f"point {number}, {name}: {error}")
    return largest


def study(library, facts, netlists, cache_root, run_root, cells=CELLS, corners=CORNERS, variants=VARIANTS):
    """One measured deck for each cell and corner, the first state of the cell's first arc on its
    kit grid, and the same deck under each variant of the settings."""
    prepared = [prepare(name, corner, library["corner"][corner], facts, netlists) for corner in corners for name in cells]
    caches = {id(cell): engine.Cache(Path(cache_root) / cell.corner / cell.name) for cell in prepared}
    operating_points(prepared, lambda pairs: engine.run_decks([(caches[id(cell)], deck) for cell, deck in pairs],
                                                              run_root))
    decks = []
    for cell in prepared:
        if cell.failures:
            raise KuvasError(f"{cell.name} at {cell.corner}: {cell.failures[0]}")
        arc = cell.arcs[0]
        points = [(x, y) for x in arc.index_1 for y in arc.index_2]
        plain = dict(SETTINGS)["plain"]
        found = {"present": arc_deck(cell, arc, 0, points, measure=True)}
        for name, variant in variants:
            old, new = variant.get("replace", ("", ""))
            if old not in plain:
                raise KuvasError(f"variant {name}: {old!r} is not in the options {plain!r}")
            found[name] = arc_deck(cell, arc, 0, points, measure=True, options=plain.replace(old, new),
                                   divisions=variant.get("divisions", DIVISIONS), settle=variant.get("settle", SETTLE))
        decks.append((cell, arc, found))
    # Every deck runs one at a time, for its own CPU time, and none comes from a cache.
    logs = {}
    for _, _, found in decks:
        for deck in found.values():
            logs[deck.key] = engine._run(deck, run_root)
    rows, settings = [], []
    for cell, arc, found in decks:
        results = {}
        for name, deck in found.items():
            text, cost = logs[deck.key]
            results[name] = engine.parse_log(text, deck.names, deck.count)
            failed = [point.reason for point in results[name] if not point.ok]
            if failed:
                raise KuvasError(f"{deck.name} ({name}): {failed[0]}")
            figures = breakdown(read_tries(text, deck.count), cost["cpu_s"])
            if name == "present":
                rows.append({"cell": cell.name, "corner": cell.corner, "arc": arc.label} | figures)
            settings.append({"cell": cell.name, "corner": cell.corner, "variant": name, "cpu_ms": figures["cpu_ms"],
                             "iterations": figures["operating_iterations"] + figures["transient_iterations"],
                             "again_points": figures["again_points"]})
        for row in settings[-len(found):]:
            row["change_pct"] = largest_change(results[row["variant"]], results["present"])
            row["reference_pct"] = largest_change(results[row["variant"]], results["reference"])
    return rows, settings


# ---- command -----------------------------------------------------------------

COLUMNS = (("cell", "Cell", "{}"), ("corner", "Corner", "{}"), ("points", "Points", "{}"),
           ("cpu_ms", "ms a run", "{:.1f}"), ("operating_iterations", "Op. iter.", "{:.0f}"),
           ("transient_iterations", "Tran. iter.", "{:.0f}"), ("again_pct", "Again %", "{:.1f}"),
           ("timepoints", "Steps", "{:.0f}"), ("before", "Before", "{:.0f}"), ("first_edge", "Edge 1", "{:.0f}"),
           ("first_quiet", "Settled 1", "{:.0f}"), ("second_edge", "Edge 2", "{:.0f}"),
           ("second_quiet", "Settled 2", "{:.0f}"), ("rejected", "Rejected", "{:.0f}"))


SETTING_COLUMNS = (("cell", "Cell", "{}"), ("corner", "Corner", "{}"), ("variant", "Setting", "{}"),
                   ("cpu_ms", "ms a run", "{:.1f}"), ("iterations", "Iterations a run", "{:.0f}"),
                   ("again_points", "Tried again", "{}"),
                   ("change_pct", "Largest change (%)", "{:.3f}"), ("reference_pct", "Off reference (%)", "{:.3f}"))


def table(caption, rows, columns=COLUMNS):
    """Lines of an RST table of the rows, introduced by the caption."""
    return rst.table(caption, [heading for _, heading, _ in columns],
                     [[form.format(row[name]) for name, _, form in columns] for row in rows])


def add_arguments(parser):
    parser.add_argument("--out", default="build/study/points.rst")
    add_input_arguments(parser, cache="build/cache/study")


def command(args):
    library = read_library(args.library)
    rows, settings = study(library, load_facts(args.facts), args.netlists, args.cache, Path(args.run) / "points")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = [".. Generated by kuvas point-study; do not edit.", ""]
    lines += table("One deck of each cell and corner on its kit grid, with the steps and iterations per point of "
                   "the try that was kept:", rows)
    lines += table("The same decks under other settings, against the present ones and against the reference:",
                   settings, SETTING_COLUMNS)
    text = "\n".join(lines)
    out.write_text(text)
    print(text, end="")
    return 0
