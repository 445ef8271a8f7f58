"""Eye height of NRZ data against data rate, from a step response (Mensink et al., Fig. 2(c), Fig. 4).

For bit time T the symbol (pulse) response is p(t) = y(t) − y(t − T), y the unit-step response. At a
sampling time τ the cursors are c_k = p(τ + kT) (k ≥ −τ/T); with unipolar bits 0/1:

* worst-case eye: main cursor minus the sum of |ISI| = c_m − Σ_{k≠m}|c_k| = 2c_m − Σ|c_k|, maximised
  over τ (the best sampling phase; m the cursor at τ);
* PRBS eye: the periodic PRBS-7 (x⁷+x⁶+1) or PRBS-15 (x¹⁵+x¹⁴+1) pattern through the same cursors
  (circular convolution over one period), lowest sampled '1' minus highest sampled '0', maximised over
  the phase and over the main cursor being the largest one or either neighbour.

Heights are in volts for a 1 V input step (divide by nothing: H is dimensionless).
"""
import numpy as np
from scipy.optimize import brentq

from ..errors import VewireError

PHASES = 64
MAX_BITS = 1_000_000    # bit periods in one step record: 64 phases × 1e6 cursors is 0.5 GB of float64
_TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order):
    """One period (2^order − 1 bits, 0/1) of the Fibonacci LFSR x^order + x^tap + 1, seeded with all ones."""
    if order not in _TAPS:
        raise ValueError(f"PRBS-{order}: only 7 and 15")
    a, b = _TAPS[order]
    reg = [1] * a
    out = np.empty(2 ** a - 1, np.int8)
    for i in range(len(out)):
        bit = reg[a - 1] ^ reg[b - 1]
        out[i] = reg[a - 1]
        reg = [bit] + reg[:-1]
    return out


def cursors(t, y, rate, phases=PHASES):
    """c[j, k] = p(τ_j + kT) for τ_j = T(j+1)/phases, k = −1 … up to the end of the step record (t uniform from 0)."""
    T = 1.0 / rate
    if t[-1] / T > MAX_BITS:
        raise VewireError("<line>", f"the step response takes {t[-1]:.3g} s to settle, {t[-1] / T:.3g} bit periods "
                          f"at {rate:.3g} b/s: over the limit of {MAX_BITS:.0e} bit periods (0.5 GB of cursors); "
                          "shorten the line or lower --rate-max")
    tau = T * np.arange(1, phases + 1) / phases
    k = np.arange(-1, int(np.ceil(t[-1] / T)) + 1)
    tt = tau[:, None] + k[None, :] * T

    def yy(x):
        return np.interp(x, t, y, left=0.0, right=y[-1])

    return yy(tt) - yy(tt - T)


def worst_case(t, y, rate, phases=PHASES):
    """Worst-case eye height (V) at `rate` (1/s), best sampling phase."""
    c = cursors(t, y, rate, phases)
    return float((2 * c.max(axis=1) - np.abs(c).sum(axis=1)).max())


def prbs_eye(t, y, rate, order=7, phases=PHASES, bits=None):
    """Eye height (V) of the periodic PRBS-`order` pattern at `rate`, best sampling phase."""
    b = prbs(order).astype(float) if bits is None else np.asarray(bits, float)
    L = len(b)
    c = cursors(t, y, rate, phases)
    best = -np.inf
    B = np.fft.rfft(b)
    for row in c:
        folded = np.zeros(L)
        np.add.at(folded, (np.arange(len(row)) - 1) % L, row)          # cursor k → lag k mod L
        v = np.fft.irfft(B * np.fft.rfft(folded), L)                   # v[n] = Σ_k b[n−k] c_k
        top = int(np.argmax(row)) - 1                                  # lag of the largest cursor
        for m in (top - 1, top, top + 1):                              # main cursor lag
            sent = np.roll(b, m)                                       # bit decided at sample n
            best = max(best, v[sent == 1].min() - v[sent == 0].max())
    return float(best)


def sweep(t, y, rates, order=7):
    """(worst-case, PRBS) eye heights (V) at each rate (1/s)."""
    return (np.array([worst_case(t, y, r) for r in rates]), np.array([prbs_eye(t, y, r, order) for r in rates]))


def max_rate(t, y, rates, min_eye, eye=worst_case):
    """Highest rate (1/s) at which eye(t, y, rate) ≥ min_eye: the first crossing of the ascending `rates`
    grid below min_eye, refined by brentq; None when already closed at rates[0]; rates[-1] when never
    closed on the grid."""
    e = np.array([eye(t, y, r) for r in rates]) - min_eye
    below = np.nonzero(e < 0)[0]
    if not len(below):
        return float(rates[-1])
    k = below[0]
    if k == 0:
        return None
    return float(10 ** brentq(lambda lr: eye(t, y, 10 ** lr) - min_eye, np.log10(rates[k - 1]),
                              np.log10(rates[k]), xtol=1e-4))
