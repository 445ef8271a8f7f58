"""Leakage decks (vewire.char.power): GMIN negligible, every supply pin summed, the binned models'
temperature law; clkbufkapwr_1 against an independent one-`.op` deck (tests/templates/leak_op.sp)."""
import pytest

from conftest import fill
from vewire.char import delay, power
from vewire.kit import catalogue, corner, liberty, paths
from vewire.spice import deck as sdeck, runner

import unmet

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
TT25, TT100 = corner.of("tt_025C_1v80"), corner.of("tt_100C_1v80")


def leakage(c, gmin=power.GMIN):
    """{when: W} of clkbufkapwr_1 at Corner c, binned models (vewire char's leakage default)."""
    setup = delay.Setup(c, "combined", None, "ngspice")
    e = catalogue.entry(CELL, c)
    return dict(power.leakage(setup, e, runner.run_one(power.leakage_deck(setup, e, gmin))))


@pytest.fixture(scope="module")
def at25():
    return leakage(TT25)


def independent(va):
    """W: Σ V·I over KAPWR, VPWR, VPB (grounds at 0 V) from one .op with A at `va` V."""
    text = fill("leak_op.sp", cell=CELL, va=va, models=paths.model_lib("ngspice"), section=TT25.section,
                netlist=paths.cell_spice(), temp=25, gmin=1e-17, vdd=TT25.vdd)
    row = runner.run_one(sdeck.Deck(f"test_leak_op_{va}", text)).rows[0]
    return -TT25.vdd * (row["kapwr"] + row["vpwr"] + row["vpb"])


def test_leakage_matches_independent_op_every_supply(at25, gate):
    for when, va in (("!A", 0.0), ("A", TT25.vdd)):
        ref = independent(va)
        # measured (binned, plain netlist): 0.356 pW in both states, equal to the independent deck
        assert at25[when] == pytest.approx(ref, rel=0.20), when
        gate.check(f"clkbufkapwr_1 leakage ({when}) vs independent .op", 100 * (at25[when] / ref - 1), "±20 %", "%",
                   abs(at25[when] / ref - 1) <= 0.20)


def test_gmin_is_negligible(at25):
    lower = leakage(TT25, power.GMIN / 10)
    for when in at25:
        # measured: 1e-17 → 1e-18 S moves the total by < 0.1 % (ngspice's default 1e-12 S gave 19× more)
        assert abs(lower[when] / at25[when] - 1) < 0.01, when


def test_leakage_follows_temperature(at25, gate):
    at100 = leakage(TT100)
    ratio = min(at100[w] / at25[w] for w in at25)
    # measured 128× (0.356 → 45.5 pW); the kit's own ratio 127.5×. The combined models give 8.3×
    # (their pfet GIDL into VPB has no temperature term): why leakage runs on the binned models
    gate.check("clkbufkapwr_1 leakage 100 °C / 25 °C (binned)", ratio, "≥ 20", "×", ratio >= 20)
    assert ratio >= 20


def test_leakage_vs_kit_unmet_row(at25, tt_lib, gate):
    """UNMET.md row leakage-kit: vewire ÷ kit at 25 °C (binned, plain netlist) for clkbufkapwr_1,
    0.356 vs 1.181 pW; the measured reason is in the row."""
    r = unmet.row("leakage-kit")
    kit = dict(liberty.read_cell(tt_lib, CELL).leakage)
    for w, p in at25.items():
        gate.check(f"clkbufkapwr_1 leakage ({w}) ÷ kit", p / kit[w], r.target, "", None)
        assert p / kit[w] == pytest.approx(r.measured, abs=r.tolerance), f"UNMET.md row {r.id} is stale"
        assert p / kit[w] < r.bound()
