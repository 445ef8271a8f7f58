"""`vewire cells`: the lpflow catalogue read from the kit."""
from . import common
from ..fileio import write_json


def add(sub):
    p = sub.add_parser("cells", help="print the cell catalogue (pins, pg_pins, arcs, side inputs)")
    common(p, corner=True)
    p.set_defaults(func=run)


def run(args):
    from ..kit import catalogue
    entries = [catalogue.entry(n, args.corner) for n in catalogue.CELLS]
    for e in entries:
        pg = ",".join(f"{k}({t})" for k, (t, _v) in e.cell.pg_pins.items())
        arcs = "; ".join(f"{a.related_pin}→{a.pin} {a.timing_sense}"
                         + (f" [{','.join(f'{k}={v}' for k, v in a.side.items())}]" if a.side else "")
                         for a in e.arcs)
        print(f"{e.name:42s} area {e.cell.area:7.3f} µm²  pg {pg}\n{'':42s} {arcs}")
    write_json(args.json, [catalogue.as_dict(e) for e in entries])
