"""`vewire drive`: a driver cell, a SPEF net and a receiver cell in ngspice, beside vewire's line model,
AWE-2, π, Elmore (same fitted driver model) and OpenSTA's delay calculators."""
from . import common
from .. import units
from ..drive import path
from ..fileio import write_json

NAMES = {"tdrv": "driver delay", "sdrv": "driver slew", "wire": "wire delay", "sfar": "far-end slew",
         "path": "path delay"}


def add(sub):
    p = sub.add_parser("drive", help="driver cell → SPEF net → receiver cell: ngspice vs models vs OpenSTA")
    p.add_argument("--cell", required=True, help="driver cell (catalogue name, e.g. clkbufkapwr_4)")
    p.add_argument("--net", required=True, help="SPEF with the net (*D_NET, driver → one load)")
    p.add_argument("--load", required=True, help="receiver cell at the far end (e.g. inputiso1p_1)")
    p.add_argument("--arc", help="driver arc RELATED:PIN, e.g. SLEEP:X (default: the cell's first arc)")
    p.add_argument("--load-arc", help="receiver arc RELATED:PIN (default: its first arc)")
    p.add_argument("--slew", default="100p", help="input transition (Liberty transition), default 100p")
    p.add_argument("--out", default="out/drive", help="folder for the reduced SPEF and OpenSTA runs")
    p.add_argument("--no-sta", action="store_true", help="skip OpenSTA")
    common(p, jobs=True, corner=True)
    p.set_defaults(func=run)


def table(r):
    """The summary: ngspice value and each model's % error, per input edge and quantity."""
    lines = [f"{r['driver']} {r['arc']} ({r['timing_sense']}) → net {r['net']} (R {r['R']:.5g} Ω, "
             f"C {r['C'] * 1e15:.5g} fF) → {r['receiver']} {r['receiver_arc']}, {r['corner']}, "
             f"slew {units.eng(r['transition'], 's')}"]
    for e, v in r["edges"].items():
        ce = v["ceff"]
        lines.append(f"input {e}: ladder {v['ladder']['count']} segments (last change "
                     f"{v['ladder']['last_change']:.2%}); Ceff charge-matched {units.eng(ce['charge'], 'F')}, "
                     f"delay-matched {units.eng(ce['delay'], 'F')} ({ce['agreement']:+.2%})")
        cols = list(v["models"]) + list(v["sta"])
        lines.append(f"  {'quantity':14s}{'ngspice':>10s}" + "".join(f"{c.replace('/detailed', '/D').replace('/reduced', '/R'):>22s}"
                                                                 for c in cols))
        for q in path.QUANTITIES:
            row = f"  {NAMES[q]:14s}{units.eng(v['ngspice'][q], 's'):>10s}"
            for c in cols:
                m = v["models"].get(c) or v["sta"][c]
                note = "" if m.get("annotated", True) else "*"
                cell = f"{units.eng(m[q], 's')} ({m['error'][q]:+.1%}){note}"
                row += f"{cell:>22s}"
            lines.append(row)
    if any(not s.get("annotated", True) for v in r["edges"].values() for s in v["sta"].values()):
        lines.append("  * OpenSTA left this arc's net unannotated (driver load = pin capacitance only)")
    return "\n".join(lines)


def run(args):
    r = path.run(args.corner, args.cell, args.load, args.net, units.parse(args.slew, "--slew"), arc=args.arc,
                 rcv_arc=args.load_arc, out_dir=args.out, sta=not args.no_sta, jobs=args.jobs)
    print(table(r))
    ok = path.check(r)
    print("check (vewire's line model, worst over edges): " +
          ", ".join(f"{NAMES[q]} {c['worst']:.1%} {'≤' if c['ok'] else '>'} {c['bound']:.0%}" for q, c in ok.items()))
    write_json(args.json, {**r, "check": ok})
