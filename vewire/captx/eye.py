"""Far-end eye of the capacitive link against data rate (PRBS-7 in ngspice) and the receiver's
measured input offset; the highest rate whose eye stays above that offset.

Eye: two PRBS-7 periods; bits of the second period are sampled at k·T + φ on v(far) − v(vref), φ over
LAGS bit times (the line's latency); at each φ the opening is min(lowest '1', −highest '0'), i.e. the
half-eye about vref (V); the best φ is kept.
"""
import numpy as np

from . import link
from ..wire.eye import prbs

LAGS, PHASES = 4, 50            # bit times of sampling phase searched, phases per bit time
RATES = (0.5e9, 1e9, 1.5e9, 2e9, 2.5e9, 3e9, 4e9)   # 1/s: default grid of the rate search


def opening(t, v, bits, tb, first):
    """(half-eye (V), phase (s)) of v (relative to the threshold) for bits[first:] at bit time tb."""
    k = np.arange(first, len(bits))
    b = np.asarray(bits)[k]
    best = (-np.inf, 0.0)
    for phi in tb * np.arange(LAGS * PHASES) / PHASES:
        ts = k * tb + phi
        ok = ts <= t[-1]
        x, bb = np.interp(ts[ok], t, v), b[ok]
        h = min(x[bb == 1].min(), -x[bb == 0].max())
        best = max(best, (float(h), float(phi)))
    return best


def at_rates(lk, rates, jobs=None):
    """[{rate, eye (V), phase (s), deck}] of PRBS-7 (two periods) at each rate (1/s)."""
    bits = list(np.tile(prbs(7), 2))
    decks = [lk.deck(bits, 1.0 / r, raw="eye", name=f"captx_eye_{r / 1e9:g}g") for r in rates]
    out = []
    for r, run in zip(rates, link.run(decks, jobs=jobs, label="captx eye")):
        w = link.waves(run, "eye")
        h, phi = opening(w["time"], w["v(far)"] - w["v(vref)"], bits, 1.0 / r, len(bits) // 2)
        out.append(dict(rate=r, eye=h, phase=phi, deck=str(run.deck)))
    return out


def offset(lk, jobs=None):
    """The receiver's input offset (V): far input at which out crosses V_DD/2 (mean of the upward and
    downward DC sweeps) minus vref; hysteresis = up − down."""
    r = link.run([link.offset(lk.corner, lk.sizes, lk.driver)], jobs=jobs)[0]
    row = {k: v for x in r.rows for k, v in x.items()}
    return dict(offset=(row["vup"] + row["vdown"]) / 2 - row["vref"], hysteresis=row["vup"] - row["vdown"],
                vref=row["vref"], deck=str(r.deck))


def max_rate(eyes, off):
    """Highest rate (1/s) with eye > |off| at it and every lower grid rate, refined by linear
    interpolation of the eye to the first failing rate; None when the lowest rate already fails."""
    ok = [e["eye"] > abs(off) for e in eyes]
    if not ok[0]:
        return None
    n = ok.index(False) if False in ok else len(ok)
    if n == len(ok):
        return eyes[-1]["rate"]
    a, b = eyes[n - 1], eyes[n]
    return a["rate"] + (b["rate"] - a["rate"]) * (a["eye"] - abs(off)) / (a["eye"] - b["eye"])
