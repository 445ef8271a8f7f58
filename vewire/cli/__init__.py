"""`vewire` command line: argparse only. Each subcommand is a module of this package with
`add(subparsers)` that registers its parser and sets `func(args)`; no physics lives here."""
import argparse
import importlib
import pkgutil
import sys

from ..errors import VewireError


def kit_corner(name):
    """--corner → kit.corner.Corner (built once per command; imported here lazily)."""
    from ..kit.corner import of
    return of(name)


def common(p, json=True, jobs=False, corner=False, rc_corner=False):
    """Options shared by commands: --json, -j, --corner (PVT, a kit Liberty), --rc-corner (interconnect)."""
    if json:
        p.add_argument("--json", metavar="FILE", help="write results (SI units) as JSON; '-' for stdout")
    if jobs:
        p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    if corner:
        p.add_argument("--corner", default="tt_025C_1v80", type=kit_corner, help="kit corner, e.g. tt_025C_1v80")
    if rc_corner:
        p.add_argument("--rc-corner", default="nom", choices=("nom", "min", "max"),
                       help="interconnect corner of Magic's extraction style and the techlef (default nom)")


def parser():
    ap = argparse.ArgumentParser(prog="vewire", description="Long on-chip RC wires in sky130: distributed "
                                 "line model vs reduced models, checked against ngspice and the kit.")
    sub = ap.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for m in sorted(pkgutil.iter_modules(__path__), key=lambda m: m.name):
        importlib.import_module(f"{__name__}.{m.name}").add(sub)
    return ap


# external tools a command needs, checked before any work (an option may add or drop one)
TOOLS = {"char": ("ngspice",), "captx": ("ngspice", "sta"), "crosstalk": ("ngspice", "magic"),
         "extract": ("magic",), "rctable": ("magic",), "drive": ("ngspice", "sta"), "peer": ("ngspice",),
         "study": ("ngspice", "magic"), "demo": ("ngspice", "sta")}


def tools(args):
    """The tools `args` will run: TOOLS of the command, with --rcx / --no-rcx / --no-sta applied."""
    need = set(TOOLS.get(args.command, ()))
    if getattr(args, "rcx", False) or getattr(args, "no_rcx", None) is False:
        need.add("openroad")
    if getattr(args, "no_sta", False):
        need.discard("sta")
    return sorted(need)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        from ..external import require
        require(*tools(args))
        return args.func(args) or 0
    except VewireError as e:
        sys.stderr.write(f"vewire: error: {e.path}: {e.what}\n")
        return 2
    except KeyboardInterrupt:
        return 130
