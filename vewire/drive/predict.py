"""Driver-output and far-end delay/slew predicted by driving a net model with the fitted driver model.

Models of the net (receiver input capacitance C_in at the far end in each):
  line   vewire's distributed line, H(s) of Mensink et al. with Z_S = r_d, Z_L = 1/(sC_in) (vewire.wire.line)
  awe    two-pole AWE of the whole network source → r_d → net → C_in, at the driver pin and the far end
  pi     r_d into the O'Brien–Savarino π at the driver pin; far end = driver pin × the load's AWE-2 poles
  elmore r_d into the lumped total C at the driver pin; far end delayed by the Elmore T_D, slews by PERI
The driver model's parameters are taken at the effective capacitance, iterated to a fixed point
(charge delivered through r_d up to the driver output's delay threshold ÷ that threshold). Elmore
uses the total C (the lumped-load textbook model). All times from the input's delay threshold.
"""
import numpy as np

from .driver_model import fractions, lumped
from .. import spef
from ..errors import VewireError
from ..reduce import awe, elmore, moments, pi_model
from ..spice.meas import crossing
from ..wire import line as wl

MODELS = ("line", "awe", "pi", "elmore")
POINTS = 1500            # log-spaced time grid of a response (step 1.1 %: crossings interpolate to < 1e-4)
CEFF_TOL = 1e-3          # relative change of Ceff that ends the fixed-point iteration
ITER_MAX = 60


def _times(t, u, fr, derate, what):
    """(delay, Liberty slew) of a normalised rising waveform at fractions fr."""
    x = [crossing(t, u, f, "rise", what=what) for f in fr]
    return x[0], (x[2] - x[1]) / derate


def _ramp(t, tr):
    return np.clip(t / tr, 0.0, 1.0)


def _poles_response(p, k, t, tr):
    return awe.ramp(np.asarray(p, complex), np.asarray(k, complex), t, tr)


def _product(p1, k1, p2, k2):
    """Poles/residues of the product of two unit-DC pole–residue transfers (distinct poles)."""
    p = np.concatenate([p1, p2])
    h2 = lambda s: np.sum(k2 / (s - p2))      # noqa: E731
    h1 = lambda s: np.sum(k1 / (s - p1))      # noqa: E731
    return p, np.concatenate([k1 * np.array([h2(x) for x in p1]), k2 * np.array([h1(x) for x in p2])])


class Case:
    """One net with its receiver load, ready for every model."""

    def __init__(self, net, cin, path="<spef>"):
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

    def waveforms(self, model, th, t):
        """(driver pin, far end) normalised responses to the Thevenin source at times t (from its start)."""
        zs, zl = wl.Termination("res", r=th.rd), wl.Termination("cap", c=self.cin)
        if model == "line":
            vin = wl.ramp(th.tr)
            return (wl.response(t, self.line, zs, zl, vin, 0.0), wl.response(t, self.line, zs, zl, vin, 1.0))
        if model == "awe":
            mo = moments(self.net, order=4, rs=th.rd, cl=self.cin)
            a = awe.awe2(np.stack([mo.at(mo.driver), mo.at(self.load)], axis=1))
            if not a.ok.all():
                raise VewireError(self.path, f"AWE-2 with r_d {th.rd:.4g} Ω failed: {' '.join(a.why)}")
            return tuple(_poles_response(a.poles[j], a.residues[j], t, th.tr) for j in (0, 1))
        if model == "pi":
            c_near, r, c_far = (float(v) for v in self.pi)
            pn = spef.Net("pi", c_near + c_far, [spef.Conn("I", "d:X", "O"), spef.Conn("I", "f:A", "I")],
                          [("d:X", None, c_near), ("f:A", None, c_far)], [("d:X", "f:A", r)])
            a = awe.awe2(moments(pn, order=4, rs=th.rd).at("d:X"))      # exact: two capacitors, two poles
            p, k = _product(a.poles[0], a.residues[0], *self.load_poles)
            return (_poles_response(a.poles[0], a.residues[0], t, th.tr), _poles_response(p, k, t, th.tr))
        raise ValueError(model)

    def predict(self, model, dm, h, derate):
        """{tdrv, sdrv, tfar, sfar, ceff, iterations} of one model for a DriverModel dm."""
        fr = fractions(h, dm.out_edge)
        if model == "elmore":
            th = dm.at(self.c_total, self.path)
            tdrv, sdrv = lumped(th, self.c_total, fr, derate)
            sfar = np.hypot(sdrv, np.log((1 - fr[1]) / (1 - fr[2])) * self.t_d / derate)
            return {"tdrv": tdrv, "sdrv": sdrv, "tfar": tdrv + self.t_d, "sfar": sfar, "ceff": self.c_total,
                    "iterations": 0}
        def ceff(c):
            """The model's charge-matched Ceff when driven by the Thevenin source fitted at c."""
            th = dm.at(c, self.path)
            span = th.tr + 12 * (th.rd * self.c_total + self.line.R * self.c_total)
            t = np.r_[0.0, np.geomspace(span * 1e-7, span, POINTS)]   # fine early: the near end moves fast
            vd, vf = (np.r_[0.0, v[1:]] for v in self.waveforms(model, th, t))
            tdrv, sdrv = _times(t, vd, fr, derate, f"{model} driver pin")
            tfar, sfar = _times(t, vf, fr, derate, f"{model} far end")
            m = t <= tdrv
            q = np.trapezoid(np.r_[(_ramp(t, th.tr) - vd)[m] / th.rd, 0.0], np.r_[t[m], tdrv])
            return q / fr[0], {"tdrv": th.td + tdrv, "sdrv": sdrv, "tfar": th.td + tfar, "sfar": sfar}

        lo, hi = dm.c[0], dm.c[-1]
        c0 = min(self.c_total, hi)
        g0 = ceff(c0)[0] - c0
        c1 = min(max(c0 + g0, lo), hi)
        for it in range(1, ITER_MAX + 1):                  # secant steps on g(c) = Ceff(c) − c
            c_new, p = ceff(c1)
            g1 = c_new - c1
            if abs(g1) <= CEFF_TOL * c1:
                return {**p, "ceff": c_new, "iterations": it}
            step = -g1 * (c1 - c0) / (g1 - g0) if g1 != g0 else g1
            c0, g0, c1 = c1, g1, min(max(c1 + step, lo), hi)
        raise VewireError(self.path, f"{model}: effective capacitance did not settle in {ITER_MAX} iterations")

