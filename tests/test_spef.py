"""SPEF round trip and unit scaling."""
import pytest

from vewire import spef
from vewire.errors import VewireError


def test_round_trip_identical(tmp_path):
    sp = spef.uniform_line("w", 200e3, 0.28e-9, 10e-3, 20, neighbours=("a", "b"), cc_per_m=0.03e-9)
    sp.rnets.append(spef.RNet("w", 3.4e-12, "drv:X", "BUF", 0.5e-12, 1.2e3, 2.3e-12,
                              [spef.Load("rcv:A", 1.1e-9, [complex(-1e9), complex(-5e9, 1e8)],
                                         [complex(-1e9), complex(2e8, -3e7)])]))
    sp.name_map = {"*1": "w", "*2": "drv"}
    p1 = tmp_path / "a.spef"
    spef.write(sp, p1)
    t1 = p1.read_text()
    assert "*NAME_MAP" in t1 and "*1:3" in t1
    back = spef.read(p1)
    spef.write(back, tmp_path / "b.spef")
    assert (tmp_path / "b.spef").read_text() == t1
    assert back.net("w").total_res() == pytest.approx(2000.0)
    assert back.rnets[0].loads[0].poles[1] == pytest.approx(complex(-5e9, 1e8))


def test_units_kohm_pf_equal_ohm_ff(tmp_path):
    a = spef.uniform_line("w", 200e3, 0.28e-9, 5e-3, 10, units={"R_UNIT": "1 KOHM", "C_UNIT": "1 PF"})
    b = spef.uniform_line("w", 200e3, 0.28e-9, 5e-3, 10, units={"R_UNIT": "1 OHM", "C_UNIT": "1 FF"})
    spef.write(a, tmp_path / "k.spef")
    spef.write(b, tmp_path / "o.spef")
    ta, tb = (tmp_path / "k.spef").read_text(), (tmp_path / "o.spef").read_text()
    assert "*RES\n1 drv:X w:1 0.1\n" in ta and "*RES\n1 drv:X w:1 100\n" in tb     # 100 Ω per segment
    ra, rb = spef.read(tmp_path / "k.spef").net(), spef.read(tmp_path / "o.spef").net()
    assert ra.total_res() == pytest.approx(rb.total_res(), rel=1e-9) == pytest.approx(1000.0)
    assert ra.ground_cap() == pytest.approx(rb.ground_cap(), rel=1e-9) == pytest.approx(1.4e-12)


@pytest.mark.parametrize("text,what", [("*SPEF \"x\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET w 1\n*CONN\n*I a:X O\n",
                                        "no \\*END"),
                                       ("*SPEF \"x\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 FURLONG\n", "R_UNIT"),
                                       ("*SPEF \"x\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET w 1\n*CAP\n1 a:X one\n*END\n",
                                        "not a number"),
                                       ("hello\n", "no \\*SPEF")])
def test_malformed(tmp_path, text, what):
    p = tmp_path / "bad.spef"
    p.write_text(text)
    with pytest.raises(VewireError, match=what) as e:
        spef.read(p)
    assert e.value.path == str(p)
