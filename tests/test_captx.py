"""Capacitive transmitter on the 5 mm met2 net (tests/cases/captx_met2_5mm.spef, from `vewire route` +
`vewire extract`): the sized devices give the swing G_M·R_L·V_DD in ngspice, and C_S meets the
matching condition C_S/G_M = R_L·C_T within one MOS-capacitor finger."""
import numpy as np
from pathlib import Path

from vewire import spef
from vewire.captx import link, sizing
from vewire.drive.deck import header
from vewire.wire.line import line_from_spef

CORNER = "tt_025C_1v80"
SPEF = Path(__file__).parent / "cases" / "captx_met2_5mm.spef"
GM, RL, VDD = 2e-6, 40e3, 1.8


def test_swing_and_cs_5mm(fresh_cache):
    h = header(CORNER)
    ln, _ = line_from_spef(spef.read(SPEF).nets[0])
    s, _run = sizing.size(CORNER, h, VDD, GM, RL, GM * RL * ln.C)
    # matching condition: 2 µS · 40 kΩ · 389.9 fF = 31.2 fF; one finger measures ≈ 5.0 fF
    assert abs(s.m_cs * s.c_unit - GM * RL * ln.C) <= s.c_unit / 2
    tb = 2e-9
    bits = [0] * 20 + [1] * 20
    r = link.run([link.capacitive(CORNER, h, link.Net(ln.R, ln.C), s, bits, tb, "lpflow_clkbufkapwr_4")])[0]
    w = link.waves(r)
    t, far, out = w["time"], w["v(far)"], w["v(out)"]
    swing = far[np.searchsorted(t, 39.9 * tb)] - far[np.searchsorted(t, 19.9 * tb)]
    # closed form 144 mV; measured 143.8 mV (the pfet R_L is sized at half the swing, where it is measured)
    assert abs(swing - GM * RL * VDD) / (GM * RL * VDD) < 0.02
    # the receiver restores full swing: out low after the long 0, high after the long 1
    assert out[np.searchsorted(t, 19.9 * tb)] < 0.1 * VDD and out[np.searchsorted(t, 39.9 * tb)] > 0.9 * VDD
