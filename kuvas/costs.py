# ------------------------------------------------------------------------------
# costs.py    Cost figures of the characterisation runs
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

from kuvas import KuvasError


def summary(folder):
    """Figures over every corner's costs.json and status files under a cells folder."""
    decks, sweeps, simulated, cells = [], [], [], []
    for costs in sorted(Path(folder).glob("*/costs.json")):
        spent = json.loads(costs.read_text())["decks"]
        decks += spent
        for status in sorted(costs.parent.glob("*.status.json")):
            record = json.loads(status.read_text())
            missing = [key for key in ("cell", "corner", "ok", "points", "arcs") if key not in record]
            if missing:
                raise KuvasError(f"{status} lacks {', '.join(missing)}")
            sweeps += [rows * columns for rows, columns in record["arcs"].values()]
            if record.get("sweeps"):
                simulated.append(record["points"] / record["sweeps"])
            core_s = sum(deck["cpu_s"] for deck in spent if deck["deck"].split("/")[0] == record["cell"])
            cells.append({"cell": record["cell"], "corner": record["corner"], "ok": record["ok"],
                          "sweeps": record.get("sweeps", 0), "rounds": record.get("rounds", 0),
                          "points": record["points"], "core_s": core_s})
    if not decks:
        raise KuvasError(f"no costs.json under {folder}: nothing was simulated in this build")
    arcs = [deck for deck in decks if deck["deck"].split("/")[1] not in ("capacitance", "truth")]
    points = sum(deck["points"] for deck in arcs)
    seconds = sum(deck["cpu_s"] for deck in arcs)
    return {"decks": len(decks), "core_seconds": sum(deck["cpu_s"] for deck in decks),
            "transient_points": points, "seconds_per_point": seconds / points if points else float("nan"),
            "peak_mb": max(deck["peak_kb"] for deck in decks) / 1024,
            "grid_points_per_sweep": sum(sweeps) / len(sweeps) if sweeps else float("nan"),
            "simulated_per_sweep": sum(simulated) / len(simulated) if simulated else float("nan"),
            "cells": cells}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else "build/cells"
    try:
        found = summary(folder)
    except KuvasError as error:
        print(f"kuvas costs: {error}", file=sys.stderr)
        return 1
    print(f"characterisation: {found['core_seconds']:.0f} core-seconds in {found['decks']} decks (simulated in this build)")
    print(f"transient points: {found['transient_points']}, {1000 * found['seconds_per_point']:.1f} ms each on one core")
    print(f"grid points per sweep after refinement: {found['grid_points_per_sweep']:.0f}; "
          f"points simulated per sweep with the tested midpoints: {found['simulated_per_sweep']:.0f}")
    print(f"peak memory of one ngspice process: {found['peak_mb']:.0f} MB")
    print("where the points go (core-seconds simulated in this build; 0 where the cache served):")
    for cell in found["cells"]:
        print(f"  {cell['corner']:8} {cell['cell']:26} {cell['sweeps']:3} sweeps {cell['rounds']:2} rounds "
              f"{cell['points']:6} points {cell['core_s']:8.1f} core-s" + ("" if cell["ok"] else "  left out"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
