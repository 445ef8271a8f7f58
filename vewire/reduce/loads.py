"""Delay and slew at every load of a net per source resistance R_S (Ω) and load-pin capacitance C_L (F):
Elmore (Elmore 1948) and ln2·Elmore from the first moment, and the two-pole AWE model (Pillage and
Rohrer 1990) driven by a ramp of `slew` (s, 0→100 %). What `vewire reduce --elmore/--awe` prints."""
from . import awe
from .elmore import LN2, elmore
from .mna import Solver, network


def awe_row(m, slew, pin):
    """AWE-2 of one load's moments m: {"ok", poles (1/s), residues, delay_s, slew_10_90_s, slew_20_80_s,
    step_delay_s} or {"ok": False, "why"}."""
    a = awe.awe2(m)
    if not a.ok[0]:
        return {"ok": False, "why": a.why[0]}
    p, k = a.poles[0].real, a.residues[0].real
    return {"ok": True, "poles": p.tolist(), "residues": k.tolist(),
            "delay_s": awe.delay50(p, k, slew, pin), "slew_10_90_s": awe.slew(p, k, 0.1, 0.9, slew, pin),
            "slew_20_80_s": awe.slew(p, k, 0.2, 0.8, slew, pin),
            "step_delay_s": awe.delay50(p, k, 0.0, pin)}


def rows(net, miller, rs_list, cl_list, slew, with_awe=False, solver=None):
    """[{pin, rs_ohm, cl_F, elmore_s, ln2_elmore_s[, awe2]}] for every R_S × C_L × load, in that order;
    coupling C counted as `miller` × C to ground. `solver`: the net's mna.Solver, if one exists already."""
    solver = solver or Solver(network(net, miller), 4, net.name)
    out = []
    for rs in rs_list:
        for cl in cl_list:
            mo = solver.moments(rs, cl)
            for pin in mo.loads:
                m = mo.at(pin)
                row = {"pin": pin, "rs_ohm": rs, "cl_F": cl, "elmore_s": float(elmore(m)),
                       "ln2_elmore_s": float(LN2 * elmore(m))}
                if with_awe:
                    row["awe2"] = awe_row(m, slew, pin)
                out.append(row)
    return out
