"""`vewire` command line: argparse only. Each subcommand is a module of this package with
`add(subparsers)` that registers its parser and sets `func(args)`; no physics lives here."""
import argparse
import importlib
import pkgutil
import sys

from ..errors import VewireError


def common(p, json=True, jobs=False, corner=False):
    """Options shared by commands: --json, -j, --corner."""
    if json:
        p.add_argument("--json", metavar="FILE", help="write results (SI units) as JSON; '-' for stdout")
    if jobs:
        p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    if corner:
        p.add_argument("--corner", default="tt_025C_1v80", help="kit corner, e.g. tt_025C_1v80")


def parser():
    ap = argparse.ArgumentParser(prog="vewire", description="Long on-chip RC wires in sky130: distributed "
                                 "line model vs reduced models, checked against ngspice and the kit.")
    sub = ap.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for m in sorted(pkgutil.iter_modules(__path__), key=lambda m: m.name):
        importlib.import_module(f"{__name__}.{m.name}").add(sub)
    return ap


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.func(args) or 0
    except VewireError as e:
        sys.stderr.write(f"vewire: error: {e.path}: {e.what}\n")
        return 2
    except KeyboardInterrupt:
        return 130
