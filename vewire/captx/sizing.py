"""Device sizes for a net from the matching condition C_S/G_M = R_L·C_T (Mensink et al., V.A).

G_M is the on-current of the data-switched nfet divided by V_DD (V_out falls from V_DD by G_M·V_DD·R_L);
R_L the large-signal resistance V/I of the gate-grounded long pfet at half the swing. Both are
measured in one ngspice deck over a grid of channel lengths and the length is interpolated in log–log
(current ∝ roughly 1/L); C_S is the charge-equivalent capacitance of an nfet MOS capacitor (gate on the
line, source/drain on the driver) measured for a unit device and scaled by its multiplier m.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import VewireError
from ..spice import deck, runner

W_GM, W_RL = 0.42, 0.42           # µm: minimum widths (narrow devices, as the paper asks)
W_CS, L_CS = 1.0, 1.0             # µm: one MOS-capacitor finger; C_S = m fingers
LENGTHS = (0.5, 1, 2, 4, 8, 16, 20)   # µm grid of the G_M / R_L length sweep (the models stop at L = 20 µm)


@dataclass
class Sizes:
    l_gm: float        # µm
    l_rl: float        # µm
    m_cs: int          # fingers of W_CS × L_CS
    c_unit: float      # F: charge-equivalent C of one finger
    gm: float          # S at l_gm (interpolated)
    rl: float          # Ω at l_rl (interpolated)


def devices_deck(corner, h, vdd, vhi, swing):
    stop = 2e-9
    return deck.Deck("captx_devices", deck.render(
        "captx_devices.sp", prologue=deck.prologue(corner, h), vdd=deck.num(vdd), vhi=deck.num(vhi),
        vrd=deck.num(vdd - swing / 2), w_gm=W_GM, w_rl=W_RL, w_cs=W_CS, l_cs=L_CS,
        lengths=" ".join(f"{x:g}" for x in LENGTHS), t0=deck.num(0.1e-9), t1=deck.num(1.1e-9),
        step=deck.num(stop / 2000), stop=deck.num(stop)))


def _length(run, l, y, target, what):
    """Length (µm) at which y(l) (monotone falling) equals target, log–log interpolation."""
    ly, ll = np.log(y), np.log(l)
    if not (y.min() <= target <= y.max()):
        raise VewireError(run.deck, f"{what} {target:.4g} is outside the swept range {y.min():.4g}–{y.max():.4g}")
    return float(np.exp(np.interp(np.log(target), ly[::-1], ll[::-1])))


def size(corner, h, vdd, gm, rl, cs, jobs=None):
    """Sizes for target G_M (S), R_L (Ω), C_S (F) on supply vdd; line high level = vdd."""
    swing = gm * rl * vdd
    run = runner.run_one(devices_deck(corner, h, vdd, vdd, swing), jobs=jobs)
    sweep = [r for r in run.rows if "l" in r]
    l = np.array([r["l"] for r in sweep])
    gms = np.array([r["igm"] for r in sweep]) / vdd
    rls = (swing / 2) / np.array([r["irl"] for r in sweep])
    q = abs(next(r["qcs"] for r in run.rows if "qcs" in r))
    l_gm = _length(run, l, gms, gm, "G_M")
    l_rl = _length(run, l, 1 / rls, 1 / rl, "1/R_L")
    c_unit = q / vdd
    return Sizes(l_gm, l_rl, max(1, int(round(cs / c_unit))), c_unit, gm, rl), run
