"""`--netlist rcx` (Magic extraction with parasitic R and C): the same devices as the kit's plain
netlist plus resistors, and one characterised arc against the kit's table (independent reference)."""
from vewire.kit import corner
import numpy as np
import pytest

from vewire.char import cells, compare, delay, faults
from vewire.extract import cell as extract_cell
from vewire.kit import catalogue, liberty

CORNER = corner.of("tt_025C_1v80")
INV = catalogue.full_name("clkinvkapwr_1")


@pytest.fixture(scope="module")
def rcx():
    return extract_cell.extract(INV, "rcx")


def test_rcx_netlist_has_plain_devices_and_resistors(rcx):
    assert extract_cell.sizes(rcx) == extract_cell.sizes(catalogue.entry(INV, CORNER).subckt)   # W/L in µm, device by device
    r = extract_cell.resistors(rcx)
    assert len(r) >= 10 and all(x > 0 for x in r)          # measured: 25 resistors, 0.02 Ω … 2.1 kΩ
    assert "C0 " in rcx.text                                # the parasitic caps are still there


def _char(kind, header):
    setup = delay.Setup(CORNER, netlist=extract_cell.netlist_file([INV], kind))
    return cells.characterise(setup, [INV])[0]


def test_rcx_arc_against_kit(tt_header, tt_lib, gate):
    rcx, cap = _char("rcx", tt_header), _char("extracted", tt_header)
    assert [(a.related_pin, a.pin) for a in rcx.arcs] == [("A", "Y")]
    kit = liberty.read_cell(tt_lib, INV)
    pct = compare.summary(compare.compare_cells(rcx, kit))["overall"]["median_abs_pct"]
    # measured at tt (combined models): rcx 12.0 %, C-only extracted 9.9 %, plain 11.9 % (all 17 cells and
    # corners in docs/char.md "Model set"); bound: the per-table kit tolerance of the suite (faults.KIT_TOLERANCE_PCT, 25 %)
    gate.check("Liberty (rcx netlist, clkinvkapwr_1) vs kit, median |error|", pct, f"{faults.KIT_TOLERANCE_PCT:g} %", "%",
               pct <= faults.KIT_TOLERANCE_PCT)
    assert pct <= faults.KIT_TOLERANCE_PCT
    # series R only adds delay: every cell_rise/cell_fall point is later than with C-only extraction
    for k in ("cell_rise", "cell_fall"):
        assert np.all(rcx.arcs[0].tables[k].values > cap.arcs[0].tables[k].values), k
