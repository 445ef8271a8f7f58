"""vewire's own ngspice run at single table points, to check a peer's (or the kit's) value there.

The deck is vewire char's own (`char_arc.sp` via vewire.char.delay.arc_deck) with one point: the same
conventions (vewire.kit.conventions), netlist (the kit's plain subckt unless replaced) and trimmed
model file; only the window is longer and the step fixed.
"""
from ..char import delay
from ..kit import conventions
from ..spice import runner

T0 = 100e-12        # s, input held before the ramp
SETTLE = 30e-9      # s, after the ramp: longer than the slowest edge of these cells at 0.58 pF (~8 ns)
STEP = 1e-12        # s, largest time step


def in_edge_for(arc, table):
    """The input edge that makes `table` (cell_rise, fall_transition, …) of the arc."""
    return conventions.in_edge(arc.derived_sense, "rise" if "rise" in table else "fall")


def deck(entry, arc, in_edge, slew, load, corner, netlist=None, subckt=None):
    """The Deck of one point of an arc (catalogue ArcInfo): slew s (Liberty), load F; `netlist` and
    `subckt` replace the kit's spice file and the cell's subckt (e.g. CharLib's wrapper)."""
    ramp = conventions.ramp_time(corner.header, in_edge, slew)
    short = entry.name.split("__", 1)[1]
    return delay.arc_deck(f"peer_{short}_{arc.related_pin}_{in_edge}_{slew:.3g}_{load:.3g}", corner, entry, arc,
                          in_edge, [ramp], [load], [T0 + ramp + SETTLE], [STEP], netlist=netlist, subckt=subckt,
                          t0=T0)


def values(entry, arc, table, points, corner, jobs=None):
    """vewire's `table` value (s) at each (slew s, load F) of `points`, one deck per point."""
    ie = in_edge_for(arc, table)
    runs = runner.run([deck(entry, arc, ie, s, c, corner) for s, c in points], jobs=jobs,
                      label="peer check points")
    if table.startswith("cell_"):
        return [r.rows[0]["tpd"] for r in runs]
    return [conventions.table_transition(corner.header, r.rows[0]["ttr"]) for r in runs]
