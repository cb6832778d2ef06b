# ------------------------------------------------------------------------------
# derate.py    Fresh-to-aged delay figures of the written libraries
# ------------------------------------------------------------------------------

import csv
import fnmatch
import math
import re
import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from kuvas import KuvasError
from kuvas.liberty import library_comment, library_name
from kuvas.pending import present_keys

DELAYS   = ("cell_rise", "cell_fall")
# OpenSTA looks a cell-delay derate up by the arc's input edge (Search::timingDerate
# takes arc->fromEdge()), so a table's factor goes under the input edge that
# drives its output edge.
INPUT_EDGES = {("negative_unate", "cell_rise"): ("fall",), ("negative_unate", "cell_fall"): ("rise",),
               ("positive_unate", "cell_rise"): ("rise",), ("positive_unate", "cell_fall"): ("fall",),
               ("non_unate", "cell_rise"): ("rise", "fall"), ("non_unate", "cell_fall"): ("rise", "fall")}
FLOOR_PS = 40.0        # ratios only where the fresh delay is at least this


def delay_tables(path, senses=None):
    """{(cell, pin, related, when, table): {(slew, load): ps}} of one library.

    When senses is a dict, it receives the timing_sense of every key.
    """
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, Exception) as error:
        raise KuvasError(f"can't read library {path}: {error}")
    # A table without index lines takes them from its template.
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = str(timing["when"]).strip('"') if timing["when"] else ""
                for name in DELAYS:
                    table = timing.get_group(name)
                    template = templates.get(str(table.args[0]))
                    index_1, index_2 = (
                        [float(x) for x in (table if table[index] is not None else template).get_array(index)[0]]
                        for index in ("index_1", "index_2"))
                    values = table.get_array("values")
                    entries = {(x, y): float(values[i][j]) for i, x in enumerate(index_1) for j, y in enumerate(index_2)}
                    key = (str(cell.args[0]), str(pin.args[0]), related, when, name)
                    found[key] = entries
                    if senses is not None:
                        senses[key] = str(timing["timing_sense"]).strip('"') if timing["timing_sense"] else ""
    if not found:
        raise KuvasError(f"library {path} holds no delay table")
    return found


# ---- derate ratios -----------------------------------------------------------

def present_rows(pending_text):
    """Item patterns of the pending list's liberty present rows, for example AOI22*/tt_aged/present."""
    return [pattern for _, pattern in present_keys(pending_text)]


def shared_cells(fresh, aged, corners, waived=()):
    """Cells both libraries hold; a cell in only one fails unless a present row waives it."""
    cells = [{key[0] for key in tables} for tables in (fresh, aged)]
    for holder, lacking, corner in ((0, 1, corners[1]), (1, 0, corners[0])):
        for cell in sorted(cells[holder] - cells[lacking]):
            item = f"{cell}/{corner}/present"
            if not any(fnmatch.fnmatchcase(item, pattern) for pattern in waived):
                raise KuvasError(f"{cell} is missing at {corner}, and signoff/pending has no "
                                 f"present row for it")
    return cells[0] & cells[1]


def cell_ratios(fresh, aged, cells, senses, floor_ps=FLOOR_PS):
    """({cell: {input edge: [aged/fresh]}}, {cell: [aged - fresh in ps]}, [every ratio once]).

    A ratio is taken where the fresh delay is at least floor_ps and filed under
    the input edges that OpenSTA derates with it; the increase in ps is kept for
    the entries below it. Refinement adds index points per corner, so only the
    points both tables hold count. An arc that one library holds and the other
    lacks fails.
    """
    ratios = {cell: {"rise": [], "fall": []} for cell in cells}
    small = {cell: [] for cell in cells}
    used = []
    for one, other, name in ((fresh, aged, "aged"), (aged, fresh, "fresh")):
        for key in one:
            if key[0] in cells and key not in other:
                raise KuvasError(f"{name} library lacks {key[4]} of {key[0]} {key[2]}->{key[1]}"
                                 + (f" when {key[3]}" if key[3] else ""))
    for key, entries in fresh.items():
        if key[0] not in cells:
            continue
        edges = INPUT_EDGES.get((senses.get(key), key[4]))
        if edges is None:
            raise KuvasError(f"{key[4]} of {key[0]} {key[2]}->{key[1]} has timing_sense "
                             f"{senses.get(key)!r}, so its input edge is unknown")
        shared = [point for point in entries if point in aged[key]]
        if not shared:
            raise KuvasError(f"{key[4]} of {key[0]} {key[2]}->{key[1]} shares no index point "
                             f"between the two libraries")
        for point in shared:
            value, late = entries[point], aged[key][point]
            if value >= floor_ps:
                used.append(late / value)
                for edge in edges:
                    ratios[key[0]][edge].append(late / value)
            else:
                small[key[0]].append(late - value)
    return ratios, small, used


def round_up(ratio, places=4):
    """The ratio rounded up, so a written derate never falls below it."""
    scale = 10 ** places
    return math.ceil(ratio * scale - 1e-9) / scale


def derate_lines(fresh_library, ratios):
    """set_timing_derate lines: the flavour first, from the largest ratio of its cells, then each cell."""
    lines = []
    for edge in ("rise", "fall"):
        largest = [max(edges[edge]) for edges in ratios.values() if edges[edge]]
        if not largest:
            raise KuvasError(f"no {edge} delay entry of at least {FLOOR_PS:g} ps in {fresh_library}")
        lines.append(f"set_timing_derate -late -cell_delay -{edge} {round_up(max(largest)):.4f}")
    for cell in sorted(ratios):
        for edge in ("rise", "fall"):
            if ratios[cell][edge]:
                lines.append(f"set_timing_derate -late -cell_delay -{edge} "
                             f"{round_up(max(ratios[cell][edge])):.4f} "
                             f"[get_lib_cells {fresh_library}/{cell}]")
    return lines


def summary_row(flavour, used, small):
    if not used:
        raise KuvasError(f"flavour {flavour}: no delay entry of at least {FLOOR_PS:g} ps")
    below = [value for values in small.values() for value in values]
    return {"flavour": flavour, "least": min(used), "median": statistics.median(used),
            "largest": max(used), "entries": len(used), "entries_below": len(below),
            "largest_increase_below_ps": max(below) if below else None}


def shift_figures(fresh, aged, floor_ps=2.0, share=0.05):
    """(aged - fresh) / max(share * aged, floor) for every delay entry that both libraries hold."""
    figures = []
    for key, entries in fresh.items():
        if key not in aged:
            raise KuvasError(f"aged library lacks {key[4]} of {key[0]} {key[2]}->{key[1]}")
        for point, value in entries.items():
            if point in aged[key]:
                late = aged[key][point]
                figures.append((late - value) / max(share * late, floor_ps))
    if not figures:
        raise KuvasError("fresh and aged libraries share no delay entry")
    return figures


SHIFT_BOUND = 4.0


def short_flavours(medians, bound=SHIFT_BOUND):
    """Flavours whose median figure lies below the bound, in the order given."""
    return [flavour for flavour, median in medians.items() if not median >= bound]


def add_arguments(parser):
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--figure", action="store_true",
                        help="print the median shift figure per flavour")
    action.add_argument("--check", action="store_true",
                        help=f"print it and fail when a flavour lies below {SHIFT_BOUND:g}")
    action.add_argument("--tcl", metavar="FOLDER",
                        help="write FLAVOUR.tcl derates and summary.csv to FOLDER")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    parser.add_argument("--fresh", default="tt")
    parser.add_argument("--aged", default="tt_aged")
    parser.add_argument("--pending", default="signoff/pending",
                        help="pending list whose present rows may excuse a missing cell")


def command(args):
    if args.tcl:
        return write_derates(args)
    medians = {}
    for flavour in args.flavours:
        paths = [Path(args.lib) / corner / f"{library_name(flavour, corner)}.lib" for corner in (args.fresh, args.aged)]
        figures = shift_figures(*(delay_tables(path) for path in paths))
        medians[flavour] = statistics.median(figures)
        print(f"{flavour}: median (aged - fresh) / max(0.05 aged, 2 ps) = {medians[flavour]:.2f} "
              f"over {len(figures)} delay entries")
    if args.check:
        short = short_flavours(medians)
        if short:
            raise KuvasError(f"shift figure below {SHIFT_BOUND:g} in "
                             + ", ".join(f"{flavour} ({medians[flavour]:.3f})" for flavour in short))
        print(f"every flavour at least {SHIFT_BOUND:g}")
    return 0


def write_derates(args):
    try:
        waived = present_rows(Path(args.pending).read_text())
    except OSError as error:
        raise KuvasError(f"can't read {args.pending}: {error.strerror}")
    folder = Path(args.tcl)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for flavour in args.flavours:
        names = [library_name(flavour, corner) for corner in (args.fresh, args.aged)]
        paths = [Path(args.lib) / corner / f"{name}.lib" for corner, name in zip((args.fresh, args.aged), names)]
        senses = {}
        fresh, aged = delay_tables(paths[0], senses), delay_tables(paths[1])
        cells = shared_cells(fresh, aged, (args.fresh, args.aged), waived)
        ratios, small, used = cell_ratios(fresh, aged, cells, senses)
        try:
            comment = library_comment(paths[1].read_text())
        except OSError as error:
            raise KuvasError(f"can't read library {paths[1]}: {error.strerror}")
        found = re.search(r"\bprofile \S+ sha256 .*$", comment)
        profile = found.group(0) if found else ""
        if not profile:
            raise KuvasError(f"library {paths[1]} names no ageing profile in its comment")
        text = [f"# {flavour}.tcl    Late cell-delay derates of {names[0]} towards {names[1]}",
                "# Generated by kuvas derate --tcl from the two libraries; do not edit.",
                f"# {profile}",
                f"# Largest ratios aged / fresh of {len(cells)} cells over the delay entries of "
                f"at least {FLOOR_PS:g} ps, rounded up.",
                "# -rise and -fall name the input edge of an arc, as OpenSTA applies them, so the",
                "# output rise of an inverting cell stands under -fall.",
                ""] + derate_lines(names[0], ratios)
        (folder / f"{flavour}.tcl").write_text("\n".join(text) + "\n")
        row = summary_row(flavour, used, small)
        rows.append(row)
        increase = row["largest_increase_below_ps"]
        print(f"{flavour}: ratio least {row['least']:.4f}, median {row['median']:.4f}, largest "
              f"{row['largest']:.4f} over {row['entries']} entries; below {FLOOR_PS:g} ps "
              + (f"{row['entries_below']} entries, largest increase {increase:.2f} ps"
                 if increase is not None else "no entry"))
    with open(folder / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "least", "median", "largest", "entries", "entries_below_40ps",
                         "largest_increase_below_40ps_ps"])
        for row in rows:
            increase = row["largest_increase_below_ps"]
            writer.writerow([row["flavour"], f"{row['least']:.4f}", f"{row['median']:.4f}",
                             f"{row['largest']:.4f}", row["entries"], row["entries_below"],
                             "" if increase is None else f"{increase:.3f}"])
    return 0
