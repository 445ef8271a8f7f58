"""Ideal terminations (paper eq. 7, Fig. 5, 6) and the capacitive transmitter (section V.A): vewire's closed
forms are asserted; the paper's printed 311 fF / 233 Ω / ~200 MHz are printed beside, never used."""
import types

import numpy as np
import pytest

from vewire.wire import ideal
from vewire.wire import line as L

LINE = L.Line(200e3, 0.28e-9, 10e-3)
T = L.termination
F = np.geomspace(1e6, 1e10, 801)
S = 2j * np.pi * F


def _fixed(z):
    return types.SimpleNamespace(z=lambda s: z)


def test_ideal_source_makes_eq6_flat_with_linear_phase(gate):
    zl = T("cap:10f")
    zs = ideal.ideal_source(S, LINE, zl, 1e-9, 0.1)
    err = np.abs(L.transfer(S, LINE, _fixed(zs), zl) / (0.1 * np.exp(-S * 1e-9)) - 1).max()
    assert gate.check("ideal: eq.6 with Z_S,ideal vs 0.1·e^(−jω·1ns), 1 MHz–10 GHz", err, "1e-9", "rel", err < 1e-9)


def test_ideal_load_makes_eq6_flat_with_linear_phase():
    zs = T("res:100")
    zl = ideal.ideal_load(S, LINE, zs, 1e-9, 0.1)
    assert np.abs(L.transfer(S, LINE, zs, _fixed(zl)) / (0.1 * np.exp(-S * 1e-9)) - 1).max() < 1e-9


def test_low_frequency_limits_closed_form(gate):
    """At 1 kHz the exact ideal elements equal the series-expansion limits A(C + C_L)/(1 − A) and
    A(R + R_S)/(1 − A) to 1e−8; the fit at f_fit = 1 MHz is within 1e−4 (measured 1.1e−5: the
    next term of the expansion is O((ω·RC)²) with RC = 5.6 ns)."""
    s1k = np.array([2j * np.pi * 1e3])
    cs0 = ideal.source_cap_limit(LINE, 10e-15, 0.1)
    rl0 = ideal.load_res_limit(LINE, 100.0, 0.1)
    assert cs0 == pytest.approx(0.1 * 2.81e-12 / 0.9, rel=1e-12)
    assert rl0 == pytest.approx(0.1 * 2100 / 0.9, rel=1e-12)
    assert ideal.fit(1e3, ideal.ideal_source(s1k, LINE, T("cap:10f"), 1e-9, 0.1)[0], "cap").c == pytest.approx(cs0, rel=1e-8)
    assert ideal.fit(1e3, ideal.ideal_load(s1k, LINE, T("res:100"), 1e-9, 0.1)[0], "res").r == pytest.approx(rl0, rel=1e-8)
    cs = ideal.fit(F[0], ideal.ideal_source(S[:1], LINE, T("cap:10f"), 1e-9, 0.1)[0], "cap").c
    rl = ideal.fit(F[0], ideal.ideal_load(S[:1], LINE, T("res:100"), 1e-9, 0.1)[0], "res").r
    assert cs == pytest.approx(cs0, rel=1e-4) and rl == pytest.approx(rl0, rel=1e-4)
    print(f"\nideal source: C_S fit {cs * 1e15:.2f} fF, limit {cs0 * 1e15:.2f} fF (paper 311 fF); "
          f"ideal load: R_L fit {rl:.2f} Ω, limit {rl0:.2f} Ω (paper 233 Ω)")
    gate.check("ideal: C_S fitted at 1 MHz [paper 311 fF]", cs * 1e15, "limit 312.22 ±1e-4 rel", "fF")
    gate.check("ideal: R_L fitted at 1 MHz [paper 233 Ω]", rl, "limit 233.33 ±1e-4 rel", "Ω")


def test_break_frequencies_sit_on_the_criteria(gate):
    """At the reported break frequencies the exact ideal impedance differs from the fitted element by
    exactly the criterion (10 % in magnitude, 10° in phase), within the log-linear interpolation."""
    zs = ideal.ideal_source(S, LINE, T("cap:10f"), 1e-9, 0.1)
    el = ideal.fit(F[0], zs[0], "cap")
    fm, fp = ideal.break_frequency(F, zs, el.z(S))
    def ratio(f):
        s = np.array([2j * np.pi * f])
        return ideal.ideal_source(s, LINE, T("cap:10f"), 1e-9, 0.1)[0] / el.z(s)[0]

    # 200 points per decade: the log-linear interpolation is good to ~1e-3 in |Z| and ~0.05° in phase
    assert abs(abs(ratio(fm)) - 1) == pytest.approx(0.10, abs=1e-3)
    assert abs(np.degrees(np.angle(ratio(fp)))) == pytest.approx(10.0, abs=0.05)
    assert fm < fp
    print(f"\nC_S fit breaks at {fm / 1e6:.1f} MHz (|Z| 10 %) and {fp / 1e6:.1f} MHz (phase 10°); paper: roughly 200 MHz")
    gate.check("ideal: source fit breaks, magnitude 10 % [paper ~200 MHz]", fm / 1e6, "criterion ±1e-3", "MHz")
    gate.check("ideal: source fit breaks, phase 10° [paper ~200 MHz]", fp / 1e6, "criterion ±0.05°", "MHz")


def _D(s, gm, rl, rt, ct, cs):
    """Denominator of the paper's section V.A transfer."""
    return 1 + s * ((rt + rl) * cs + rl * ct) + s * s * rt * rl * cs * ct


def test_cap_transmitter_pole_zero_cancellation(gate):
    gm, rl, vdd = 5e-6, 16e3, 1.2
    tx = ideal.cap_transmitter(LINE, gm, rl, vdd)
    assert tx["swing"] == pytest.approx(0.096)
    assert tx["cs_time_constants"] == pytest.approx(224e-15)
    rt, ct = LINE.R, LINE.C
    exact, printed = tx["cs_two_pole_exact"], tx["cs_two_pole_paper_printed"]
    # the zero at −G_M/C_S is a root of the denominator only for the exact form
    assert abs(_D(-gm / exact, gm, rl, rt, ct, exact)) < 1e-12
    miss = abs(_D(-gm / printed, gm, rl, rt, ct, printed))
    assert miss == pytest.approx(0.0178, abs=5e-4)
    # with the exact C_S the transfer is first order: R_L·G_M/(1 + s·τ), τ = D's other root
    s = 2j * np.pi * np.geomspace(1e6, 1e10, 50)
    h = rl * (s * exact + gm) / _D(s, gm, rl, rt, ct, exact)
    tau = rt * rl * exact * ct * gm / exact               # product of the roots' reciprocals / (C_S/G_M)
    assert np.abs(h / (rl * gm / (1 + s * tau)) - 1).max() < 1e-12
    print(f"\ncapacitive transmitter: swing {tx['swing'] * 1e3:.1f} mV (paper ≈ 100 mV); C_S {exact * 1e15:.1f} fF exact, "
          f"{tx['cs_time_constants'] * 1e15:.1f} fF from time constants, paper's printed form {printed * 1e15:.1f} fF")
    gate.check("ideal: cap transmitter C_S, exact cancellation", exact * 1e15, "D(−G_M/C_S) < 1e-12", "fF")
