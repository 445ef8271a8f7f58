"""The current-source driver model played back in ngspice (vewire.drive.playback) on loads its fit never
saw: 2 lumped loads and a 1 mm and a 10 mm minimum-width met2 line, for clkbufkapwr_4 A:X and
isobufsrc_1 SLEEP:X (negative unate), both input edges.

References: the model's own Python solve (the played-back circuit is the model), the transistor cell
in ngspice into the same loads in the same template (issue #9: ≤ 5 % on 50 % delay and far-end slew).
"""
from vewire.kit import corner
import numpy as np
import pytest

from vewire.drive import deck, driver_model, playback
from vewire.errors import VewireError
from vewire.spice import runner

CORNER = corner.of("tt_025C_1v80")
CELLS = (("clkbufkapwr_4", "A:X"), ("isobufsrc_1", "SLEEP:X"))
LOADS = (playback.lumped(20e-15), playback.lumped(1e-12), playback.met2(1e-3), playback.met2(10e-3))
ISSUE_BOUND = 0.05         # issue #9: points the fit never saw
SAME_MODEL = 1e-3          # played back vs Python solve; measured worst 0.051 % (clkbufkapwr_4 rise, 10 mm tdrv):
                           # the PWL columns interpolate in t before u, the model in u before t, and two integrators


@pytest.fixture(scope="module")
def results():
    return {c: playback.compare(CORNER, c, a, list(LOADS)) for c, a in CELLS}


def test_loads_are_unseen():
    """Lumped loads between two training loads, none within 10 % of one; the lines are neither lumped nor a training π."""
    fit = np.array(driver_model.FIT_LOADS)
    assert all(np.min(np.abs(fit / x - 1)) > 0.10 for kind, x in LOADS if kind == "lumped")
    assert {x.length for kind, x in LOADS if kind == "line"} == {1e-3, 10e-3}


def test_playback_is_the_model(results, gate):
    worst = max(abs(p["playback"][q] / p["python"][q] - 1) for r in results.values() for v in r.values()
                for p in v for q in ("tdrv", "sdrv", "tfar", "sfar"))
    gate.check("driver model played back in ngspice vs its Python solve, worst", worst * 100,
               f"{SAME_MODEL:.1%}", "%", worst <= SAME_MODEL)
    assert worst <= SAME_MODEL


def test_playback_against_transistor(results, gate):
    """50 % delay at the driver pin and the far end, far-end slew (a lumped load's far end is its pin)."""
    ok = True
    for (c, arc), r in zip(CELLS, results.values()):
        for e, v in r.items():
            for p in v:
                err = max(abs(p["playback"][q] / p["transistor"][q] - 1) for q in ("tdrv", "tfar", "sfar"))
                ok &= gate.check(f"driver model played back in ngspice vs transistor, {c} {arc} {e} {p['load']}",
                                 err * 100, f"{ISSUE_BOUND:.0%}", "%", err <= ISSUE_BOUND)
    assert ok                # measured worst 1.8 % (clkbufkapwr_4 rise, 10 mm, driver-pin delay)


def test_failed_measurement_names_the_deck():
    """A played-back source that delivers no current: the output never crosses, the error names the deck."""
    drv = deck.cell("clkbufkapwr_4", CORNER, "A:X")
    flat = np.array([[0.0, 1.0], [0.0, 1.0]])
    dm = driver_model.DriverModel("rise", np.array([1e-15]), np.array([-1e-10, 1e-9]), flat, 0 * flat,
                                  -1e-10, 1e-9, 1e-15, 0 * flat, 0 * flat)
    d = playback.make_deck(CORNER, drv, "rise", [LOADS[0]], 100e-12, dm)
    with pytest.raises(VewireError, match=r"playback_lpflow_clkbufkapwr_4_A_rise\.sp: measurement 'tdrv' found no value"):
        runner.run_one(d)
