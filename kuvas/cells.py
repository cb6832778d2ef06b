# ------------------------------------------------------------------------------
# cells.py    Cell sets of library.toml for make
# ------------------------------------------------------------------------------

import re

from kuvas import KuvasError
from kuvas.library import read_library

SUFFIX       = "_ASAP7_75t_"
CELL_PATTERN = re.compile(r"^(\w+)_ASAP7_75t_(R|L|SL)$")


def full_name(base, flavour):
    return f"{base}{SUFFIX}{flavour}"


def base_and_flavour(cell):
    """(base, flavour) of a full cell name such as INVx1_ASAP7_75t_R."""
    match = CELL_PATTERN.match(cell)
    if not match:
        raise KuvasError(f"cell {cell}: not a full ASAP7 cell name such as INVx1{SUFFIX}R")
    return match.group(1), match.group(2)


def cell_set(library, name):
    """[(base, flavour)] of the default library, the CI sample, its sigma sample, or the midpoint or
    start study."""
    if name == "library":
        return [(base, flavour) for flavour in library["flavours"] for base in library["library"]["cells"]]
    if name == "sample":
        return [tuple(pair) for pair in library["sample"]["cells"]]
    if name == "sigma":
        return [tuple(pair) for pair in library.get("sigma", {}).get("cells", [])]
    if name in ("midpoints", "starts"):
        beside = library.get("study" if name == "midpoints" else "starts", {}).get("cells", [])
        pairs = [tuple(pair) for pair in library["sample"]["cells"] + beside]
        return list(dict.fromkeys(pairs))
    raise KuvasError(f"cell set {name} is not library, sample, sigma, midpoints or starts")


def add_arguments(parser):
    parser.add_argument("--set", dest="which", default="library", help="library, sample, sigma, midpoints or starts")
    parser.add_argument("--flavour", default=None)
    parser.add_argument("--flavours", action="store_true", help="print the flavours the set holds")
    parser.add_argument("--library", default="library.toml")


def command(args):
    pairs = [pair for pair in cell_set(read_library(args.library), args.which) if args.flavour in (None, pair[1])]
    if args.flavours:
        print(" ".join(dict.fromkeys(flavour for _, flavour in pairs)))
        return 0
    print(" ".join(full_name(base, flavour) for base, flavour in pairs))
    return 0
