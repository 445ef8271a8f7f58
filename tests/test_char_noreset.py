"""Table points without a netlist reset (issue 19): the `alter` loop of char_arc.sp gives today's numbers
of the `alterparam` + `reset` loop (tests/templates/char_arc_reset.sp) on one cell's points, and a sweep
split into row decks joins back to the one-deck rows."""
import re

import numpy as np
import pytest

from conftest import CORNER, fill
from vewire.char import arcs, delay
from vewire.kit import catalogue
from vewire.spice import deck as sdeck, runner

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


def _sweep(index_1, index_2):
    e = catalogue.entry(CELL, CORNER)
    return arcs.Sweep(e, e.arcs[0], "rise", np.asarray(index_1), np.asarray(index_2))


def _reset_deck(new, settled):
    """The reference deck: vewire's circuit lines and measures, the old per-point loop, run in the windows
    the alter loop settled in (`settled`: its rows; the old loop has no growing window)."""
    head = new.text.split(".control")[0]
    circuit = "\n".join(ln for ln in head.splitlines() if not ln.startswith(("Vin ", "Cl ")))
    vin = re.search(r"^Vin in 0 PWL\(0 (\S+) (\S+) \S+ \S+ (\S+)\)", new.text, re.M)
    lists = {k: re.search(rf"^compose {k} values (.*) 0$", new.text, re.M).group(1)
             for k in ("ramps", "loads", "steps")}
    lists["stops"] = " ".join(str(r["stop"]) for r in settled)
    text = fill("char_arc_reset.sp", circuit=circuit, v_from=vin.group(1), t0=vin.group(2), v_to=vin.group(3),
                ramp=lists["ramps"].split()[0], load=lists["loads"].split()[0],
                measures="\n".join(re.findall(r"^  meas tran .*$", new.text, re.M)),
                supply_source=re.search(r"qsup_t = integ\(i\((V\w+)\)\)", new.text).group(1), **lists)
    return sdeck.Deck(new.name + "_reset", text)


def test_alter_loop_equals_reset_loop(tmp_path, monkeypatch):
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path))
    setup = delay.Setup(CORNER)
    # ramps and loads with ≤ 6 significant digits: `alterparam x = $&v` prints 6 digits (docs/char.md)
    lo, hi = CORNER.header.slew_fractions("rise")
    ramps = np.array([10e-12, 100e-12, 1e-9])
    sweep = _sweep(ramps * (hi - lo) / CORNER.header.slew_derate_from_library, [1e-15, 20e-15, 100e-15])
    new = delay.deck(setup, sweep)
    loop = new.text.split(".control")[1]
    assert "\n  reset" not in loop and "alterparam" not in loop and "alter @Vin[pwl]" in loop
    a = runner.run_one(new)
    b = runner.run_one(_reset_deck(new, a.rows))
    assert len(a.rows) == len(b.rows) == 9
    for x, y in zip(a.rows, b.rows):
        for k in ("ramp", "load", "stop", "tpd", "ttr", "qin", "qsup", "isup0"):
            assert x[k] == y[k], (k, x, y)              # identical at the 6 printed digits (measured)
        # the end current (~1e-9 A) differs in its last printed digit at most (measured ≤ 2e-4 relative)
        assert x["isup"] == pytest.approx(y["isup"], rel=5e-4, abs=1e-15)


def test_row_decks_join_to_one_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path))
    setup = delay.Setup(CORNER)
    sweep = _sweep([0.01e-9, 0.1e-9, 0.5e-9], [1e-15, 50e-15])
    one = delay.deck(setup, sweep)
    monkeypatch.setattr(arcs, "MAX_TRANSISTOR_POINTS", arcs.transistors(sweep.entry) * 2)   # one row per deck
    parts = delay.decks(setup, sweep)
    assert [d.name[-5:] for d in parts] == ["_r0-0", "_r1-1", "_r2-2"]
    runs = runner.run([one] + parts, jobs=3)
    whole, split = delay.result(setup, sweep, runs[0]), delay.result(setup, sweep, runs[1:])
    for k in ("delay", "transition", "q_in", "e_supply"):
        assert np.array_equal(getattr(whole, k), getattr(split, k)), k


def test_pieces_bound_and_cover():
    """Every deck of the largest lpflow cell stays ≤ MAX_TRANSISTOR_POINTS; rows are covered once, in order."""
    e = catalogue.entry("sky130_fd_sc_hd__lpflow_isobufsrc_16", CORNER)
    t = arcs.transistors(e)
    for s in arcs.sweeps(e):
        ps = arcs.pieces(s)
        assert [i for p in ps for i in range(p.start, p.stop)] == list(range(len(s.index_1)))
        assert max((p.stop - p.start) * len(s.index_2) * t for p in ps) <= arcs.MAX_TRANSISTOR_POINTS
        assert len(ps) == -(-len(s.index_1) * len(s.index_2) * t // arcs.MAX_TRANSISTOR_POINTS)
