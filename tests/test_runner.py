"""ngspice runner: cache by deck hash, failures name the deck, trimmed models identical to the full .lib."""
import pytest

from vewire.errors import VewireError
from vewire.kit import catalogue
from vewire.spice import deck, runner

from conftest import fill


def probe(header, model_set="combined", trim=True, loads="2f 20f", corner="tt_025C_1v80"):
    e = catalogue.entry("clkbufkapwr_1", corner)
    vdd = header.nom_voltage * header.voltage_unit
    pro = deck.prologue(corner, header, model_set)
    if not trim:
        from vewire.kit import models
        pro = pro.replace(models.include_lines(corner, model_set), models.include_lines(corner, model_set, trim=False))
    return deck.Deck("probe_clkbuf1", fill(
        "inverter_probe.sp", prologue=pro, supplies=deck.supplies(header, deck.pg_nodes(e)),
        load="2f", ramp="50p", t0="100p", vdd=vdd, side="", dut=deck.instance(e, "dut", {"A": "in", "X": "out"}),
        loads=loads, step="1p", stop="2n", vmid=vdd / 2, vlo=0.2 * vdd, vhi=0.8 * vdd, edge="rise"))


def test_cache_second_run_starts_no_ngspice(tt_header, fresh_cache):
    d = probe(tt_header)
    n0 = runner.STARTED
    first = runner.run_one(d)
    assert runner.STARTED == n0 + 1 and not first.cached
    second = runner.run_one(d)
    assert runner.STARTED == n0 + 1 and second.cached
    assert second.rows == first.rows
    # one character changed: runs again
    d2 = deck.Deck(d.name, d.text.replace("2f 20f", "2f 21f"))
    third = runner.run_one(d2)
    assert runner.STARTED == n0 + 2 and not third.cached
    assert third.rows[1]["tpd"] > first.rows[1]["tpd"]       # more load, more delay


def test_broken_deck_missing_node_names_the_deck(tt_header, fresh_cache):
    d = probe(tt_header)
    bad = deck.Deck("broken", d.text.replace("Cl out 0 'cl'", "Cl out 0 'cl'\nXbad out nowhere undefined_subckt"))
    with pytest.raises(VewireError) as e:
        runner.run_one(bad)
    assert e.value.path.endswith("broken.sp") and "ngspice failed" in e.value.what


def test_impossible_meas_is_an_error_not_a_value(tt_header, fresh_cache):
    d = probe(tt_header)
    bad = deck.Deck("impossible", d.text.replace(f"targ v(out) val={tt_header.nom_voltage / 2}",
                                                   "targ v(out) val=5"))
    assert bad.text != d.text
    with pytest.raises(VewireError) as e:
        runner.run_one(bad)
    assert e.value.path.endswith("impossible.sp") and "tpd" in e.value.what


def test_trimmed_models_identical_to_full_lib(tt_header, fresh_cache):
    trimmed = runner.run_one(probe(tt_header))
    full = runner.run_one(probe(tt_header, trim=False))
    assert trimmed.deck != full.deck
    for a, b in zip(trimmed.rows, full.rows):
        assert a["tpd"] == b["tpd"] and a["tout"] == b["tout"]


def test_same_deck_twice_at_once_runs_once(tt_header, fresh_cache):
    d = probe(tt_header, loads="3f")
    n0 = runner.STARTED
    a, b = runner.run([d, d], jobs=2)
    assert runner.STARTED == n0 + 1 and a.rows == b.rows
