"""Magic extraction against the kit's techlef (an independent file), SPEF totals against the
extraction, the planted faults, OpenSTA reading the SPEF, and OpenRCX against its rules file."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vewire import spef
from vewire.errors import VewireError
from vewire.extract import check, extract, ext, faults, rcx, write_spef
from vewire.kit import paths
from vewire.sta import tools
from vewire.wire import hand

from conftest import TEMPLATES, fill

CASES = Path(__file__).parent / "cases"
MET2 = CASES / "route_met2_5mm.mag"


@pytest.fixture(scope="module")
def met2():
    return extract(MET2)


def test_met2_r_per_m_is_sheet_over_width(met2):
    """5 mm met2 at minimum width: R' within 2 % of the techlef's RPERSQ / WIDTH (0.125/0.14 µm)."""
    ly = hand.layer("met2")
    ref = ly.sheet_res / ly.width
    assert ref == pytest.approx(0.125 / 0.14e-6, rel=1e-12)
    assert met2["R_per_m"] == pytest.approx(ref, rel=0.02)
    assert met2["R_magic_lumped_ohm"] / met2["length_m"] == pytest.approx(ref, rel=0.02)   # Magic's own R
    assert met2["length_m"] == pytest.approx(5e-3, rel=1e-9)
    assert met2["neighbours"] == ["nb1", "nb2"]


@pytest.mark.parametrize("corner,rpersq", [("min", 0.105), ("max", 0.145)])
def test_corners_follow_techlef(corner, rpersq):
    r = extract(CASES / "route_met2_5mm_bare.mag", corner)
    ly = hand.layer("met2", corner)
    assert ly.sheet_res == rpersq
    assert r["R_per_m"] == pytest.approx(rpersq / ly.width, rel=0.02)


def _sta_read(spef_path, folder):
    tcl = fill("extract_read_spef.tcl", liberty=paths.liberty("tt_025C_1v80"),
                       verilog=TEMPLATES / "extract_top.v", spef=spef_path)
    return tools.sta(tcl, folder)


def test_spef_totals_and_opensta(met2, tmp_path):
    """The SPEF's total R and C (ground + coupling) equal the extraction within 1 %, and OpenSTA
    reads it with no warning and sees the same wire capacitance."""
    p = tmp_path / "route.spef"
    write_spef(met2, p, segments=10)
    dev = check.check_extraction(p, met2)
    assert abs(dev["R"]) < 1e-6 and abs(dev["C"]) < 1e-6
    n = spef.read(p).net("route")
    assert n.coupling_cap() > 0
    assert n.coupling_cap() == pytest.approx(sum(met2["C_coupling_F"].values()), rel=1e-6)
    log = _sta_read(p, tmp_path / "sta")
    wire_pf = float(re.search(r"Wire capacitance: ([\d.]+)", log).group(1))
    assert wire_pf * 1e-12 == pytest.approx(met2["C_total_F"], rel=1e-3)


def test_fault_coupling_dropped(met2, tmp_path, gate):
    """A SPEF that lost its coupling C is flagged: C off by −Cc/C_total (≈ −98 % here)."""
    bad = faults.drop_coupling(write_spef(met2, tmp_path / "ok.spef", segments=10))
    spef.write(bad, tmp_path / "bad.spef")
    expected = -sum(met2["C_coupling_F"].values()) / met2["C_total_F"]
    dev = check.deviations(spef.read(tmp_path / "bad.spef").net(), met2["R_ohm"], met2["C_total_F"])
    assert dev["C"] == pytest.approx(expected, rel=1e-6)
    assert abs(dev["C"]) > check.TOL and abs(dev["R"]) < check.TOL
    gate.check("fault caught: coupling C dropped from SPEF (total C)", dev["C"] * 100, f"{check.TOL:.0%}", "%",
               abs(dev["C"]) > check.TOL)
    with pytest.raises(VewireError, match="net route: total C") as e:
        check.check_extraction(tmp_path / "bad.spef", met2)
    assert e.value.path == str(tmp_path / "bad.spef")
    _sta_read(tmp_path / "bad.spef", tmp_path / "sta")      # still valid SPEF: only the check catches it


def test_fault_ohms_under_kohm(met2, tmp_path, gate):
    """R written in Ω under `*R_UNIT 1 KOHM` reads 1000× too large: deviation +999 (i.e. +99 900 %)."""
    sp = write_spef(met2, tmp_path / "ok.spef", segments=10, units={"R_UNIT": "1 KOHM"})
    (tmp_path / "bad.spef").write_text(faults.ohms_under_kohm(sp))
    dev = check.deviations(spef.read(tmp_path / "bad.spef").net(), met2["R_ohm"], met2["C_total_F"])
    assert dev["R"] == pytest.approx(999.0, rel=1e-6) and abs(dev["C"]) < 1e-6
    gate.check("fault caught: R in Ω under *R_UNIT 1 KOHM (total R)", dev["R"] * 100, f"{check.TOL:.0%}", "%",
               abs(dev["R"]) > check.TOL)
    with pytest.raises(VewireError, match="total R"):
        check.check_extraction(tmp_path / "bad.spef", met2)


def test_serpentine_vs_straight():
    """Same 5 mm of met2: 4 legs 10 µm apart (beyond Magic's 8 µm sidehalo) give R' equal to the
    straight wire (corners counted one square each: over-estimate 6 × 0.44 □ × 0.125 Ω = 0.33 Ω
    of 4464 Ω, < 0.01 %) and C' within 0.1 % (the jogs are perpendicular wire with the same C')."""
    s = extract(CASES / "route_met2_5mm_bare.mag")
    p = extract(CASES / "route_met2_5mm_serp4.mag")
    assert p["pieces"] == 7
    assert p["R_per_m"] == pytest.approx(s["R_per_m"], rel=1e-4)
    assert p["R_magic_lumped_ohm"] == pytest.approx(s["R_magic_lumped_ohm"], rel=1e-3)
    assert p["C_ground_per_m"] == pytest.approx(s["C_ground_per_m"], rel=1e-3)
    # legs at minimum spacing shield each other's fringe field (same net: no coupling C): measured 0.296
    t = extract(CASES / "route_met2_5mm_serp4_tight.mag")
    assert 0.2 < t["C_ground_per_m"] / s["C_ground_per_m"] < 0.4
    assert t["R_per_m"] == pytest.approx(s["R_per_m"], rel=1e-4)


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
def test_hand_estimate_isolated(layer):
    """Isolated line at minimum width: hand R' within 5 %, C' within 25 % (measured −8 … −13 %)."""
    r = extract(CASES / f"route_{layer}_1mm_bare.mag")
    h = hand.estimate(hand.layer(layer))
    assert h["R_per_m"] == pytest.approx(r["R_per_m"], rel=0.05)
    assert h["C_ground_per_m"] == pytest.approx(r["C_ground_per_m"], rel=0.25)


@pytest.mark.parametrize("layer,lo,hi", [("met1", 0.30, 0.50), ("met2", 0.30, 0.45),
                                         ("met3", 0.50, 0.70), ("met4", 0.50, 0.65)])
def test_hand_estimate_min_space_recorded(layer, lo, hi):
    """Two neighbours at minimum spacing: Sakurai–Tamaru's total C' lies above Magic's by the
    measured +36 … +61 % (s/d = 0.07–0.11 is far outside the formula's fit range; docs/extract.md)."""
    r = extract(CASES / f"route_{layer}_1mm.mag")
    h = hand.estimate(hand.layer(layer))
    ratio = (h["C_ground_per_m"] + 2 * h["C_coupling_per_m"]) / (r["C_total_F"] / r["length_m"]) - 1
    assert lo < ratio < hi


def _rules_resover(layer_level):
    """The rules file's R per nm of 'Metal N RESOVER 0' (first row), independent of OpenRCX."""
    text = rcx.rules().read_text()
    m = re.search(rf"^Metal {layer_level} RESOVER 0\s*\nDIST count \d+ width [\d.]+\s*\n\S+ \S+ \S+ (\S+)", text, re.M)
    return float(m.group(1)) * 1e9      # Ω/nm → Ω/m


def test_rcx_r_comes_from_its_rules_not_the_kit(met2):
    """OpenRCX's R' is its rules file's RESOVER value for met2 (routing level 3 after li1, met1),
    36.8 % above the kit's RPERSQ/WIDTH that Magic matches: the rules are not the kit's."""
    x = rcx.extract(MET2)
    assert x["R_per_m"] == pytest.approx(_rules_resover(3), rel=1e-3)
    assert x["R_per_m"] / met2["R_per_m"] - 1 == pytest.approx(_rules_resover(3) * 0.14e-6 / 0.125 - 1, rel=1e-3)
    assert set(x["C_coupling_F"]) == {"nb1", "nb2"}


def test_bad_inputs(tmp_path):
    with pytest.raises(VewireError, match="cannot read layout"):
        extract(tmp_path / "none.mag")
    (tmp_path / "bad.ext").write_text("timestamp 0\nnode \"a\" x\n")
    with pytest.raises(VewireError, match="malformed") as e:
        ext.read(tmp_path / "bad.ext")
    assert e.value.path == str(tmp_path / "bad.ext")


def test_cli_error_line(tmp_path):
    p = subprocess.run([str(Path(sys.executable).with_name("vewire")), "extract", str(tmp_path / "none.mag")],
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert p.stderr == f"vewire: error: {tmp_path / 'none.mag'}: cannot read layout (No such file or directory)\n"


def test_rctable_against_tech_file_closed_forms():
    """met2 grid: R' = R_□/w for every width, and Magic's coupling per neighbour follows the tech
    file's own sidewall law C' = k/(s + s0) (`defaultsidewall allm2 metal2 k s0`), width-independent."""
    from vewire.extract import rctable
    from vewire.report import rctable as table
    m = re.search(r"^\s*defaultsidewall\s+allm2\s+metal2\s+([\d.]+)\s+([\d.]+)", paths.magic_tech().read_text(), re.M)
    k, s0 = float(m.group(1)) * 1e-18, float(m.group(2)) * 1e-6     # aF/µm per 1/µm → F, µm → m
    rows = rctable.rows(["met2"], with_rcx=False)
    assert len(rows) == 7
    for r in rows:
        assert r["R_per_m"] == pytest.approx(0.125 / r["width_m"], rel=1e-3)
        if r["neighbours"]:
            assert r["C_coupling_per_m"] == pytest.approx(k / (r["space_m"] + s0), rel=0.01)
    assert "| met2 | 0.14 | 0.14 | 2 | 892.9 |" in table.markdown(rows, "nom")
