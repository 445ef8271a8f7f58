"""ngspice runner: cache by deck hash, failures name the deck, trimmed models identical to the full .lib."""
import json
import os
import shutil
from pathlib import Path

import pytest

from vewire import cache, external
from vewire.errors import VewireError
from vewire.kit import catalogue
from vewire.kit import corner as kcorner
from vewire.spice import deck, runner

from conftest import fill


def probe(header, model_set="combined", trim=True, loads="2f 20f", corner=kcorner.of("tt_025C_1v80")):
    e = catalogue.entry("clkbufkapwr_1", corner)
    vdd = header.nom_voltage * header.voltage_unit
    pro = deck.prologue(corner, model_set)
    if not trim:
        from vewire.kit import models
        pro = pro.replace(models.include_lines(corner, model_set), models.include_lines(corner, model_set, trim=False))
    return deck.Deck("probe_clkbuf1", fill(
        "inverter_probe.sp", prologue=pro, supplies=deck.supplies(corner, deck.pg_nodes(e)),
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


def _entry(d):
    return cache.entry("decks", runner.key(d.text))


def test_tampered_rows_are_recomputed_not_served(tt_header, fresh_cache, capsys):
    """rows.json edited to other valid JSON (one number changed): the result equals a fresh run."""
    d = probe(tt_header, loads="4f")
    fresh = runner.run_one(d)
    rows = fresh_cache / _entry(d).relative_to(cache.root()) / "rows.json"
    edited = json.loads(rows.read_text())
    edited[0]["tpd"] *= 2
    rows.write_text(json.dumps(edited))
    n0 = runner.STARTED
    again = runner.run_one(d)
    assert runner.STARTED == n0 + 1 and not again.cached
    assert again.rows == fresh.rows and again.rows[0]["tpd"] != edited[0]["tpd"]
    assert "rows.json does not match" in capsys.readouterr().err


@pytest.mark.parametrize("harm", ["random rows", "deleted log", "deleted seal"])
def test_damaged_entry_is_discarded_with_a_note(tt_header, fresh_cache, capsys, harm):
    d = probe(tt_header, loads="4f")
    fresh = runner.run_one(d)
    folder = _entry(d)
    if harm == "random rows":
        (folder / "rows.json").write_bytes(os.urandom(64))
    elif harm == "deleted log":
        (folder / "ngspice.log").unlink()
    else:
        (folder / cache.SEAL).unlink()
    n0 = runner.STARTED
    again = runner.run_one(d)
    assert runner.STARTED == n0 + 1 and again.rows == fresh.rows
    err = capsys.readouterr().err
    assert err.count("vewire: cache: discarded") == 1 and len(err.strip().splitlines()) == 1


def test_copied_cache_folder_still_hits(tt_header, fresh_cache, tmp_path, monkeypatch):
    d = probe(tt_header, loads="4f")
    first = runner.run_one(d)
    shutil.copytree(fresh_cache, tmp_path / "elsewhere")
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path / "elsewhere"))
    d2 = probe(tt_header, loads="4f")          # its model include now points into the copied folder
    assert d2.text != d.text
    n0 = runner.STARTED
    second = runner.run_one(d2)
    assert runner.STARTED == n0 and second.cached and second.rows == first.rows


def test_broken_pickle_is_recomputed(fresh_cache, capsys):
    assert cache.memo("probe", ("k", 1), lambda: [1.5, 2.5]) == [1.5, 2.5]
    f = cache.entry("probe", cache.key(("k", 1))) / "value.pkl"
    f.write_bytes(b"\x80\x04not a pickle")
    assert cache.memo("probe", ("k", 1), lambda: [1.5, 2.5]) == [1.5, 2.5]
    assert "value.pkl does not match" in capsys.readouterr().err


def test_edited_magic_ext_is_re_extracted(fresh_cache, capsys):
    from vewire.extract import magic
    mag = Path(__file__).parent / "cases" / "route_met1_1mm_bare.mag"
    ext = magic.extract(mag)
    good = ext.read_text()
    ext.write_text(good.replace("\n", "\nnode \"x\" 1 2 3\n", 1))
    n0 = external.STARTED["magic"]
    again = magic.extract(mag)
    assert external.STARTED["magic"] == n0 + 1 and again.read_text() == good
    assert "does not match" in capsys.readouterr().err


def test_missing_tool_is_one_line_before_work(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(VewireError, match="ngspice .* not installed or not on PATH"):
        external.require("ngspice")


def test_command_checks_its_tools_up_front(monkeypatch, capsys, tmp_path):
    from vewire.cli import main
    monkeypatch.setenv("PATH", "/nonexistent")
    assert main(["rctable", "-o", str(tmp_path / "t.md")]) == 2
    err = capsys.readouterr().err
    assert err == "vewire: error: $PATH: magic (Magic) is not installed or not on PATH\n"
    assert not (tmp_path / "t.md").exists()
