# ------------------------------------------------------------------------------
# library.py    Reader of library.toml, checked
# ------------------------------------------------------------------------------

import tomllib

from kuvas import KuvasError

FLAVOURS  = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
PROCESSES = {"tt": "TT", "ss": "SS", "ff": "FF"}


def read_library(path):
    """Flavours, corners, profile and cell lists of library.toml."""
    try:
        with open(path, "rb") as handle:
            library = tomllib.load(handle)
    except FileNotFoundError:
        raise KuvasError(f"library description {path} does not exist") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KuvasError(f"library description {path}: {error}") from None

    flavours = library.get("flavours")
    if not isinstance(flavours, list) or not flavours:
        raise KuvasError(f"{path}: flavours must be a list such as [\"R\", \"L\", \"SL\"]")
    for flavour in flavours:
        if flavour not in FLAVOURS:
            raise KuvasError(f"{path}: flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")

    if not isinstance(library.get("profile"), str):
        raise KuvasError(f"{path}: profile must name a profile file")

    corners = library.get("corners")
    if not isinstance(corners, list) or not corners:
        raise KuvasError(f"{path}: corners must be a list of corner names")
    tables = library.get("corner", {})
    for corner in corners:
        table = tables.get(corner)
        if not isinstance(table, dict):
            raise KuvasError(f"{path}: corner {corner!r} has no [corner.{corner}] table")
        if table.get("process") not in PROCESSES:
            raise KuvasError(f"{path}: corner {corner}: process {table.get('process')!r} "
                             f"is not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KuvasError(f"{path}: corner {corner}: {key} must be a number")
        if not isinstance(table.get("aged"), bool):
            raise KuvasError(f"{path}: corner {corner}: aged = {table.get('aged')!r} is not true or false")

    cells = library.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise KuvasError(f"{path}: [library] cells must be a list of base names")
    for group in ("sample", "study", "sigma", "starts"):
        for pair in library.get(group, {}).get("cells", []):
            if (not isinstance(pair, list) or len(pair) != 2 or not isinstance(pair[0], str)
                    or pair[1] not in FLAVOURS):
                raise KuvasError(f"{path}: [{group}] entry {pair!r} must be [base name, flavour]")
    return library
