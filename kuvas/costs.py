# ------------------------------------------------------------------------------
# costs.py    Cost figures of the characterisation runs
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from kuvas import KuvasError
from kuvas.cells import base_and_flavour
from kuvas.characterise import arc_deck_name, owner

STATUS_KEYS = ("cell", "corner", "ok", "points", "entries", "arcs")


def _read(path):
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise KuvasError(f"{path} can't be read: {error}")


def summary(folder):
    """Figures over every corner's costs.json and status files under a cells folder."""
    decks, runs, cells = [], {}, []
    for costs in sorted(Path(folder).glob("*/costs.json")):
        report = _read(costs)
        missing = [key for key in ("corner", "decks", "wall_s") if key not in report]
        if missing:
            raise KuvasError(f"{costs} lacks {', '.join(missing)}")
        # Builds before the one pool named decks without their corner, one corner a run, and
        # kept no worker count.
        spent = [deck if deck["deck"].startswith(report["corner"] + "/")
                 else dict(deck, deck=f"{report['corner']}/{deck['deck']}") for deck in report["decks"]]
        decks += spent
        # corners characterised together share one wall time and one pool
        run = runs.setdefault((tuple(report.get("corners", [report["corner"]])), report["wall_s"]),
                              {"wall_s": report["wall_s"], "workers": report.get("workers"), "core_s": 0.0})
        run["core_s"] += sum(deck["cpu_s"] for deck in spent)
        for status in sorted(costs.parent.glob("*.status.json")):
            record = _read(status)
            missing = [key for key in STATUS_KEYS if key not in record]
            if missing:
                raise KuvasError(f"{status} lacks {', '.join(missing)}")
            mine = f"{record['corner']}/{record['cell']}"
            core_s = sum(deck["cpu_s"] for deck in spent if owner(deck["deck"]) == mine and not sigma_deck(deck["deck"]))
            moments = sum(deck["cpu_s"] for deck in spent if owner(deck["deck"]) == mine and sigma_deck(deck["deck"]))
            cells.append({"cell": record["cell"], "kind": base_and_flavour(record["cell"])[0],
                          "corner": record["corner"], "ok": record["ok"], "sweeps": record.get("sweeps", 0),
                          "rounds": record.get("rounds", 0), "points": record["points"],
                          # builds before the start rule kept no count of their runs
                          "transients": record.get("transients"),
                          "entries": record["entries"], "core_s": core_s, "sigma_core_s": moments,
                          "sigma_runs": per_base_point(record.get("sigma") or {})})
    if not decks:
        raise KuvasError(f"no costs.json under {folder}: nothing was simulated in this build")
    arcs = [deck for deck in decks if arc_deck_name(deck["deck"])]
    moments = [deck for deck in decks if sigma_deck(deck["deck"])]
    points = sum(deck["points"] for deck in arcs)
    seconds = sum(deck["cpu_s"] for deck in arcs)
    entries = sum(cell["entries"] for cell in cells)
    counted = [run for run in runs.values() if run["workers"]]
    busy = sum(run["wall_s"] * run["workers"] for run in counted)
    return {"decks": len(decks), "core_seconds": sum(deck["cpu_s"] for deck in decks),
            "transient_points": points, "seconds_per_point": seconds / points if points else float("nan"),
            "peak_mb": max(deck["peak_kb"] for deck in decks) / 1024,
            "simulated_points": sum(cell["points"] for cell in cells), "entries": entries,
            "points_per_entry": sum(cell["points"] for cell in cells) / entries if entries else float("nan"),
            "transients_per_entry": per_entry([cell["transients"] for cell in cells], entries),
            "core_use": sum(run["core_s"] for run in counted) / busy if busy else float("nan"),
            "wall_s": sum(run["wall_s"] for run in runs.values()),
            "sigma": {"decks": len(moments), "runs": sum(deck["points"] for deck in moments),
                      "pair_runs": sum(deck["points"] for deck in moments if "/sigma/pairs-" in deck["deck"]),
                      "core_s": sum(deck["cpu_s"] for deck in moments),
                      "peak_mb": max((deck["peak_kb"] for deck in moments), default=0) / 1024},
            "cells": cells, "kinds": kinds(cells)}


def per_entry(counts, entries):
    """Transients per written entry, or None where a build did not count them."""
    if not entries or any(count is None for count in counts):
        return None
    return sum(counts) / entries


def per_base_point(sigma):
    """(runs, devices x base points) of a cell's sigma decks, or None where it ran none or its
    build kept no count of base points."""
    if not sigma or "base_points" not in sigma:
        return None
    return sigma["runs"], sigma["devices"] * sigma["base_points"]


def sigma_deck(name):
    return name.split("/")[2] == "sigma"


def kinds(cells):
    """Points, written entries and core-seconds per cell kind and corner."""
    found = {}
    for cell in cells:
        row = found.setdefault((cell["kind"], cell["corner"]), {"kind": cell["kind"], "corner": cell["corner"],
                                                                "cells": 0, "points": 0, "entries": 0, "core_s": 0.0,
                                                                "sigma_core_s": 0.0, "transients": 0,
                                                                "sigma_runs": [0, 0]})
        row["cells"] += 1
        row["points"] += cell["points"]
        row["transients"] = None if row["transients"] is None or cell.get("transients") is None \
            else row["transients"] + cell["transients"]
        row["entries"] += cell["entries"]
        row["core_s"] += cell["core_s"]
        row["sigma_core_s"] += cell.get("sigma_core_s", 0.0)
        if row["sigma_runs"] is not None and cell.get("sigma_core_s"):
            own = cell.get("sigma_runs")
            row["sigma_runs"] = None if own is None else [row["sigma_runs"][0] + own[0], row["sigma_runs"][1] + own[1]]
    return [found[key] for key in sorted(found)]


def sigma_rate(row):
    """Sigma runs per device per base point of a row, as printed."""
    found = row.get("sigma_runs")
    return "-" if not found or not found[1] else f"{found[0] / found[1]:.2f}"


def use(found):
    share = found["core_use"]
    return "core use not recorded" if share != share else f"{100 * share:.0f}% of the pool's core time used"


def ratio(row):
    return row["points"] / row["entries"] if row["entries"] else float("nan")


def transients(row):
    """Transients per written entry of a row, as printed."""
    found = per_entry([row["transients"]], row["entries"])
    return "    -" if found is None else f"{found:5.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kuvas.costs")
    parser.add_argument("cells", nargs="?", default="build/cells", help="cells folder of a build")
    parser.add_argument("--before", help="cells folder of an earlier build, to print beside this one")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        found = summary(args.cells)
        earlier = summary(args.before) if args.before else None
    except KuvasError as error:
        print(f"kuvas costs: {error}", file=sys.stderr)
        return 1
    print(f"characterisation: {found['core_seconds']:.0f} core-seconds in {found['decks']} decks (simulated in this "
          f"build), {found['wall_s']:.0f} s wall, {use(found)}")
    print(f"arc deck runs (one transient each, an edge from one start): {found['transient_points']}, "
          f"{1000 * found['seconds_per_point']:.1f} ms each on one core")
    print(f"arc points simulated per written entry: {found['points_per_entry']:.2f} "
          f"({found['simulated_points']} points for {found['entries']} entries)")
    print("transients per written entry: " + ("not counted by this build" if found["transients_per_entry"] is None
                                             else f"{found['transients_per_entry']:.2f}"))
    print(f"peak memory of one ngspice process: {found['peak_mb']:.0f} MB")
    moments = found["sigma"]
    if moments["decks"]:
        print(f"sigma decks: {moments['decks']}, {moments['runs']} runs ({moments['pair_runs']} of device pairs), "
              f"{moments['core_s']:.0f} core-seconds, {1000 * moments['core_s'] / max(moments['runs'], 1):.1f} ms a run, "
              f"peak {moments['peak_mb']:.0f} MB")
    else:
        print("sigma decks: none simulated in this build")
    if earlier:
        print(f"before: {earlier['core_seconds']:.0f} core-seconds, {earlier['wall_s']:.0f} s wall, {use(earlier)}, "
              f"{earlier['points_per_entry']:.2f} points per written entry")
        before = {(row["kind"], row["corner"]): row for row in earlier["kinds"]}
        print("per cell kind and corner, before and after: points and transients per written entry, core-seconds")
        for row in found["kinds"]:
            old = before.get((row["kind"], row["corner"]))
            if old is None:
                print(f"  {row['corner']:8} {row['kind']:12} not in the earlier build")
                continue
            print(f"  {row['corner']:8} {row['kind']:12} {ratio(old):5.2f} -> {ratio(row):5.2f} points, "
                  f"{transients(old)} -> {transients(row)} transients per entry "
                  f"{old['core_s']:8.1f} -> {row['core_s']:8.1f} core-s"
                  + (f", sigma {old['sigma_core_s']:8.1f} -> {row['sigma_core_s']:8.1f} core-s, {sigma_rate(old)} -> "
                     f"{sigma_rate(row)} runs per device per base point"
                     if row["sigma_core_s"] or old["sigma_core_s"] else ""))
        return 0
    print("where the points go, per cell kind and corner (core-seconds simulated in this build; 0 where the cache served):")
    for row in found["kinds"]:
        print(f"  {row['corner']:8} {row['kind']:12} {row['cells']:2} cells {row['points']:7} points "
              f"{row['entries']:6} entries {ratio(row):5.2f} points and {transients(row)} transients per entry "
              f"{row['core_s']:8.1f} core-s"
              + (f", sigma {row['sigma_core_s']:8.1f} core-s, {sigma_rate(row)} runs per device per base point"
                 if row["sigma_core_s"] else ""))
    left = [cell for cell in found["cells"] if not cell["ok"]]
    for cell in left:
        print(f"  left out: {cell['cell']} at {cell['corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
