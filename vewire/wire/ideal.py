"""Ideal terminations (Mensink et al., section III.B, eq. 7) and the capacitive transmitter (section V.A).

Ideal source: the Z_S for which eq. 6 gives H = A·e^(−jωt_d) with a given Z_L. Writing the line as its
chain matrix and multiplying through by e^(−γl) (q = e^(−2γl), so nothing overflows):

    Z_S = [e^(−γl) e^(st_d)/A − (1+q)/2 − Z_C(1−q)/(2Z_L)] / [(1−q)/(2Z_C) + (1+q)/(2Z_L)]
    Z_L = [Z_C(1−q)/2 + Z_S(1+q)/2] / [e^(−γl) e^(st_d)/A − (1+q)/2 − Z_S(1−q)/(2Z_C)]   (ideal load)

Low-frequency limits (series expansion in s, R = R'l, C = C'l):
    cap:C_L load   → Z_S ≈ (1/A − 1)/(s(C + C_L)): a capacitor C_S,0 = A(C + C_L)/(1 − A);
    res:R_S source → Z_L ≈ R_L,0 = A(R + R_S)/(1 − A).
The fit: a series capacitor C_fit = −1/(ω Im Z_S) (or resistor R_fit = Re Z_L) at one low frequency
f_fit; the fit breaks where |Z_ideal|/|Z_fit| leaves 1 ± mag_tol or arg(Z_ideal/Z_fit) leaves ±phase_tol.
"""
import numpy as np

from ..errors import VewireError
from .line import Termination
from ..units import eng


def check_target(td, A):
    """The target H = A·e^(−s·t_d) must be reachable by a passive RC line: 0 < A < 1 (a passive network's
    gain is at most 1, and A = 1 needs an infinite C_S / R_L) and t_d ≥ 0 (causal)."""
    if not (0 < A < 1):
        raise VewireError("<command line>", f"--a {A:g}: the target gain must satisfy 0 < A < 1 "
                          "(passive line: |H| ≤ 1; A = 1 needs an infinite C_S or R_L)")
    if not td >= 0:
        raise VewireError("<command line>", f"--td {td:g} s: the target delay must be ≥ 0 (causal)")


def _common(s, line, td, A):
    s = np.asarray(s, complex)
    gl = line.gamma(s) * line.length
    e, q = np.exp(-gl), np.exp(-2 * gl)
    return s, line.zc(s), e * np.exp(s * td) / A, q


def ideal_source(s, line, zl, td, A):
    """Z_S,ideal(s) (Ω) that makes V_out/V_S = A·e^(−s·td) with load zl (a Termination)."""
    s, zc, u, q = _common(s, line, td, A)
    ZL = zl.z(s)
    return (u - (1 + q) / 2 - zc * (1 - q) / (2 * ZL)) / ((1 - q) / (2 * zc) + (1 + q) / (2 * ZL))


def ideal_load(s, line, zs, td, A):
    """Z_L,ideal(s) (Ω) that makes V_out/V_S = A·e^(−s·td) with source impedance zs."""
    s, zc, u, q = _common(s, line, td, A)
    ZS = zs.z(s)
    return (zc * (1 - q) / 2 + ZS * (1 + q) / 2) / (u - (1 + q) / 2 - ZS * (1 - q) / (2 * zc))


def source_cap_limit(line, cl, A):
    """C_S,0 = A(C'l + C_L)/(1 − A) (F): the low-frequency limit of Z_S,ideal for a cap:C_L load."""
    return A * (line.C + cl) / (1 - A)


def load_res_limit(line, rs, A):
    """R_L,0 = A(R'l + R_S)/(1 − A) (Ω): the low-frequency limit of Z_L,ideal for a res:R_S source."""
    return A * (line.R + rs) / (1 - A)


def fit(f_fit, z_fit, element):
    """The element fitted at f_fit (Hz) to Z_ideal(f_fit): 'cap' → Termination('cap', c=−1/(ω Im Z)),
    'res' → Termination('res', r=Re Z)."""
    if element == "cap":
        return Termination("cap", c=float(-1.0 / (2 * np.pi * f_fit * np.imag(z_fit))))
    return Termination("res", r=float(np.real(z_fit)))


def break_frequency(f, z_ideal, z_fit, mag_tol=0.10, phase_tol_deg=10.0):
    """(f_mag, f_phase) (Hz): first f on the ascending grid where |Z_ideal|/|Z_fit| − 1 exceeds mag_tol in
    size, and where |arg(Z_ideal/Z_fit)| exceeds phase_tol_deg; log-linear interpolation between grid
    points; None where the criterion holds over the whole grid."""
    ratio = z_ideal / z_fit
    out = []
    for err, tol in ((np.abs(np.abs(ratio) - 1), mag_tol), (np.abs(np.degrees(np.angle(ratio))), phase_tol_deg)):
        k = np.nonzero(err > tol)[0]
        if not len(k):
            out.append(None)
        elif k[0] == 0:
            out.append(float(f[0]))
        else:
            i = k[0]
            w = (tol - err[i - 1]) / (err[i] - err[i - 1])
            out.append(float(10 ** (np.log10(f[i - 1]) + w * (np.log10(f[i]) - np.log10(f[i - 1])))))
    return tuple(out)


def cap_transmitter(line, gm, rl, vdd):
    """Section V.A with R_T = R'l, C_T = C'l: the transfer (numerator R_L(sC_S + G_M), denominator
    1 + s((R_T+R_L)C_S + R_L C_T) + s² R_T R_L C_S C_T) becomes first order when its zero −G_M/C_S
    cancels a pole. Returns swing G_M·R_L·V_DD (V), C_S from C_S/G_M = R_L·C_T, C_S from the exact
    cancellation G_M R_L C_T (1 − G_M R_T)/(1 − G_M(R_T + R_L)), and the paper's printed form with
    (1 + G_M R_T) in the numerator, kept for comparison (it does not cancel the pole)."""
    rt, ct = line.R, line.C
    return {"swing": gm * rl * vdd,
            "cs_time_constants": gm * rl * ct,
            "cs_two_pole_exact": gm * rl * ct * (1 - gm * rt) / (1 - gm * (rt + rl)),
            "cs_two_pole_paper_printed": gm * rl * ct * (1 + gm * rt) / (1 - gm * (rt + rl)),
            "R_T": rt, "C_T": ct}


def evaluate(ln, given, side, td, A, f_fit, fmax, mag_tol, phase_tol):
    """`vewire ideal`: the ideal source (side 'source', given Z_L) or load (side 'load', given Z_S) on a
    log grid f_fit … fmax (Hz, 200 points per decade), the element fitted at f_fit (series capacitor F or
    resistor Ω), where the fit breaks (Hz, or None) and the closed-form low-frequency limit (or None)."""
    f = np.geomspace(f_fit, fmax, int(np.log10(fmax / f_fit) * 200) + 1)
    s = 2j * np.pi * f
    if side == "source":
        z = ideal_source(s, ln, given, td, A)
        el = fit(f[0], z[0], "cap")
        limit = source_cap_limit(ln, given.c, A) if given.kind == "cap" else None
        value = el.c
    else:
        z = ideal_load(s, ln, given, td, A)
        el = fit(f[0], z[0], "res")
        limit = load_res_limit(ln, given.r, A) if given.kind == "res" else None
        value = el.r
    fm, fp = break_frequency(f, z, el.z(s), mag_tol, phase_tol)
    return {"ideal": side, "frequency": f, "Z_ideal": z, "fit": el.spec, "fit_value": value,
            "fit_method": (f"{'series capacitor C = −1/(ω·Im Z_S,ideal)' if side == 'source' else 'resistor R = Re Z_L,ideal'}"
                           f" at f_fit = {eng(f[0], 'Hz')}"),
            "low_frequency_limit": limit, "f_break_magnitude": fm, "f_break_phase": fp,
            "mag_tol": mag_tol, "phase_tol_deg": phase_tol, "_fit": el}
