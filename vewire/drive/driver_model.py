"""A Thevenin driver model per cell, arc, input edge and input transition: a saturated ramp source
(0→1 of the swing in `tr`, starting `td` after the input's delay threshold) behind a resistance `rd`,
with (td, tr, rd) a function of the load's effective capacitance (as in Dartu–Menezes–Pileggi).

Fitted on the driver-output delay and slew measured by ngspice on lumped loads only
(`FIT_LOADS`); the wires it later drives are never seen by the fit.
Waveforms are normalised: u rises 0→1; a falling output is 1 − u, so its thresholds map to 1 − f.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from . import deck
from ..errors import VewireError
from ..reduce import awe
from ..spice import runner

FIT_LOADS = tuple(np.geomspace(10e-15, 5e-12, 16))    # F: lumped training loads


LO, HI = (-5e-9, np.log(1e-14), np.log(1.0)), (5e-9, np.log(1e-8), np.log(1e6))   # bounds of (td, ln tr, ln rd)


SLOPE_WEIGHT = 0.2     # the slope is matched loosely: delay and slew exactly (a ramp + R cannot do all three)


@dataclass
class Thevenin:
    td: float          # s
    tr: float          # s
    rd: float          # Ω
    out_edge: str


@dataclass
class DriverModel:
    """Thevenin parameters fitted at each training load C (F), used at a load by interpolation in log C."""
    out_edge: str
    c: np.ndarray
    td: np.ndarray
    tr: np.ndarray
    rd: np.ndarray
    worst_fit: float   # worst relative error of delay, slew or delay slope over the training loads

    def at(self, c, where="<driver model>"):
        """The Thevenin source for a load of effective capacitance c (F), inside the training range."""
        if not self.c[0] <= c <= self.c[-1]:
            raise VewireError(where, f"load {c:.4g} F outside the driver model's training loads "
                                     f"{self.c[0]:.4g}–{self.c[-1]:.4g} F")
        x = np.log(self.c)
        return Thevenin(float(np.interp(np.log(c), x, self.td)), float(np.exp(np.interp(np.log(c), x, np.log(self.tr)))),
                        float(np.exp(np.interp(np.log(c), x, np.log(self.rd)))), self.out_edge)


def fractions(h, out_edge):
    """(delay, slew-first, slew-second) fractions of the normalised rising waveform u."""
    mid = h.delay_fraction("output", out_edge)
    lo, hi = h.slew_fractions(out_edge)
    return (mid, lo, hi) if out_edge == "rise" else (1 - mid, 1 - hi, 1 - lo)


def measure_poles(p, k, model, fr, derate):
    """(delay, Liberty slew) of the source ramp through poles/residues (p, k) (a unit-DC transfer)."""
    t = [awe.crossing(np.asarray(p, complex), np.asarray(k, complex), f, model.tr, "<driver model>") for f in fr]
    return model.td + t[0], (t[2] - t[1]) / derate


def lumped(model, c, fr, derate):
    """(delay, slew) of the model into a lumped C: u = (g(t) − g(t − tr))/tr, g(t) = t − τ(1 − e^(−t/τ))."""
    tau, tr = model.rd * c, model.tr

    def g(t):
        t = max(t, 0.0)
        return t - tau * -np.expm1(-t / tau)

    t = [brentq(lambda x: (g(x) - g(x - tr)) / tr - f, 0.0, tr + 40 * tau, xtol=1e-18, rtol=1e-12) for f in fr]
    return model.td + t[0], (t[2] - t[1]) / derate


def fit(h, out_edge, loads, tdrv, sdrv, where="<fit>"):
    """DriverModel from measured delays tdrv and slews sdrv (s) at lumped `loads` (F, increasing):
    at each load, (td, tr, rd) match the delay, the slew and the slope d(delay)/dC (from the
    neighbouring loads) exactly, by least squares on their relative errors."""
    loads, tdrv, sdrv = (np.asarray(x, float) for x in (loads, tdrv, sdrv))
    slope = np.gradient(tdrv, loads)
    fr = fractions(h, out_edge)
    d = h.slew_derate_from_library
    params, worst = [], 0.0
    x = [tdrv[0] * 0.5, np.log(sdrv[0]), np.log(max(slope[0], 100.0))]
    for c, t, sl, dt in zip(loads, tdrv, sdrv, slope):
        def resid(x, c=c, t=t, sl=sl, dt=dt):
            m = Thevenin(x[0], np.exp(x[1]), np.exp(x[2]), out_edge)
            t0, s0 = lumped(m, c, fr, d)
            t1, _ = lumped(m, c * 1.01, fr, d)
            return [t0 / t - 1, s0 / sl - 1, SLOPE_WEIGHT * ((t1 - t0) / (0.01 * c) / dt - 1)]
        sol = least_squares(resid, np.clip(x, LO, HI), x_scale=[t, 1, 1], bounds=(LO, HI))
        if not sol.success:
            raise VewireError(where, f"driver model fit at {c:.4g} F did not converge ({sol.message})")
        x = sol.x
        worst = max(worst, float(np.max(np.abs(resid(x)[:2]))))
        params.append((x[0], np.exp(x[1]), np.exp(x[2])))
    td, tr, rd = (np.array(v) for v in zip(*params))
    return DriverModel(out_edge, loads, td, tr, rd, worst)


def characterise(corner, drv, transition, loads=FIT_LOADS, jobs=None):
    """{input edge: DriverModel} from one lumped-load deck."""
    h = deck.header(corner)
    d = deck.lumped(corner, drv, list(loads), transition)
    rows = deck.rows(runner.run_one(d, jobs=jobs))
    out = {}
    for e in deck.EDGES:
        r = [x for x in rows if x["edge"] == e]
        out[e] = fit(h, drv.out_edge(e), [x["c"] for x in r], [x["tdrv"] for x in r],
                     [x["sdrv"] / h.slew_derate_from_library for x in r], d.name)
    return out
