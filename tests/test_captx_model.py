"""The capacitive link on the 5 mm met2 net as one Liberty cell (vewire.captx.model): OpenSTA reads it with
no warning and times in → cell → out within 10 % of direct ngspice runs of the transistor circuit at
input transitions and loads the characterisation never saw (between its grid values)."""
from pathlib import Path

import numpy as np
import pytest

from vewire.captx import design, model
from vewire.errors import VewireError
from vewire.kit import liberty

ROOT = Path(__file__).resolve().parents[1]
SPEF = ROOT / "tests" / "cases" / "captx_met2_5mm.spef"
LIB = ROOT / "lib" / "vewire_captx__tt_025C_1v80.lib"
# (input transition s, load F), each strictly between grid values of model.SLEWS × model.LOADS
UNSEEN = [(0.12e-9, 6e-15), (0.7e-9, 45e-15), (0.2e-9, 60e-15)]


def _between(x, grid):
    return any(a < x < b for a, b in zip(grid, grid[1:]))


def test_opensta_times_link_cell_within_10pct(fresh_cache, tmp_path, gate, tt_header):
    out = model.write(SPEF, tmp_path / "captx.lib", jobs=2)
    c = liberty.read_cell(out, "vewire_captx_route")
    arc = c.arc("A", "X")
    assert arc.timing_sense == "positive_unate"
    assert {"VPWR", "VGND", "KAPWR"} <= set(c.pg_pins)
    assert liberty.read_header(out).thresholds == tt_header.thresholds
    # the tables read back (through the kit's units) on the axes that were simulated
    assert np.allclose(arc.tables["cell_rise"].index_1, model.SLEWS)
    assert np.allclose(arc.tables["cell_rise"].index_2, model.LOADS)
    assert c.pins["A"].capacitance > 0

    assert all(_between(s, model.SLEWS) and _between(cl, model.LOADS) for s, cl in UNSEEN)
    ref = model.timing(design.setup(SPEF, jobs=2), UNSEEN, jobs=2)
    worst = 0.0
    for k, (s, cl) in enumerate(UNSEEN):
        sta = model.sta_delays(out, s, cl, tmp_path / f"sta{k}")
        for e in model.EDGES:
            err = 100 * (sta[e] - ref[e][k][0]) / ref[e][k][0]
            worst = max(worst, abs(err))
    ok = worst < 10
    gate.check("captx 5 mm: OpenSTA link cell vs ngspice, 3 unseen points, worst", worst, "< 10", "%", ok)
    assert ok


def test_committed_lib_is_current(fresh_cache, tmp_path):
    """lib/vewire_captx__tt_025C_1v80.lib is what `write` gives now (same tables, same input capacitance)."""
    new = liberty.read_cell(model.write(SPEF, tmp_path / "now.lib", jobs=2), "vewire_captx_route")
    old = liberty.read_cell(LIB, "vewire_captx_route")
    assert np.isclose(old.pins["A"].capacitance, new.pins["A"].capacitance, rtol=1e-6, atol=0)
    for k, t in new.arc("A", "X").tables.items():
        assert np.allclose(old.arc("A", "X").tables[k].values, t.values, rtol=1e-6, atol=0), k
    model.sta_delays(LIB, model.SLEWS[0], model.LOADS[0], tmp_path / "sta")   # OpenSTA reads it cleanly


def test_bad_spef_is_an_error_and_writes_nothing(tmp_path):
    bad = tmp_path / "bad.spef"
    bad.write_text("*SPEF nothing\n*D_NET\n")
    with pytest.raises(VewireError) as e:
        model.write(bad, tmp_path / "x.lib")
    assert str(bad) in str(e.value)
    assert not (tmp_path / "x.lib").exists()
