"""Which decks a cell needs: one Sweep per cell–arc–input edge (every transition × load), run as one
deck, or as several decks of consecutive index_1 rows when the cell is large (`pieces`).

The axes are the kit's own for that arc (index_1 input transition, index_2 output load: axes only,
never values), optionally with the load axis extended to long-wire loads; side inputs come from the
function through the catalogue.
"""
from dataclasses import dataclass

import numpy as np

from ..kit import catalogue, conventions, netlist

EDGES = ("rise", "fall")
MAX_TRANSISTOR_POINTS = 1008   # per deck: ngspice CPU is linear in transistors × points (7.7–8.5 ms per
                               # transistor·point at tt, clkbufkapwr_1 and isobufsrc_16), so ≈ 8 s per deck;
                               # isobufsrc_16 (72 T) in 2-row decks keeps 8 workers ≥ 0.88 busy (docs/char.md)


@dataclass
class Sweep:
    """One deck's worth: an arc driven with one input edge over index_1 × index_2."""
    entry: catalogue.Entry
    arc: catalogue.ArcInfo
    in_edge: str
    index_1: np.ndarray      # input transition, s (slew thresholds)
    index_2: np.ndarray      # output load, F

    @property
    def out_edge(self):
        """Output edge: same as the input for positive_unate, opposite for negative_unate."""
        return conventions.out_edge(self.arc.derived_sense, self.in_edge)

    @property
    def name(self):
        short = self.entry.name.split("__", 1)[1]
        return f"char_{short}_{self.arc.related_pin}_{self.arc.pin}_{self.in_edge}"


def extend_loads(index_2, max_load, n=4):
    """The load axis with `n` geometric points appended up to `max_load` (F); unchanged if None.
    Rule for every extended axis: the kit's points stay the first points (a sub-grid, so a library with
    extended axes is compared with the kit at the kit's own points), geometric points are appended."""
    if not max_load or max_load <= index_2[-1]:
        return index_2
    ratio = (max_load / index_2[-1]) ** (1 / n)
    return np.concatenate([index_2, index_2[-1] * ratio ** np.arange(1, n + 1)])


def extend_slews(index_1, max_slew, n=3):
    """The input-transition axis with `n` geometric points appended up to `max_slew` (s) (extend_loads'
    rule). Long wires: the far-end slew of 5–10 mm met2 reaches 4.5–17.8 ns while the kit's axis stops
    at 1.5 ns, and the receiver's delay extrapolated from there was off by up to 0.7 ns (issue 17)."""
    return extend_loads(index_1, max_slew, n)


def dense(index):
    """An index axis with the arithmetic midpoint inserted between every neighbouring pair."""
    index = np.asarray(index, float)
    return np.insert(index, np.arange(1, len(index)), (index[:-1] + index[1:]) / 2)


def sample(index):
    """The first, middle and last point of an index axis (a 3×3 sample of a kit table: on its grid)."""
    index = np.asarray(index, float)
    return index[[0, len(index) // 2, len(index) - 1]]


# `vewire char --index`: the kit's axes, denser ones, or the 3×3 sample of them (every corner's report)
INDEX = {"kit": np.asarray, "dense": dense, "sample": sample}


def sweeps(entry, max_load=None, index="kit", max_slew=None):
    """All Sweeps of a catalogue entry on the kit's axes of each arc (`index="dense"`: midpoints added;
    `max_load` F, `max_slew` s: axes extended up to them)."""
    axis = INDEX[index]
    out = []
    for a in entry.arcs:
        t = entry.cell.arc(a.related_pin, a.pin).tables["cell_rise"]
        for edge in EDGES:
            out.append(Sweep(entry, a, edge, extend_slews(axis(t.index_1), max_slew),
                             extend_loads(axis(t.index_2), max_load)))
    return out


def transistors(entry):
    """Transistor count of the kit's subckt of a cell (lines starting with X or M)."""
    return sum(1 for ln in netlist.subckt(entry.name).text.splitlines() if ln[:1] in "XMxm")


def pieces(sweep):
    """The index_1 row groups (slices) a Sweep runs as, one deck each: as few decks as keep every deck
    ≤ MAX_TRANSISTOR_POINTS transistor·points, rows shared out evenly. Depends on the cell and the axes
    only (not on -j), so the decks, and their cache keys, are the same on every machine."""
    n1, per_row = len(sweep.index_1), transistors(sweep.entry) * len(sweep.index_2)
    n = min(n1, max(1, -(-n1 * per_row // MAX_TRANSISTOR_POINTS)))
    edges = np.cumsum([0] + [len(a) for a in np.array_split(np.arange(n1), n)])
    return [slice(int(a), int(b)) for a, b in zip(edges[:-1], edges[1:])]
