"""`vewire peer charlib`: the same drivers characterised by CharLib and by vewire, compared with the kit."""
from dataclasses import asdict

from . import at_least, common
from ..fileio import write_json


def add(sub):
    p = sub.add_parser("peer", help="run a peer tool on the same work and compare (CharLib)")
    p.add_argument("tool", choices=["charlib"])
    p.add_argument("--cells", help="comma list of catalogue cells (default: vewire.peer.charlib.DEFAULT_CELLS)")
    p.add_argument("--points", type=at_least(2), default=None,
                   help="slews and loads per axis for CharLib, evenly picked from the kit's index (default all)")
    p.add_argument("-o", "--output", default="reports/peer_charlib.md", help="report (a PNG is written beside it)")
    p.add_argument("--work", default="out/peer_charlib", help="folder for both tools' runs and Liberty files")
    p.add_argument("--reuse", action="store_true",
                   help="take each tool's Liberty and measured usage from an earlier run in --work")
    common(p, corner=True)
    p.set_defaults(func=run)


def run(args):
    from ..peer import charlib
    summary = charlib.main(args.cells or charlib.DEFAULT_CELLS, args.corner, args.output, args.points, args.work, args.reuse)
    print(f"wrote {args.output}")
    write_json(args.json, {"charlib_usage": {c: asdict(u) for c, u in summary["charlib"].items()},
                           "vewire_usage": asdict(summary["vewire"]) if summary["vewire"] else None,
                           "rows": [asdict(r) for r in summary["rows"]]})
