"""Design-rule limits from a cell's own characterised tables (docs/char.md "Limits").

- max_transition (every pin, and the library's default_max_transition): the largest characterised input
  transition, index_1[-1] of the cell's tables. Beyond it a tool extrapolates; an output drives other
  cells' inputs, so the same bound holds on the net it drives.
- max_capacitance (output pin): the load at which the worse of rise_transition / fall_transition at that
  largest input transition reaches max_transition (linear interpolation in index_2), capped at the last
  characterised load (no extrapolation). Measured at tt, plain netlists: clkbufkapwr_1 113.0 fF,
  isobufsrc_1 70.0 fF (their tables pass 1.5 ns inside the axis); the strong cells reach the last load.
"""
import numpy as np


def max_transition(arcs):
    """s: the largest characterised input transition of any of a cell's delay arcs."""
    return float(max(a.tables["cell_rise"].index_1[-1] for a in arcs))


def load_at_transition(rise, fall, limit):
    """F: load where max(rise, fall transition) at the largest input transition reaches `limit` (s),
    or the last load if it does not."""
    x = np.asarray(rise.index_2, float)
    y = np.maximum(np.asarray(rise.values)[-1], np.asarray(fall.values)[-1])
    if y[-1] < limit:
        return float(x[-1])
    return float(np.interp(limit, np.maximum.accumulate(y), x))


def max_capacitance(arcs, pin, limit):
    """F: the smallest load_at_transition over the delay arcs to `pin`."""
    return min(load_at_transition(a.tables["rise_transition"], a.tables["fall_transition"], limit)
               for a in arcs if a.pin == pin)
