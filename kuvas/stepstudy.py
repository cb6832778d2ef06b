# ------------------------------------------------------------------------------
# stepstudy.py    Step-halving study on a fixed sample of points
# ------------------------------------------------------------------------------

import csv
from pathlib import Path

from kuvas import KuvasError, engine
from kuvas.library import read_library
from kuvas.characterise import (DIVISIONS, add_input_arguments, arc_deck, load_facts, operating_points,
                                prepare)

BOUND_PCT = 0.5
# INVx8 R at tt_aged has the longest edges: at a first window of 10 time constants its slew at
# 80 ps and 368.64 fF moved by 0.569% when the step was halved (finding T9).
CELLS     = (("INVx1_ASAP7_75t_R", "tt"), ("NAND3xp33_ASAP7_75t_R", "tt"), ("INVx8_ASAP7_75t_SL", "tt"),
             ("INVx8_ASAP7_75t_R", "tt_aged"))
NORMAL    = DIVISIONS
HALVED    = 2 * DIVISIONS
MEASURES  = ("delay_first", "delay_second", "slew_first", "slew_second")


def sample_points(arc):
    """Fastest, middle and slowest slew against lightest, middle and heaviest load of the kit grid."""
    pick = lambda index: sorted({index[0], index[len(index) // 2], index[-1]})
    return [(x, y) for x in pick(arc.index_1) for y in pick(arc.index_2)]


def change(normal, halved):
    """Relative change in percent of one measure when the largest step is halved."""
    if normal == 0:
        raise KuvasError("a measure of zero can't be compared in per cent")
    return abs(halved - normal) / abs(normal) * 100


def study(cells, cache_root, run_root):
    rows = []
    caches = {id(cell): engine.Cache(Path(cache_root) / cell.corner / cell.name) for cell in cells}
    operating_points(cells, lambda pairs: engine.run_decks([(caches[id(cell)], deck) for cell, deck in pairs],
                                                           run_root))
    for cell in cells:
        if cell.failures:
            raise KuvasError(f"{cell.name}: {cell.failures[0]}")
    jobs = []
    for cell in cells:
        arc = cell.arcs[0]
        points = sample_points(arc)
        decks = {divisions: arc_deck(cell, arc, 0, points, divisions) for divisions in (NORMAL, HALVED)}
        jobs.append((cell, arc, points, decks))
    results = engine.run_decks([(caches[id(cell)], deck) for cell, _, _, decks in jobs for deck in decks.values()],
                               run_root)
    for cell, arc, points, decks in jobs:
        normal, halved = results[decks[NORMAL].key], results[decks[HALVED].key]
        for point, first, second in zip(points, normal, halved):
            if not (first.ok and second.ok):
                raise KuvasError(f"{cell.name} at {point}: {first.reason or second.reason}")
            for measure in MEASURES:
                rows.append({"cell": cell.name, "corner": cell.corner, "arc": arc.label, "slew": point[0],
                             "load": point[1],
                             "measure": measure, "normal_ps": first.values[measure] * 1e12,
                             "halved_ps": second.values[measure] * 1e12,
                             "change_pct": change(first.values[measure], second.values[measure])})
    return rows


def add_arguments(parser):
    parser.add_argument("--out", default="build/study/step.csv")
    add_input_arguments(parser, cache="build/cache/study")


def command(args):
    library = read_library(args.library)
    facts = load_facts(args.facts)
    cells = [prepare(name, corner, library["corner"][corner], facts, args.netlists) for name, corner in CELLS]
    rows = study(cells, args.cache, args.run)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    largest = max(rows, key=lambda row: row["change_pct"])
    print(f"step study: {len(rows)} entries of {len(CELLS)} cells; largest change {largest['change_pct']:.3f}% "
          f"({largest['cell']} at {largest['corner']} {largest['measure']} at slew {largest['slew']} ps, "
          f"load {largest['load']} fF); "
          f"bound {BOUND_PCT}%")
    return 0 if largest["change_pct"] <= BOUND_PCT else 1
