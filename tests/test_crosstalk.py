"""Twisted differential bus: committed layouts against their generator, the per-section SPEF
against Magic's whole-bus extraction, a planted fault, and the noise that twisting removes
(ngspice, 32 PRBS7 bits, 2 π-sections/mm: within 0.7 % of 8/mm, see reports/crosstalk.md)."""
import argparse
import json
from pathlib import Path

import pytest

from vewire import spef
from vewire.cli import crosstalk as xcli
from vewire.cli import route as rcli
from vewire.crosstalk import noise
from vewire.errors import VewireError
from vewire.kit import corner
from vewire.extract import bus

CASES = Path(__file__).parent / "cases"
TW = {t: CASES / f"bus_met2_5mm_tw{t}.mag" for t in (0, 1, 2)}
CI = dict(victim=1, rate=1e9, nbits=32, per_mm=2.0)


def _cli(mod, argv):
    ap = argparse.ArgumentParser()
    mod.add(ap.add_subparsers())
    a = ap.parse_args(argv)
    return a.func(a)


def test_committed_buses_match_generator(tmp_path):
    line = next(ln for ln in (CASES / "make_cases.sh").read_text().splitlines() if "--diff" in ln)
    argv = line.split("do ", 1)[1].split(";")[0].split()[1:]
    for t, mag in TW.items():
        a = [v.replace("$t", str(t)) for v in argv]
        a[-1] = str(tmp_path / mag.name)
        _cli(rcli, a)
        assert (tmp_path / mag.name).read_text() == mag.read_text(), mag.name


@pytest.fixture(scope="module")
def ext():
    return {t: bus.extract_bus(p) for t, p in TW.items()}


def test_twists_alternate_and_balance(ext):
    """Pairs alternate one/two twists; in the twisted buses the victim's two wires see each
    neighbouring wire for equal lengths, so Magic's coupling to p and to n agrees within 0.2 %
    (measured 0.1 %, the twist regions' jogs), while untwisted only n0 touches the victim."""
    assert ext[1]["twists"] == [1, 2, 1] and ext[2]["twists"] == [2, 1, 2] and ext[0]["twists"] == [0, 0, 0]
    for t in (1, 2):
        cc = ext[t]["whole"]["C_coupling_F"]
        for nb in ("p0", "n0", "p2", "n2"):
            a, b = (cc.get(f"{nb}|{w}", 0) or cc.get(f"{w}|{nb}", 0) for w in ("p1", "n1"))
            assert a == pytest.approx(b, rel=2e-3) and a > 100e-15
    cc0 = ext[0]["whole"]["C_coupling_F"]
    assert cc0["n0|p1"] > 500e-15 and cc0["p0|p1"] == 0.0


@pytest.mark.parametrize("t", [0, 1, 2])
def test_spef_coupling_sums_match_extraction(ext, t, tmp_path):
    """Each wire's *CAP coupling entries (from the per-section extractions) sum to Magic's
    whole-bus coupling of that wire within 1 %; ground C too."""
    p = tmp_path / "bus.spef"
    bus.write_spef(ext[t], p, 2.0)
    dev = bus.check_spef(p, ext[t])
    assert max(abs(d["coupling"]) for d in dev.values()) < 0.01
    assert max(abs(d["ground"]) for d in dev.values()) < 0.01
    sp = spef.read(p)
    assert len(sp.nets) == 6 and all(n.total_cap == pytest.approx(n.ground_cap() + n.coupling_cap()) for n in sp.nets)


def test_planted_fault_missing_section(ext, tmp_path):
    """A SPEF written without its last section (l/4 of the bus) is flagged: the victim's coupling
    falls by the section's share, −25 % of 5 mm (measured −25.12 %: the section is 1.2477 mm of cut run)."""
    bad = dict(ext[1], sections=ext[1]["sections"][:-1])
    p = tmp_path / "bad.spef"
    bus.write_spef(bad, p, 2.0)
    with pytest.raises(VewireError, match="C differs from the extraction"):
        bus.check_spef(p, ext[1])
    dev = bus.deviations(spef.read(p), ext[1])
    sec = ext[1]["sections"][-1]
    assert dev["p1"]["coupling"] == pytest.approx(-0.25, abs=0.003)
    assert sec["x1_m"] - sec["x0_m"] == pytest.approx(1.25e-3, rel=1e-3)


@pytest.fixture(scope="module")
def study():
    return noise.study([TW[0], TW[1], TW[2]], **CI)


def test_twisting_cuts_differential_noise(study):
    """The untwisted victim pair's differential noise exceeds the twisted ones' by a measured
    factor: 32 bits at 2/mm give 5.5× (victim with 2 twists) and 3.8× (1 twist); 127 bits at
    4/mm give 5.62× and 4.58×. The bound 3× is below both with the PRBS stretch as the margin."""
    d0 = study["bus_met2_5mm_tw0"]["diff"]["diff_noise_V"]
    r2 = d0 / study["bus_met2_5mm_tw1"]["diff"]["diff_noise_V"]
    r1 = d0 / study["bus_met2_5mm_tw2"]["diff"]["diff_noise_V"]
    assert r2 > 3 and r1 > 3, (r1, r2)
    assert study["bus_met2_5mm_tw0"]["diff"]["vd0"] == pytest.approx(-1.8, abs=1e-3)   # held p low, n high


def test_single_ended_noise_below_charge_sharing_bound(study, ext):
    """The single-ended victim wire's noise is below the capacitive divider of its own extraction
    (all coupling switching against its ground C: C_c/(C_c + C_g)·VDD = 1.76 V, an upper bound
    since its driver holds it), and above the differential pair's."""
    cg, cc = bus.per_net(ext[0], "whole")["p1"]
    s = study["bus_met2_5mm_tw0"]["single"]
    assert s["diff_noise_V"] < cc / (cc + cg) * s["vdd_V"]
    assert s["diff_noise_V"] > 2 * study["bus_met2_5mm_tw0"]["diff"]["diff_noise_V"]


def test_cli_json(tmp_path, study, capsys):
    j = tmp_path / "x.json"
    _cli(xcli, ["crosstalk", str(TW[0]), str(TW[1]), "--bits", "32", "--segments-per-mm", "2",
                "--json", str(j), "--plots", str(tmp_path / "p")])
    data = json.loads(j.read_text())
    assert data["bus_met2_5mm_tw1"]["diff"]["diff_noise_V"] == pytest.approx(
        study["bus_met2_5mm_tw1"]["diff"]["diff_noise_V"], rel=1e-12)
    assert (tmp_path / "p" / "crosstalk_peaks.png").stat().st_size > 1000
    assert "differential noise" in capsys.readouterr().out


def test_bad_inputs(ext):
    with pytest.raises(VewireError, match="not a differential bus"):
        bus.extract_bus(CASES / "route_met2_5mm.mag")
    with pytest.raises(VewireError, match="victim pair 5"):
        noise.case_deck(ext[1], 5, "diff", 1e9, 8, 1.0, corner.of("tt_025C_1v80"))
