# ------------------------------------------------------------------------------
# cli.py    Command line of the kuvas steps
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys

from kuvas import KuvasError

STEPS = {
    "kit":          ("kuvas.kit",          "read the kit Liberty and LEF into build/kit/facts.json"),
    "netlist":      ("kuvas.netlist",      "write converted and aged cell netlists"),
    "characterise": ("kuvas.characterise", "characterise cells in ngspice and write cell Liberty"),
    "merge":        ("kuvas.merge",        "merge cell Liberty files into one library"),
    "derate":       ("kuvas.derate",       "fresh-to-aged delay figures of the written libraries"),
    "step-study":   ("kuvas.stepstudy",    "step-halving study on a fixed sample of points"),
    "point-study":  ("kuvas.pointstudy",   "where the time of one transient point goes"),
    "midpoint-study": ("kuvas.midpointstudy", "the midpoint screen against full midpoint sets"),
    "start-study":  ("kuvas.startstudy",   "the start rule against every start at every point"),
    "extract":      ("kuvas.extract",      "device threshold extraction: ELR, constant voltage and current"),
    "path":         ("kuvas.path",         "decoder worst path: OpenSTA against a path deck"),
    "sigma":        ("kuvas.sigma",        "moment tables of aged cells, and their Monte Carlo check"),
    "start-check":  ("kuvas.startcheck",   "edges from explicit starts against the written tables"),
    "start-figures": ("kuvas.startfigures", "tables of the starts of a build"),
    "report":       ("kuvas.report",       "error histograms and misses of a sign-off run"),
    "cells":        ("kuvas.cells",        "list the cells of the default library or the CI sample"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kuvas")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, (module, text) in STEPS.items():
        step = steps.add_parser(name, help=text)
        step.set_defaults(module=module)
        importlib.import_module(module).add_arguments(step)
    args = parser.parse_args(argv)
    try:
        return importlib.import_module(args.module).command(args) or 0
    except KuvasError as error:
        print(f"kuvas {args.step}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
