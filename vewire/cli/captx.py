"""`vewire captx design|energy|model`: the capacitive transmitter (Mensink et al. Fig. 11) on a SPEF net."""
import math
from pathlib import Path

from . import at_least, common
from .. import units
from ..errors import VewireError
from ..fileio import write_json


def add(sub):
    p = sub.add_parser("captx", help="capacitive transmitter on a SPEF net: design, energy per bit, Liberty model")
    s = p.add_subparsers(dest="captx", required=True, metavar="ACTION")
    d = s.add_parser("design", help="size the link for the net; swing, C_S, eye, offset, TX→RX delay (ngspice)")
    _net(d)
    d.add_argument("--gm", default="2u", help="G_M target (S), default 2u")
    d.add_argument("--rl", default="40k", help="R_L target (Ω), default 40k")
    d.add_argument("--rate", default="1g", help="data rate of the PRBS-7 eye (1/s), default 1g")
    d.set_defaults(func=run_design)
    e = s.add_parser("energy", help="energy per bit vs transition probability, capacitive vs conventional")
    _net(e)
    e.add_argument("--rate", default="1g", help="data rate (1/s), default 1g")
    e.add_argument("--ptrans", default="0:1:11", help="transition probabilities, list or start:stop:count")
    e.add_argument("--bits", type=at_least(2), default=1000, help="bits per Markov sequence (default 1000)")
    e.add_argument("--seed", type=at_least(0), default=10, help="numpy Generator seed")
    e.add_argument("--plots", metavar="DIR", help="write captx_energy.png into DIR")
    e.set_defaults(func=run_energy)
    m = s.add_parser("model", help="the link on its net as one Liberty cell (vewire.captx.model)")
    _net(m)
    m.add_argument("-o", "--output", required=True, help="Liberty file to write")
    m.set_defaults(func=run_model)


def _net(p):
    p.add_argument("--net", required=True, help="SPEF with the one net between transmitter and receiver")
    p.add_argument("--driver", default="sky130_fd_sc_hd__lpflow_clkbufkapwr_4", help="lpflow driver of C_S")
    common(p, jobs=True, corner=True)


def _ptrans(text):
    """'0:1:0.1' (start:stop:step, as in the issue) or start:stop:count or a comma list, each in [0, 1]."""
    parts = text.split(":")
    if len(parts) == 3 and "." in parts[2]:
        a, b, st = (units.parse(x, "--ptrans") for x in parts)
        if st <= 0:
            raise VewireError("<command line>", f"--ptrans '{text}': step must be > 0")
        p = [round((a + k * st) * 1e10) / 1e10 for k in range(math.ceil((b + st / 2 - a) / st))]  # numpy.arange, round(…, 10)
    else:
        p = units.parse_list(text, "--ptrans")
    if not p or min(p) < 0 or max(p) > 1:
        raise VewireError("<command line>", f"--ptrans '{text}': probabilities must lie in [0, 1]")
    return p


def _sized(args, **kw):
    from ..captx import design
    if not Path(args.net).is_file():
        raise VewireError(args.net, "no such SPEF file")
    return design.setup(args.net, args.corner, driver=args.driver, jobs=args.jobs, **kw)


def run_design(args):
    from ..captx import design
    gm, rl, rate = units.parse(args.gm, "--gm", 0), units.parse(args.rl, "--rl", 0), units.parse(args.rate, "--rate", 0)
    r = design.design(_sized(args, gm=gm, rl=rl), rate, jobs=args.jobs)
    e = units.eng
    print(f"net {r['net']}: R {e(r['R'], 'Ω')}, C {e(r['C'], 'F')}; G_M {e(gm, 'S')} (L {e(r['l_gm'], 'm')}), "
          f"R_L {e(rl, 'Ω')} (L {e(r['l_rl'], 'm')})")
    print(f"C_S: matching {e(r['cs_matching'], 'F')}, built {r['cs_fingers']} fingers = {e(r['cs_built'], 'F')} "
          f"({e(r['q_finger'], 'C')} per finger per edge, G_M + R_L {e(r['q_devices'], 'C')}) "
          f"(paper: {e(r['cs_paper'], 'F')} on its 10 mm line)")
    print(f"swing: G_M·R_L·V_DD {e(r['swing_closed_form'], 'V')}, ngspice {e(r['swing_ngspice'], 'V')}; "
          f"coupled far step / swing: rise {r['step_rise']:.3f}, fall {r['step_fall']:.3f}")
    print(f"TX→RX delay: rise {e(r['delay_rise'], 's')}, fall {e(r['delay_fall'], 's')}; stages (rise) " +
          ", ".join(f"{k} {e(v, 's')}" for k, v in r["stages_rise"].items()))
    print(f"receiver input offset {e(r['offset'], 'V')}; far-end PRBS-7 eye at {e(rate, 'b/s')}: {e(r['eye'], 'V')} "
          f"({'above' if r['eye'] > abs(r['offset']) else 'not above'} the offset); static current {e(r['i_static'], 'A')}")
    write_json(args.json, r)


def run_energy(args):
    from ..captx import energy
    rate, p = units.parse(args.rate, "--rate", 0), _ptrans(args.ptrans)
    if args.bits < 2:
        raise VewireError("<command line>", "--bits must be at least 2")
    r = energy.sweep(_sized(args), p, rate, args.bits, args.seed, jobs=args.jobs)
    print(f"{'p_trans':>8s}{'captx':>12s}{'conventional':>14s}   (fJ/bit, {units.eng(rate, 'b/s')}, {args.bits} bits)")
    for k, x in enumerate(r["ptrans"]):
        print(f"{x:8.3g}{r['captx'][k] * 1e15:12.2f}{r['conventional'][k] * 1e15:14.2f}")
    for key in ("captx", "conventional"):
        a, b = r[f"fit_{key}"]
        print(f"{key}: static {units.eng(a, 'J')}/bit, dynamic slope {units.eng(b, 'J')}/bit per unit p_trans")
    if args.plots:
        png = Path(args.plots) / "captx_energy.png"
        energy.plot([{**r, "label": Path(args.net).stem}], png)
        print(f"wrote {png}")
    write_json(args.json, r)


def run_model(args):
    from ..captx import model
    if not Path(args.net).is_file():
        raise VewireError(args.net, "no such SPEF file")
    model.write(args.net, args.output, corner=args.corner, driver=args.driver, jobs=args.jobs)
    print(f"wrote {args.output}")
