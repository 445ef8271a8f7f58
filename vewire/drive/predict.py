"""Driver-output and far-end delay/slew predicted by driving a net model with the current-source
driver model (driver_model.py): the driver pin from the model solved in time against the net's
driving-point network, the far end from the driver-pin waveform through the net's transfer with an
ideal source (convolution with its step response).

Models of the net (receiver input capacitance C_in at the far end in each):
  line   driver pin: a fine ladder (LADDER_N π-sections) of vewire's distributed line + C_in;
         far end: H(s) of Mensink et al. with Z_S = 0, Z_L = 1/(sC_in) (vewire.wire.line), Talbot
  awe    driver pin as `line`; far end: the two-pole AWE of the net's transfer (what a timer keeps)
  pi     driver pin: the O'Brien–Savarino π; far end: the same AWE-2 transfer
  elmore driver pin: the lumped total C; far end delayed by the Elmore T_D, slews by PERI
All times from the input's delay threshold.
"""
import numpy as np
from scipy.signal import fftconvolve

from .driver_model import fractions, lumped_network, solve, times
from ..errors import VewireError
from ..reduce import awe, elmore, moments, pi_model
from ..wire import ladder as wladder, line as wl

MODELS = ("line", "awe", "pi", "elmore")
LADDER_N = 64            # π-sections of the driving-point ladder: driver-pin delay within 0.13 % of 128 sections
                         # (measured, isobufsrc_16 SLEEP:X, 10 mm; 0.68 % at 32)


def far_end(t, u0, step):
    """Far-end waveform: the driver-pin waveform u0 (uniform grid t) through a transfer whose unit-step
    response is `step` (a function of time ≥ 0), by convolution of du0 with it."""
    dt = t[1] - t[0]
    s = step(np.arange(len(t)) * dt + dt / 2)      # du0 over [t_j, t_j+1] acts from its middle
    return fftconvolve(np.diff(u0, prepend=0.0), s)[:len(t)]


class Case:
    """One net with its receiver load, ready for every model."""

    def __init__(self, net, cin, path="<spef>", ladder_n=LADDER_N):
        self.net, self.cin, self.path = net, cin, path
        self.line, _info = wl.line_from_spef(net, path=path)
        self.load = net.loads()[0]
        self.bare = moments(net, order=4, cl=cin)                # rs = 0: the net as the timer sees it
        self.c_total = self.line.C + cin
        self.t_d = float(elmore(self.bare.at(self.load)))
        lp = awe.awe2(self.bare.at(self.load))
        if lp.ok[0]:
            self.load_poles = (lp.poles[0], lp.residues[0])
        elif lp.why[0].startswith("degenerate"):       # one pole only (e.g. a one-segment π): it is −1/T_D
            self.load_poles = (np.array([-1 / self.t_d + 0j]), np.array([1 / self.t_d + 0j]))
        else:
            raise VewireError(path, f"AWE-2 of the load failed: {lp.why[0]}")
        self.pi = pi_model(self.bare.y, net.name)
        zl = wl.Termination("cap", c=cin)
        _n, G, C, _g, _c = wladder.matrices(wladder.elements(self.line, wl.Termination("res", r=np.inf), zl, ladder_n))
        self.ladder = (G, C)
        self.line_step = lambda t: wl.response(t, self.line, wl.Termination("res", r=0.0), zl, wl.step(), 1.0)
        self.awe_step = lambda t: awe.step(self.load_poles[0], self.load_poles[1], t)

    def network(self, model):
        """(G, C) of the driving-point network of a model (node 0 = driver pin)."""
        if model in ("line", "awe"):
            return self.ladder
        if model == "pi":
            c_near, r, c_far = (float(v) for v in self.pi)
            return np.array([[1 / r, -1 / r], [-1 / r, 1 / r]]), np.diag([c_near, c_far])
        return lumped_network(self.c_total)

    def predict(self, model, dm, h, derate):
        """{tdrv, sdrv, tfar, sfar} of one model for a DriverModel dm (times in s)."""
        fr = fractions(h, dm.out_edge)
        t, x = solve(dm, *self.network(model), where=self.path)
        u0 = x[0]
        tdrv, sdrv = times(t, u0, fr, derate, f"{model} driver pin")
        out = {"tdrv": tdrv, "sdrv": sdrv}
        if model == "elmore":
            sfar = np.hypot(sdrv, np.log((1 - fr[1]) / (1 - fr[2])) * self.t_d / derate)
            return {**out, "tfar": tdrv + self.t_d, "sfar": sfar}
        uf = far_end(t, u0, self.line_step if model == "line" else self.awe_step)
        tfar, sfar = times(t, uf, fr, derate, f"{model} far end")
        return {**out, "tfar": tfar, "sfar": sfar}
