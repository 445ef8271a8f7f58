"""`vewire demo`: the main job on the built-in case (what `make demo` runs)."""
from pathlib import Path

from .. import spef
from ..kit import catalogue


def add(sub):
    p = sub.add_parser("demo", help="run the built-in case end to end")
    p.add_argument("--out", default="out/demo", help="folder for the demo's files")
    p.set_defaults(func=run)


def run(args):
    out = Path(args.out)
    e = catalogue.entry("clkbufkapwr_4")
    print(f"driver {e.name}: pg_pins {list(e.cell.pg_pins)}, arcs {[(a.related_pin, a.pin) for a in e.arcs]}")
    sp = spef.uniform_line("wire", 200e3, 0.28e-9, 10e-3, 100)
    spef.write(sp, out / "line_10mm.spef")
    print(f"wrote {out / 'line_10mm.spef'}")
