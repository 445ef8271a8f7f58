"""Two-pole AWE: Padé approximant of order (1/2) matched to m_0 … m_3, H(s) ≈ Σ k_i/(s − p_i).

Asymptotic waveform evaluation: L. T. Pillage and R. A. Rohrer, "Asymptotic waveform evaluation for
timing analysis", IEEE Trans. Computer-Aided Design 9(4):352–366, 1990.

Denominator 1 + b_1 s + b_2 s² from m_2 + b_1 m_1 + b_2 m_0 = 0 and m_3 + b_1 m_2 + b_2 m_1 = 0; poles p_i
are its roots (1/s); residues k_i (1/s) from m_0 = −Σ k_i/p_i and m_1 = −Σ k_i/p_i². A model that is
not physical for an RC network (a pole with Re p ≥ 0, complex poles, or a dominant residue k_1 ≤ 0,
i.e. a step response that does not settle from below) is reported as failed for that load, never
clipped. The fast term may be a small initial undershoot at a far end (the Padé's zero is in the
right half plane there); that is the model, reported as is.
Responses are for a unit step, or a 0→1 ramp of duration `tr` starting at t = 0.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import VewireError


@dataclass
class Awe2:
    """Poles and residues (n, 2) complex, m_0 (n,), ok (n,) bool, why (n,) reason text ('' if ok)."""
    poles: np.ndarray
    residues: np.ndarray
    m0: np.ndarray
    ok: np.ndarray
    why: list


def awe2(m):
    """AWE order 2 from moments m (array (≥4, n) or (≥4,)): poles, residues and the physical check."""
    m = np.atleast_2d(np.asarray(m, float).T).T
    m0, m1, m2, m3 = m[:4]
    det = m1 * m1 - m0 * m2
    n = m.shape[1]
    poles = np.full((n, 2), np.nan + 0j)
    res = np.full((n, 2), np.nan + 0j)
    ok = np.zeros(n, bool)
    why = [""] * n
    for j in range(n):
        if abs(det[j]) <= 1e-9 * m1[j] * m1[j]:
            why[j] = "degenerate: the moments define one pole only (m1² = m0·m2)"
            continue
        b1 = (m0[j] * m3[j] - m1[j] * m2[j]) / det[j]
        b2 = (m2[j] * m2[j] - m1[j] * m3[j]) / det[j]
        p = np.roots([b2, b1, 1.0]).astype(complex)
        p = p[np.argsort(-p.real)]                         # dominant (slowest) pole first
        a = np.array([[1 / p[0], 1 / p[1]], [1 / p[0] ** 2, 1 / p[1] ** 2]])
        k = np.linalg.solve(a, [-m0[j], -m1[j]])
        poles[j], res[j] = p, k
        if np.any(p.real >= 0):
            why[j] = f"unstable: pole {p[0]:.4g} 1/s has Re ≥ 0"
        elif np.any(np.abs(p.imag) > 1e-9 * np.abs(p.real)):
            why[j] = f"complex poles {p[0]:.4g}, {p[1]:.4g} 1/s: not an RC response"
        elif k[0].real <= 0:
            why[j] = (f"non-physical residue {k[0].real:.4g} 1/s of the dominant pole: "
                      "the step response does not settle from below")
        else:
            poles[j], res[j] = p.real, k.real
            ok[j] = True
    return Awe2(poles, res, m0, ok, why)


def step(p, k, t):
    """Unit-step response Σ (k_i/p_i)(e^(p_i t) − 1) (real part), t ≥ 0 (arrays p, k of one load)."""
    t = np.asarray(t, float)[..., None]
    return np.real(np.sum(k / p * (np.exp(p * t) - 1.0), axis=-1))


def _step_integral(p, k, t):
    t = np.maximum(np.asarray(t, float), 0.0)[..., None]
    return np.real(np.sum(k / p * ((np.exp(p * t) - 1.0) / p - t), axis=-1))


def ramp(p, k, t, tr):
    """Response to a 0→1 ramp of duration tr (s) starting at t = 0."""
    if tr <= 0:
        return step(p, k, t)
    return (_step_integral(p, k, t) - _step_integral(p, k, np.asarray(t, float) - tr)) / tr


def crossing(p, k, frac, tr=0.0, name="<load>"):
    """Time (s) at which the response first reaches `frac` of its final value."""
    final = np.real(-np.sum(k / p))
    tau = float(np.max(-1.0 / np.real(p)))
    f = lambda t: ramp(p, k, t, tr) - frac * final        # noqa: E731
    hi = tr + tau
    while f(hi) < 0:
        hi *= 2
        if hi > 1e6 * (tr + tau):
            raise VewireError(name, f"AWE-2 response never reaches {frac:.0%}")
    from scipy.optimize import brentq          # here: scipy.optimize costs 0.15–1 s to import
    return brentq(f, 0.0, hi, xtol=1e-18, rtol=1e-12)


def delay50(p, k, tr=0.0, name="<load>"):
    """50 % delay (s) from the input's 50 % point (tr/2 for a ramp)."""
    return crossing(p, k, 0.5, tr, name) - tr / 2


def slew(p, k, lo=0.1, hi=0.9, tr=0.0, name="<load>"):
    """Output transition time (s) between the fractions lo and hi (10–90 % by default)."""
    return crossing(p, k, hi, tr, name) - crossing(p, k, lo, tr, name)
