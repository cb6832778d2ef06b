# ------------------------------------------------------------------------------
# derate.py    Fresh-to-aged delay figures of the written libraries
# ------------------------------------------------------------------------------

import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from kuvas import KuvasError
from kuvas.liberty import library_name

DELAYS = ("cell_rise", "cell_fall")


def delay_tables(path):
    """{(cell, pin, related, when, table): {(slew, load): ps}} of one library."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, Exception) as error:
        raise KuvasError(f"can't read library {path}: {error}")
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = str(timing["when"]).strip('"') if timing["when"] else ""
                for name in DELAYS:
                    table = timing.get_group(name)
                    index_1 = [float(x) for x in table.get_array("index_1")[0]]
                    index_2 = [float(x) for x in table.get_array("index_2")[0]]
                    values = table.get_array("values")
                    entries = {(x, y): float(values[i][j]) for i, x in enumerate(index_1) for j, y in enumerate(index_2)}
                    found[(str(cell.args[0]), str(pin.args[0]), related, when, name)] = entries
    if not found:
        raise KuvasError(f"library {path} holds no delay table")
    return found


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
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    parser.add_argument("--fresh", default="tt")
    parser.add_argument("--aged", default="tt_aged")


def command(args):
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
