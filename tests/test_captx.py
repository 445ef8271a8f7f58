"""Capacitive transmitter on the 5 mm met2 net (tests/cases/captx_met2_5mm.spef, from `vewire route` +
`vewire extract`): the sized devices give the swing G_M·R_L·V_DD in ngspice, and C_S meets the
matching condition C_S/G_M = R_L·C_T in the circuit: the far node's coupled step is the full swing."""
from vewire.kit import corner
import numpy as np
import pytest
from pathlib import Path

from vewire import spef
from vewire.captx import link, sizing
from vewire.wire.line import line_from_spef

CORNER = corner.of("tt_025C_1v80")
SPEF = Path(__file__).parent / "cases" / "captx_met2_5mm.spef"
GM, RL, VDD = 2e-6, 40e3, 1.8


def test_swing_and_cs_5mm(fresh_cache):
    ln, _ = line_from_spef(spef.read(SPEF).nets[0])
    s, _run = sizing.size(CORNER, GM, RL, ln.C)
    tb = 2e-9
    bits = [0] * 20 + [1] * 20
    r = link.run([link.capacitive(CORNER, link.Net(ln.R, ln.C), s, bits, tb, "lpflow_clkbufkapwr_4")])[0]
    w = link.waves(r)
    t, far, out = w["time"], w["v(far)"], w["v(out)"]
    swing = far[np.searchsorted(t, 39.9 * tb)] - far[np.searchsorted(t, 19.9 * tb)]
    # closed form 144 mV; measured 143.5 mV (G_M and R_L are sized at the line's low level, where they set it)
    assert abs(swing - GM * RL * VDD) / (GM * RL * VDD) < 0.02
    # the receiver restores full swing: out low after the long 0, high after the long 1
    assert out[np.searchsorted(t, 19.9 * tb)] < 0.1 * VDD and out[np.searchsorted(t, 39.9 * tb)] > 0.9 * VDD


def test_static_energy_matches_op(fresh_cache, gate):
    """E_b of a constant-0 Markov sequence (p_trans = 0) equals the .op supply power × bit time, the op
    taken by ngspice in the same deck (independent of the transient's charge integration)."""
    from vewire.captx import design, energy
    lk = design.setup(SPEF)
    tb, n = 1e-9, 40
    bits = energy.markov(n, 0.0, np.random.default_rng(3))
    r = link.run([lk.deck(bits, tb)])[0]
    e = link.energy(r, lk.corner, n)
    op = r.rows[1]
    ref = sum(-op[k] * lk.corner.header.voltage_map[k[2:].upper()] * lk.corner.header.voltage_unit for k in op if k.startswith("i_")) * tb
    rel = abs(e - ref) / ref
    # measured 0.0003 % (data 1, 40 bits at 1 ns): the run starts at the op and nothing switches
    ok = rel < 0.01
    gate.check(f"captx E_b(p_trans=0, data {bits[0]}) vs op power·T_b, 5 mm", rel * 100, "< 1 %", "%", ok)
    assert ok
    assert len(set(bits)) == 1


def test_markov_source_rate():
    """The Markov source's measured transition rate matches p_trans (binomial 4σ bound)."""
    from vewire.captx import energy
    rng = np.random.default_rng(0)
    for p in (0.1, 0.5, 0.9):
        b = np.array(energy.markov(20000, p, rng))
        rate = np.mean(b[1:] != b[:-1])
        assert abs(rate - p) < 4 * np.sqrt(p * (1 - p) / 19999)
    assert energy.fit([0, 0.5, 1], [1.0, 2.0, 3.0]) == pytest.approx((1.0, 2.0))


def test_cli_bad_input(tmp_path, capsys):
    from vewire.cli import main
    assert main(["captx", "energy", "--net", str(tmp_path / "none.spef")]) == 2
    assert main(["captx", "energy", "--net", str(SPEF), "--ptrans", "0:1.5:0.1"]) == 2
    bad = tmp_path / "bad.spef"
    bad.write_text("not a spef\n")
    assert main(["captx", "design", "--net", str(bad)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 3 and all(e.startswith("vewire: error: ") for e in err)


def test_cli_design_5mm(fresh_cache, tmp_path, gate):
    """`vewire captx design` on 5 mm: ngspice swing vs the closed form G_M·R_L·V_DD; the far node's
    coupled step (2·R·C_T after the edge) vs its DC swing (matched C_S); receiver offset from the DC
    sweep is smaller than half the swing; JSON written."""
    import json
    from vewire.cli import main
    out = tmp_path / "d.json"
    assert main(["captx", "design", "--net", str(SPEF), "--json", str(out), "-j", "2"]) == 0
    r = json.loads(out.read_text())
    rel = abs(r["swing_ngspice"] - GM * RL * VDD) / (GM * RL * VDD)
    ok = rel < 0.02
    gate.check("captx design swing vs G_M·R_L·V_DD, 5 mm", rel * 100, "< 2 %", "%", ok)
    assert ok
    # coupled step / swing, measured 0.984 rise / 0.985 fall with 10 fingers (0.52 with the 6 fingers sized
    # with the MOS cap's gate at V_DD). Bound 0.1: one finger is 1/9.6 of the needed charge (rounding
    # ±5 %), and the receiver's input pair (−1.3 fC of 56 fC per edge, measured) is not in the sizing.
    worst = max(abs(r["step_rise"] - 1), abs(r["step_fall"] - 1))
    ok = worst < 0.1
    gate.check("captx coupled far step / DC swing, 5 mm, worst |1 − ratio|", worst, "< 0.1", "", ok)
    assert ok
    assert abs(r["offset"]) < r["swing_ngspice"] / 2
    assert r["delay_rise"] > 0 and r["delay_fall"] > 0
