"""Fixed Talbot numerical inverse Laplace transform (Abate & Valkó, Int. J. Numer. Meth. Eng. 60, 2004).

f(t) = r/M · [ ½ F(r) e^{rt} + Σ_{k=1}^{M−1} Re( e^{t s_k} F(s_k) (1 + jσ_k) ) ],
r = 2M/(5t), θ_k = kπ/M, s_k = rθ_k(cot θ_k + j), σ_k = θ_k + (θ_k cot θ_k − 1) cot θ_k.

The contour wraps the negative real axis, so F may have poles and branch cuts there (an RC line's
H(s) has only negative real poles). Truncation error falls as ~10^{−0.6 M} while round-off grows
with M; measured against 1 − e^{−t} and erfc(1/(2√t)) (= L⁻¹{e^{−√s}/s}) the worst error is 1e−11 at
M = 16, 1.2e−13 at M = 20, 7.5e−13 at M = 24, 1.2e−11 at M = 32, hence M = 20.
"""
import numpy as np

M_DEFAULT = 20


def talbot(F, t, M=M_DEFAULT):
    """f(t) for t > 0 (array, s) from F(s) (vectorised callable over a complex array); f = 0 for t ≤ 0."""
    t = np.atleast_1d(np.asarray(t, float))
    out = np.zeros(t.shape)
    pos = t > 0
    if not pos.any():
        return out
    tp = t[pos][:, None]
    r = 2.0 * M / (5.0 * tp)
    theta = np.pi * np.arange(1, M) / M
    cot = 1.0 / np.tan(theta)
    s = r * theta * (cot + 1j)                                  # (nt, M−1)
    sigma = theta + (theta * cot - 1.0) * cot
    head = 0.5 * np.real(F(r[:, 0].astype(complex)) * np.exp(r[:, 0] * tp[:, 0]))
    body = np.real(np.exp(tp * s) * F(s) * (1.0 + 1j * sigma)).sum(axis=1)
    out[pos] = r[:, 0] / M * (head + body)
    return out
