"""`vewire compare`: a Liberty written by `vewire char` against the kit's (or another) Liberty."""
import sys

from . import common
from ..errors import VewireError
from ..fileio import write_json


def add(sub):
    p = sub.add_parser("compare", help="per cell/table %% and ps error of a Liberty against the kit's")
    p.add_argument("liberty", help="Liberty file to check (e.g. written by vewire char)")
    p.add_argument("--plots", metavar="DIR", help="write the histogram PNG here")
    g = p.add_mutually_exclusive_group(required=True)
    g.add_argument("--kit", action="store_true", help="reference: the kit's Liberty of the same corner")
    g.add_argument("--ref", metavar="LIB", help="reference: another Liberty file")
    common(p)
    p.set_defaults(func=run)


def run(args):
    from ..char import compare
    from ..kit import liberty, paths
    header = liberty.read_header(args.liberty)
    ref = paths.liberty(header.operating_conditions) if args.kit else args.ref
    errors = compare.compare_files(args.liberty, ref)
    if not errors:
        raise VewireError(args.liberty, f"no cell/arc in common with {ref}")
    s = compare.summary(errors)
    for e in errors:
        d = e.as_dict()
        print(f"{e.cell:42s} {e.related_pin:>7s}→{e.pin} {e.table:16s} median |e| {e.median_abs_pct:5.1f} % "
              f"({d['median_abs_ps']:6.1f} ps)  worst {e.worst_pct:+7.1f} % ({d['worst_ps']:+7.1f} ps)")
    o = s["overall"]
    print(f"overall: median |e| {o['median_abs_pct']:.1f} % ({o['median_abs_ps']:.1f} ps), worst {o['worst_pct']:+.1f} % "
          f"({o['worst_ps']:+.1f} ps) over {o['points']} points of {len(s['cells'])} cells")
    if args.plots:
        png = f"{args.plots.rstrip('/')}/compare_{header.name}.png"
        compare.histogram({header.name: errors}, png, f"{header.name} vs {'kit' if args.kit else ref}")
        sys.stderr.write(f"vewire: wrote {png}\n")
    write_json(args.json, {"reference": str(ref), "summary": s, "tables": [e.as_dict() for e in errors]})
