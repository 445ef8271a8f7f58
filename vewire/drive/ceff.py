"""Effective capacitance of a net seen by its driver, two ways:

* charge-matched: the charge the driver delivered into the net (0 V sense source) from the input's
  start until its output crossed the delay threshold, divided by that voltage step;
* delay-matched: the lumped C giving the same driver-output delay, from a second ngspice run that
  sweeps C (`GRID` points across [C_LO, 1]·C_total) and interpolates delay(C) monotonically.
"""
import numpy as np
from scipy.interpolate import PchipInterpolator

from . import deck
from ..errors import VewireError
from ..kit import conventions
from ..spice import runner

GRID = np.linspace(0.05, 1.0, 20)     # × total C (wire + receiver pin): Ceff lies below the total


def charge(h, drv, edge, q):
    """Charge-matched Ceff (F) for input `edge` from the delivered charge q (C)."""
    oe = drv.out_edge(edge)
    f = h.delay_fraction("output", oe)
    step = f if oe == "rise" else 1.0 - f
    return abs(q) / (step * conventions.supply(h))


def delay(corner, drv, transition, targets, c_total, jobs=None, tmax=None):
    """Delay-matched Ceff (F) per edge: targets {edge: driver-output delay (s)}, measured with the largest
    time step `tmax` (s) of the reference they came from (the same step rule, vewire.drive.reference)."""
    loads = list(GRID * c_total)
    d = deck.lumped(corner, drv, loads, transition, tmax=tmax)
    rows = deck.rows(runner.run_one(d, jobs=jobs))
    out = {}
    for e, target in targets.items():
        c = np.array([r["c"] for r in rows if r["edge"] == e])
        t = np.array([r["tdrv"] for r in rows if r["edge"] == e])
        if not (np.all(np.diff(t) > 0) and t[0] <= target <= t[-1]):
            raise VewireError(d.name, f"{e}: delay {target:.4g} s outside the swept lumped loads' "
                                      f"{t[0]:.4g}–{t[-1]:.4g} s (or not increasing with C)")
        f = PchipInterpolator(t, c)
        out[e] = float(f(target))
    return out
