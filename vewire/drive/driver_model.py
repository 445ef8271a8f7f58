"""A current-source driver model (CSM) per cell, arc and input edge, from lumped-load runs only.

The output stage of a cell is a nonlinear current source whose gate drive (the input pin for a
one-stage cell, the internal node for a two-stage one) follows a waveform that hardly depends on the
load. So the current it delivers is a function I(t, v) of the time since the input's delay threshold
and the output voltage alone. ngspice runs the cell into lumped loads C_k (`FIT_LOADS`, one deck,
`drive_waveforms.sp`) and records v_k(t) and the current i_k(t) into the load through a 0 V sense
source: at each time t the points (v_k(t), i_k(t)) sample I(t, ·), and the model interpolates
linearly between them (in v) and between the recorded times (in t). Any load — a distributed line,
a π, a lumped C — is then driven by solving C_n dv/dt + G v = e_0 I(t, v_0) (`solve`).

Waveforms are normalised: u rises 0→1 (a falling output is 1 − v/V_DD) and the current is per volt
of swing (A/V). The wires the model later drives are never seen by the fit.
"""
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from . import deck
from ..errors import VewireError
from ..spice import deck as spice_deck, runner

FIT_LOADS = tuple(np.geomspace(1e-15, 5e-12, 25))    # F: lumped training loads
DT_MIN = 0.05e-12                                    # s: samples of the union time grid closer than this merge


@dataclass
class DriverModel:
    """I(t, u) sampled on a time grid t (s, from the input's delay threshold) at the training loads."""
    out_edge: str
    c: np.ndarray      # F, training loads (K)
    t: np.ndarray      # s (T)
    u: np.ndarray      # (T, K) normalised output, each row increasing
    i: np.ndarray      # (T, K) A/V, current into the load, in the same order
    t_start: float     # s: the input ramp's start relative to its delay threshold (negative)
    worst_fit: float   # worst delay error of a leave-one-out replay of the training loads (relative)

    def current(self, t, u):
        """(I, dI/du) at time t (s) and normalised driver-pin voltage u, interpolated."""
        j = int(np.clip(np.searchsorted(self.t, t) - 1, 0, len(self.t) - 2))
        w = float(np.clip((t - self.t[j]) / (self.t[j + 1] - self.t[j]), 0.0, 1.0))
        out = []
        for row in (j, j + 1):
            x, y = self.u[row], self.i[row]
            k = int(np.clip(np.searchsorted(x, u) - 1, 0, len(x) - 2))
            dx = x[k + 1] - x[k]
            s = (y[k + 1] - y[k]) / dx if dx > 1e-12 else 0.0
            out.append((y[k] + s * np.clip(u - x[k], 0.0, dx), s if x[k] <= u <= x[k + 1] else 0.0))
        return (1 - w) * out[0][0] + w * out[1][0], (1 - w) * out[0][1] + w * out[1][1]


def build(out_edge, runs, t_start):
    """DriverModel from [(C, t, u, i)] runs (times from the input's delay threshold)."""
    runs = sorted(runs, key=lambda r: r[0])
    t = np.unique(np.concatenate([r[1] for r in runs]))
    t = t[np.r_[True, np.diff(t) > DT_MIN]]
    u = np.stack([np.interp(t, r[1], r[2]) for r in runs], axis=1)
    i = np.stack([np.interp(t, r[1], r[3]) for r in runs], axis=1)
    order = np.argsort(u, axis=1, kind="stable")
    u, i = np.take_along_axis(u, order, 1), np.take_along_axis(i, order, 1)
    return DriverModel(out_edge, np.array([r[0] for r in runs]), t, u, i, t_start, 0.0)


def solve(dm, G, C, n_out=2 ** 15, settled=1e-3, where="<driver model>"):
    """Every node (normalised) on a uniform grid t (s, from the input's delay threshold), for the driver
    into the RC network (G in S, C in F, diagonal; node 0 is the driver pin, the last the far end),
    from rest until the far end is within `settled` of the swing, plus half that time again."""
    c = np.diag(C).copy()
    N = len(c)

    def f(t, x):
        i, _ = dm.current(t, x[0])
        r = -(G @ x)
        r[0] += i
        return r / c

    def jac(t, x):
        _, di = dm.current(t, x[0])
        J = -G.copy()
        J[0, 0] += di
        return J / c[:, None]

    def done(t, x):
        return x[-1] - (1 - settled)
    done.terminal, done.direction = True, 1

    sol = solve_ivp(f, (dm.t_start, dm.t[-1]), np.zeros(N), method="BDF", jac=jac, dense_output=True,
                    events=done, rtol=1e-6, atol=1e-7, first_step=1e-14)
    if sol.status != 1:
        raise VewireError(where, f"driver model into the net did not settle by {dm.t[-1]:.4g} s ({sol.message})")
    ts = sol.t[-1]
    t = np.linspace(dm.t_start, dm.t_start + 1.5 * (ts - dm.t_start), n_out)
    tail = solve_ivp(f, (ts, t[-1]), sol.y[:, -1], method="BDF", jac=jac, dense_output=True, rtol=1e-6, atol=1e-7)
    return t, np.where(t <= ts, sol.sol(np.minimum(t, ts)), tail.sol(np.maximum(t, ts)))


def lumped_network(c):
    """(G, C) of one lumped capacitor c (F)."""
    return np.zeros((1, 1)), np.array([[c]])


def characterise(corner, drv, transition, loads=FIT_LOADS, jobs=None):
    """{input edge: DriverModel} from one deck of lumped-load runs with waveforms."""
    h = deck.header(corner)
    d = deck.lumped(corner, drv, list(loads), transition, template="drive_waveforms.sp")
    run = runner.run_one(d, jobs=jobs)
    vdd = deck.vdd(h)
    ramp = deck.ramp_time(h, "rise", transition)
    out = {}
    for e, up in zip(deck.EDGES, "10"):
        t50 = deck.T0 + ramp * (h.delay_fraction("input", e) if e == "rise" else 1 - h.delay_fraction("input", e))
        oe = drv.out_edge(e)
        sign = 1.0 if oe == "rise" else -1.0
        runs = []
        for c in loads:
            w = run.raw(f"w_{up}_{spice_deck.num(c)}.raw")
            v, i = w["v(d)"], w["i(vs)"]
            u = v / vdd if oe == "rise" else 1 - v / vdd
            runs.append((c, w["time"] - t50, u, sign * i / vdd))
        dm = build(oe, runs, -t50)
        dm.worst_fit = leave_one_out(oe, runs, -t50, h, d.name)
        out[e] = dm
    return out


def leave_one_out(oe, runs, t_start, h, where):
    """Worst relative delay error when every inner training load is predicted by a model built
    without it (the interpolation error of I(t, ·) between neighbouring loads)."""
    mid = h.delay_fraction("output", oe)
    mid = mid if oe == "rise" else 1 - mid
    worst = 0.0
    for k in range(2, len(runs) - 2, 3):
        c, t, u = runs[k][0], runs[k][1], runs[k][2]
        dm = build(oe, runs[:k] + runs[k + 1:], t_start)
        ref = np.interp(mid, np.maximum.accumulate(u), t)
        tt, x = solve(dm, *lumped_network(c), where=where)
        got = np.interp(mid, np.maximum.accumulate(x[0]), tt)
        worst = max(worst, abs(got / ref - 1))
    return worst
