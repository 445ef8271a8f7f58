"""vewire.reduce against closed forms: distributed-line moments, Elmore, the O'Brien–Savarino π limit,
AWE-2 against an exact two-pole network integrated in time, and the stability report."""
import numpy as np
import pytest
import scipy.linalg
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from vewire import spef
from vewire.errors import VewireError
from vewire.reduce import awe, awe2, elmore, moments, pi_model, reduce_net

RP, CP = 200e3, 0.2e-9          # Ω/m, F/m


def line(length, segments=200, **kw):
    return spef.uniform_line("line", RP, CP, length, segments, **kw)


def test_transfer_moments_of_distributed_line():
    """H(s) = 1/cosh √(sRC) at the open far end: 1 − RC/2 s + 5(RC)²/24 s² − 61(RC)³/720 s³."""
    r, c = RP * 5e-3, CP * 5e-3
    m = moments(line(5e-3).net()).at("rcv:A")
    assert m[:4] == pytest.approx([1.0, -r * c / 2, 5 * (r * c) ** 2 / 24, -61 * (r * c) ** 3 / 720], rel=1e-3)


def test_admittance_moments_and_pi_limit():
    """Y(s) = sC tanh θ/θ: y1 = C, y2 = −RC²/3, y3 = 2R²C³/15; π → C/6, 12R/25, 5C/6 (0.5 % at 200 segments)."""
    r, c = RP * 10e-3, CP * 10e-3
    mo = moments(line(10e-3).net())
    assert mo.y[:3] == pytest.approx([c, -r * c * c / 3, 2 * r * r * c ** 3 / 15], rel=1e-3)
    c_near, rpi, c_far = pi_model(mo.y)
    assert c_near == pytest.approx(c / 6, rel=5e-3)
    assert rpi == pytest.approx(12 * r / 25, rel=5e-3)
    assert c_far == pytest.approx(5 * c / 6, rel=5e-3)
    assert c_near + c_far == pytest.approx(c, rel=1e-12)


@pytest.mark.parametrize("length,rs,cl", [(1e-3, 100.0, 1e-15), (5e-3, 1000.0, 10e-15), (10e-3, 100.0, 100e-15)])
def test_elmore_closed_form(length, rs, cl):
    """T_D = R'C'l²/2 + R_S(C'l + C_L) + R'l·C_L within 0.1 %."""
    td = elmore(moments(line(length).net(), rs=rs, cl=cl).at("rcv:A"))
    assert td == pytest.approx(RP * CP * length ** 2 / 2 + rs * (CP * length + cl) + RP * length * cl, rel=1e-3)


def test_mesh_parallel_paths():
    """Two parallel 2R resistors are one R: a mesh gives the same moments as the tree (no tree walk)."""
    net = spef.Net("m", 2e-12, [spef.Conn("I", "d:X", "O"), spef.Conn("I", "l:A", "I")],
                   caps=[("a", None, 1e-12), ("l:A", None, 1e-12)],
                   res=[("d:X", "a", 500.0), ("a", "l:A", 2000.0), ("a", "l:A", 2000.0)])
    td = elmore(moments(net, rs=100.0).at("l:A"))
    assert td == pytest.approx(100 * 2e-12 + 500 * 2e-12 + 1000 * 1e-12, rel=1e-12)


def test_coupling_miller_factor():
    """Coupling C counts K times: Elmore with K = 2 equals a line whose C' includes 2·C_c'."""
    cc = 0.05e-9
    a = elmore(moments(line(5e-3, 50, neighbours=("n",), cc_per_m=cc).net(), miller=2.0).at("rcv:A"))
    b = elmore(moments(spef.uniform_line("line", RP, CP + 2 * cc, 5e-3, 50).net()).at("rcv:A"))
    assert a == pytest.approx(b, rel=1e-12)


def _two_pole_net():
    return spef.Net("t", 3e-12, [spef.Conn("I", "d:X", "O"), spef.Conn("I", "l:A", "I")],
                    caps=[("a", None, 2e-12), ("l:A", None, 1e-12)],
                    res=[("d:X", "a", 300.0), ("a", "l:A", 700.0)])


def _exact(tr):
    """The two-node network integrated in time (matrix exponential / ODE): 50 % delay, 10–90 % slew."""
    g = np.array([[1 / 300 + 1 / 700, -1 / 700], [-1 / 700, 1 / 700]])
    c = np.diag([2e-12, 1e-12])
    a = -np.linalg.solve(c, g)
    b = np.linalg.solve(c, [1 / 300, 0.0])
    if tr == 0:
        v = lambda t: 1 - (scipy.linalg.expm(a * t) @ np.ones(2))[1]     # noqa: E731
    else:
        sol = solve_ivp(lambda t, x: a @ x + b * min(t / tr, 1.0), (0, 20e-9), [0, 0], method="Radau",
                        rtol=1e-11, atol=1e-15, dense_output=True)
        v = lambda t: sol.sol(t)[1]                                    # noqa: E731
    t = {f: brentq(lambda x: v(x) - f, 1e-15, 20e-9, xtol=1e-17) for f in (0.1, 0.5, 0.9)}
    return t[0.5] - tr / 2, t[0.9] - t[0.1]


@pytest.mark.parametrize("tr", [0.0, 500e-12])
def test_awe2_exact_on_two_pole_network(tr):
    """A two-node RC network has two poles: AWE-2 is exact, its delay and slew equal the time solution."""
    a = awe2(moments(_two_pole_net()).at("l:A"))
    assert a.ok[0]
    d, s = _exact(tr)
    assert awe.delay50(a.poles[0], a.residues[0], tr) == pytest.approx(d, rel=1e-6)
    assert awe.slew(a.poles[0], a.residues[0], 0.1, 0.9, tr) == pytest.approx(s, rel=1e-6)


def _moments_of(p, k, n=4):
    p, k = np.asarray(p, float), np.asarray(k, float)
    return np.array([-np.sum(k / p ** (j + 1)) for j in range(n)])


def test_awe2_reports_unphysical_models_per_load():
    """Planted: moments of H with a pole at +1e9 1/s and of H with a negative dominant residue, beside a good
    load. Each bad load fails with its pole/residue value; the good one passes; nothing is clipped."""
    good = moments(line(5e-3).net()).at("rcv:A")[:4]
    unstable = _moments_of([1e9, -2e9], [1e9, -1e9])
    bad_res = _moments_of([-1e9, -3e9], [-1e9, 6e9])
    a = awe2(np.stack([good, unstable, bad_res], axis=1))
    assert a.ok.tolist() == [True, False, False]
    assert a.poles[1, 0].real == pytest.approx(1e9, rel=1e-9)          # kept as found, not clipped
    assert "unstable" in a.why[1] and "1e+09" in a.why[1]
    assert a.residues[2, 0].real == pytest.approx(-1e9, rel=1e-9)
    assert "non-physical residue -1e+09" in a.why[2]


def test_reduced_spef_round_trip(tmp_path):
    """*R_NET written in KOHM/FF/PS reads back to the same SI values."""
    rn, _mo, aw = reduce_net(line(10e-3).net(), cell="BUF")
    assert aw.ok[0]
    sp = spef.Spef(units={"T_UNIT": "1 PS", "C_UNIT": "1 FF", "R_UNIT": "1 KOHM", "L_UNIT": "1 HENRY"})
    sp.rnets.append(rn)
    spef.write(sp, tmp_path / "r.spef")
    text = (tmp_path / "r.spef").read_text()
    # C/6 of 2 pF in fF, 12/25 of 2 kΩ in kΩ, 5C/6 in fF; Elmore R'C'l²/2 = 2 ns in ps
    assert "*C2_R1_C1 333.35" in text and " 0.960" in text and " 1666.6" in text and "*RC rcv:A 2000" in text
    back = spef.read(tmp_path / "r.spef").rnets[0]
    assert (back.c2, back.r1, back.c1) == pytest.approx((rn.c2, rn.r1, rn.c1), rel=1e-8)
    assert back.loads[0].poles == pytest.approx(rn.loads[0].poles, rel=1e-8)
    assert back.loads[0].residues == pytest.approx(rn.loads[0].residues, rel=1e-8)


def test_floating_node_is_an_error():
    net = spef.Net("f", 2e-12, [spef.Conn("I", "d:X", "O"), spef.Conn("I", "l:A", "I")],
                   caps=[("l:A", None, 1e-12), ("x", None, 1e-12)], res=[("d:X", "l:A", 100.0)])
    with pytest.raises(VewireError, match="singular") as e:
        moments(net)
    assert e.value.path == "f"
