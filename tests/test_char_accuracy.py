"""Why isobufsrc_16 is 33–46 % off the kit (issue 7): the kit's own isobufsrc_16 tables are the odd
one out, not vewire's runs.

The kit netlist of isobufsrc_16 is isobufsrc_8 with every device doubled (same W/L, same nets), so its
output resistance — the slope d(transition)/d(load) at large loads — must halve (closed form: device
count ratio). ngspice gives that; the kit's tables do not, and the kit's A→X fall is slower than its
own SLEEP→X fall although both pull X down through 16 identical nfets. The kit's input capacitances
do double (A 4.62 → 8.75 fF, SLEEP 16.8 → 32.3 fF at tt), so the kit's cell did have twice the devices.
"""
from vewire.kit import corner
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest

from vewire.char import arcs, delay
from vewire.kit import catalogue
from vewire.spice import runner

CORNER = corner.of("tt_025C_1v80")
CELLS = ("isobufsrc_8", "isobufsrc_16")


def devices(name):
    """Multiset of (model, gate, sorted source/drain, "w=… l=…") of a kit netlist, the internal nets
    renamed by role: `inv` (driven by the A-gated devices), `mid` (the other)."""
    rows = [line.split() for line in catalogue.entry(name, CORNER).subckt.text.splitlines() if line[:1] in "Xx"]
    inv = {n for f in rows if f[2] == "A" for n in (f[1], f[3]) if n.startswith("a_")}
    role = {n: "inv" if n in inv else "mid" for f in rows for n in f[1:4] if n.startswith("a_")}
    return Counter((f[5], role.get(f[2], f[2]), tuple(sorted(role.get(n, n) for n in (f[1], f[3]))), " ".join(f[6:]))
                   for f in rows)


def kit_slope(table):
    """d(value)/d(load) between the table's own two largest loads at its smallest input transition, s/F."""
    return (table.values[0, -1] - table.values[0, -2]) / (table.index_2[-1] - table.index_2[-2])


def test_isobufsrc_16_netlist_is_isobufsrc_8_doubled():
    a, b = devices("isobufsrc_8"), devices("isobufsrc_16")
    assert b == a + a and len(a) == 6


@pytest.fixture(scope="module")
def slopes():
    """{(cell, related_pin, out_edge): (ours, kit)} transition slopes (s/F) at the smallest input
    transition between isobufsrc_16's two largest kit loads; plain netlists, one deck per arc edge."""
    setup = delay.Setup(CORNER)
    kit16 = catalogue.entry("isobufsrc_16", CORNER).cell.arc("A", "X").tables["rise_transition"]
    sweeps = [replace(s, index_1=kit16.index_1[:1], index_2=kit16.index_2[-2:])
              for c in CELLS for s in arcs.sweeps(catalogue.entry(c, CORNER))]
    runs = runner.run([delay.deck(setup, s) for s in sweeps], jobs=2, label="accuracy decks")
    out = {}
    for s, r in zip(sweeps, runs):
        t = delay.result(setup, s, r).transition[0]
        kit = kit_slope(s.entry.cell.arc(s.arc.related_pin, s.arc.pin).tables[f"{s.out_edge}_transition"])
        out[(s.entry.name.split("lpflow_")[1], s.arc.related_pin, s.out_edge)] = ((t[1] - t[0]) / np.ptp(s.index_2), kit)
    return out


def test_drive_halves_from_8_to_16_in_ngspice_not_in_kit(slopes, gate):
    ratios = {k[1:]: (slopes[("isobufsrc_8", *k[1:])][0] / v[0], slopes[("isobufsrc_8", *k[1:])][1] / v[1])
              for k, v in slopes.items() if k[0] == "isobufsrc_16"}
    ours = [r[0] for r in ratios.values()]
    kit = [r[1] for r in ratios.values()]
    # closed form 2 (device count); measured at tt, ngspice _8/_16 slope ratio 1.96–2.01 over the 4 arc
    # edges (ss 1.98–2.03, ff 1.92–2.06). The kit's own: A→X rise 1.40, fall 0.80 (16 slower than 8),
    # SLEEP→X rise 1.39, fall 1.34 (ss 1.02–1.52, ff 0.72–1.32); clkbufkapwr 1.84/1.64, clkinvkapwr 1.93/1.65.
    gate.check("isobufsrc_8/_16 output slope ratio (ngspice, closed form 2)", min(ours), "2 ± 0.1", "",
               all(abs(r - 2) <= 0.1 for r in ours))
    assert all(abs(r - 2) <= 0.1 for r in ours), ratios
    assert all(r < 1.5 for r in kit), ratios


def test_kit_a_fall_slower_than_its_own_sleep_fall(slopes):
    """Both fall arcs pull X down through 16 identical nfets (the side input holds the other 16 off):
    ngspice gives 0.95 (ss 0.97, ff 0.91), the kit's A→X fall is 2.13× its SLEEP→X fall (ss 1.68, ff 2.46)."""
    ours_a, kit_a = slopes[("isobufsrc_16", "A", "fall")]
    ours_s, kit_s = slopes[("isobufsrc_16", "SLEEP", "fall")]
    assert ours_a / ours_s == pytest.approx(1.0, abs=0.1)
    assert kit_a / kit_s > 1.5
