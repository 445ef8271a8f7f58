"""Device sizes for a net from the matching condition C_S/G_M = R_L·C_T (Mensink et al., V.A).

With data 0 the line's far end sits at V_DD − swing, swing = G_M·R_L·V_DD: G_M is the data-switched
nfet's current there divided by V_DD, R_L the gate-grounded long pfet's V/I there (swing / I). Both are
measured in one ngspice deck over a grid of channel lengths at that drain level and the length is
interpolated in log–log (current ∝ roughly 1/L). (R_L taken at half the swing instead is 5 % smaller
than at the full swing: the DC swing came out 151.9 mV for the 144 mV target.)

C_S is an nfet MOS capacitor (gate on the line, source/drain on the driver) of m unit fingers. Matching
means the line's coupled step equals its DC swing G_M·R_L·V_DD (no slow R_L·C_T tail), so per data edge
the charge C_T·swing must reach the line at once. `captx_coupling.sp` measures, at the line's operating
point (d 0 ↔ V_DD, line V_DD − swing ↔ V_DD, G_M gate V_DD ↔ 0), the charge one C_S finger couples in
and the charge the sized G_M and R_L couple in (G_M's gate feedthrough opposes the edge); then
m = (C_T·swing − q_G_M − q_R_L) / q_finger, rounded. Sizing instead by C_S = G_M·R_L·C_T with the finger's
capacitance taken with the gate held at V_DD gave 6 fingers on 5 mm and a far-node step of ~40 % of the
swing (reports/captx.md).
"""
from dataclasses import dataclass

import numpy as np

from ..errors import VewireError
from ..spice import deck, runner

W_GM, W_RL = 0.42, 0.42           # µm: minimum widths (narrow devices, as the paper asks)
W_CS, L_CS = 1.0, 1.0             # µm: one MOS-capacitor finger; C_S = m fingers
LENGTHS = (0.5, 1, 2, 4, 8, 16, 20)   # µm grid of the G_M / R_L length sweep (the models stop at L = 20 µm)
TR_EDGE, T_EDGE = 20e-12, 1e-9    # s: ramp of the coupling deck's edges, time from one edge to the next


@dataclass
class Sizes:
    l_gm: float        # µm
    l_rl: float        # µm
    m_cs: int          # fingers of W_CS × L_CS
    q_unit: float      # C: charge one finger couples into the line per data edge (operating point)
    q_dev: float       # C: charge G_M + R_L couple into the line per edge, signed along the edge
    c_unit: float      # F: q_unit / (V_DD − swing), one finger's C over the voltage step across it
    gm: float          # S at l_gm (interpolated)
    rl: float          # Ω at l_rl (interpolated)


def devices_deck(corner, swing):
    """G_M and R_L over LENGTHS with the drain at the line's low level V_DD − swing (V)."""
    vdd = corner.vdd
    return deck.Deck("captx_devices", deck.render(
        "captx_devices.sp", prologue=deck.prologue(corner), vdd=deck.num(vdd), vlo=deck.num(vdd - swing),
        w_gm=W_GM, w_rl=W_RL, lengths=" ".join(f"{x:g}" for x in LENGTHS)))


def coupling_deck(corner, swing, l_gm, l_rl):
    """Charges coupled into the line per data edge by one C_S finger and the sized G_M, R_L."""
    vdd = corner.vdd
    t = [0.1e-9, 0.1e-9 + TR_EDGE, 0.1e-9 + T_EDGE, 0.1e-9 + T_EDGE + TR_EDGE]
    return deck.Deck("captx_coupling", deck.render(
        "captx_coupling.sp", prologue=deck.prologue(corner), vdd=deck.num(vdd), vhi=deck.num(vdd),
        vlo=deck.num(vdd - swing), tr=deck.num(TR_EDGE), tw=deck.num(T_EDGE), w_cs=W_CS, l_cs=L_CS, w_gm=W_GM, l_gm=f"{l_gm:.4g}",
        w_rl=W_RL, l_rl=f"{l_rl:.4g}", **{f"t{k}": deck.num(x) for k, x in enumerate(t)},
        step=deck.num(TR_EDGE / 20), stop=deck.num(t[2] + T_EDGE)))


def _length(run, l, y, target, what):
    """Length (µm) at which y(l) (monotone falling) equals target, log–log interpolation."""
    ly, ll = np.log(y), np.log(l)
    if not (y.min() <= target <= y.max()):
        raise VewireError(run.deck, f"{what} {target:.4g} is outside the swept range {y.min():.4g}–{y.max():.4g}")
    return float(np.exp(np.interp(np.log(target), ly[::-1], ll[::-1])))


def _edge_charge(run, row):
    """Charge (C) along the edge, mean of the data 1 edge and (sign-reversed) data 0 edge."""
    return (row["q_rise"] - row["q_fall"]) / 2


def size(corner, gm, rl, c_line, jobs=None):
    """Sizes for target G_M (S), R_L (Ω) on the corner's supply vdd (line levels vdd − swing, vdd), C_S
    matched to the line's capacitance c_line (F)."""
    vdd = corner.vdd
    swing = gm * rl * vdd
    run = runner.run_one(devices_deck(corner, swing), jobs=jobs)
    l = np.array([r["l"] for r in run.rows])
    gms = np.array([r["igm"] for r in run.rows]) / vdd
    rls = swing / np.array([r["irl"] for r in run.rows])
    l_gm = _length(run, l, gms, gm, "G_M")
    l_rl = _length(run, l, 1 / rls, 1 / rl, "1/R_L")
    cp = runner.run_one(coupling_deck(corner, swing, l_gm, l_rl), jobs=jobs)
    q = {r["_dev"]: _edge_charge(cp, r) for r in cp.rows}
    if q["cs"] <= 0:
        raise VewireError(cp.deck, f"one C_S finger couples {q['cs']:.3g} C against the edge")
    q_dev = q["gm"] + q["rl"]
    m = max(1, int(round((c_line * swing - q_dev) / q["cs"])))
    return Sizes(l_gm, l_rl, m, q["cs"], q_dev, q["cs"] / (vdd - swing), gm, rl), cp
