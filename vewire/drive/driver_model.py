"""A Thevenin driver model per cell, arc, input edge and input transition: a saturated ramp source
(0→1 of the swing in `tr`, starting `td` after the input's delay threshold) behind a resistance `rd`,
with (td, tr, rd) a function of the load's effective capacitance (as in Dartu–Menezes–Pileggi), set
at each training load by the output's three threshold crossings (slew-low, delay, slew-high): the
head of the waveform fixes the source ramp, its tail the resistance that later drives the wire.

Fitted on the driver-output delay and slew measured by ngspice on lumped loads only
(`FIT_LOADS`); the wires it later drives are never seen by the fit.
Waveforms are normalised: u rises 0→1; a falling output is 1 − u, so its thresholds map to 1 − f.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from . import deck
from ..errors import VewireError
from ..spice import runner

FIT_LOADS = tuple(np.geomspace(10e-15, 5e-12, 16))    # F: lumped training loads


LO, HI = (-50e-9, np.log(1e-14), np.log(1.0)), (50e-9, np.log(1e-7), np.log(1e6))   # bounds of (td, ln tr, ln rd)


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
    worst_fit: float   # worst error of the three crossings over the training loads (relative to the delay)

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


def crossings(model, c, fractions_):
    """Times (s) at which the model into a lumped C reaches each fraction:
    u = (g(t) − g(t − tr))/tr, g(t) = t − τ(1 − e^(−t/τ)), τ = rd·C."""
    tau, tr = model.rd * c, model.tr

    def g(t):
        t = max(t, 0.0)
        return t - tau * -np.expm1(-t / tau)

    return [model.td + brentq(lambda x: (g(x) - g(x - tr)) / tr - f, 0.0, tr + 40 * tau, xtol=1e-18, rtol=1e-12)
            for f in fractions_]


def lumped(model, c, fr, derate):
    """(delay, Liberty slew) of the model into a lumped C."""
    t = crossings(model, c, fr)
    return t[0], (t[2] - t[1]) / derate


def fit(h, out_edge, loads, ta, tdrv, tb, where="<fit>"):
    """DriverModel from the times (s, from the input's delay threshold) at which the output crossed
    its first slew threshold (ta), its delay threshold (tdrv) and its second slew threshold (tb), at
    lumped `loads` (F, increasing): at each load (td, tr, rd) put the model's three crossings there
    (least squares on their relative errors; the worst is kept as `worst_fit`)."""
    fr = fractions(h, out_edge)
    params, worst = [], 0.0
    x = [tdrv[0] * 0.5, np.log(tb[0] - ta[0]), np.log(1e3)]
    for c, *meas in zip(loads, ta, tdrv, tb):
        def resid(x, c=c, meas=meas):
            m = Thevenin(x[0], np.exp(x[1]), np.exp(x[2]), out_edge)
            t = crossings(m, c, (fr[1], fr[0], fr[2]))
            return [(t[0] - meas[0]) / meas[1], t[1] / meas[1] - 1, (t[2] - meas[2]) / meas[1]]
        sol = least_squares(resid, np.clip(x, LO, HI), x_scale=[meas[1], 1, 1], bounds=(LO, HI))
        if not sol.success:
            raise VewireError(where, f"driver model fit at {c:.4g} F did not converge ({sol.message})")
        x = sol.x
        worst = max(worst, float(np.max(np.abs(resid(x)))))
        params.append((x[0], np.exp(x[1]), np.exp(x[2])))
    td, tr, rd = (np.array(v) for v in zip(*params))
    return DriverModel(out_edge, np.asarray(loads, float), td, tr, rd, worst)


def characterise(corner, drv, transition, loads=FIT_LOADS, jobs=None):
    """{input edge: DriverModel} from one lumped-load deck."""
    h = deck.header(corner)
    d = deck.lumped(corner, drv, list(loads), transition)
    rows = deck.rows(runner.run_one(d, jobs=jobs))
    out = {}
    for e in deck.EDGES:
        r = [x for x in rows if x["edge"] == e]
        out[e] = fit(h, drv.out_edge(e), [x["c"] for x in r], [x["ta"] for x in r], [x["tdrv"] for x in r],
                     [x["ta"] + x["sdrv"] for x in r], d.name)
    return out
