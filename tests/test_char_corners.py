"""The growing simulation window (vewire.char.delay, char_arc.sp) at the slowest kit corner,
ss_n40C_1v28, where a fixed 20 kΩ "weakest driver" window lost crossings (measured: 118 points in 9 of
48 decks, plain netlists); one arc on the 3×3 sample of the kit's axes, against the kit's table."""
import numpy as np
import pytest

from vewire.char import arcs, compare, delay
from vewire.errors import VewireError
from vewire.kit import catalogue, corner, liberty
from vewire.spice import runner

SS = corner.of("ss_n40C_1v28")
ISO = catalogue.full_name("isobufsrc_1")


def sweep():
    """isobufsrc_1 SLEEP → X with a falling SLEEP (X rises), first/middle/last of the kit's axes."""
    return next(s for s in arcs.sweeps(catalogue.entry(ISO, SS), index="sample")
                if s.arc.related_pin == "SLEEP" and s.in_edge == "fall")


def test_window_grows_until_settled_at_ss_n40C_1v28(gate):
    s, setup = sweep(), delay.Setup(SS)
    run = runner.run_one(delay.deck(setup, s))
    res = delay.result(setup, s, run)                   # every crossing found, or the runner raised
    grow = delay.grid(delay.joined(s, run), s, "grow")
    # measured: the window grew ×16 (a 32 kΩ-equivalent driver at 2 kΩ first guess) by the 38 fF point
    assert grow.max() >= 8
    kit = liberty.read_cell(SS.liberty, ISO).arc("SLEEP").tables
    ref = compare.bilinear(kit["cell_rise"], *np.meshgrid(s.index_1, s.index_2, indexing="ij"))
    pct = 100 * (res.delay / ref - 1)
    # measured (plain netlists, combined models): median |e| 12.2 %, every point within 25 %
    med = float(np.median(np.abs(pct)))
    gate.check("ss_n40C_1v28 isobufsrc_1 SLEEP→X cell_rise (3×3) vs kit, median |error|", med, "25 %", "%", med <= 25)
    assert np.all(np.abs(pct) <= 25), pct


def test_window_not_grown_is_a_failed_deck(monkeypatch):
    """Planted fault: forbid growing (the old fixed window); the deck fails, named, no value invented."""
    monkeypatch.setattr(delay, "MAX_GROW", 0)
    s = sweep()
    with pytest.raises(VewireError) as e:
        runner.run_one(delay.deck(delay.Setup(SS), s))
    assert s.name in e.value.path
