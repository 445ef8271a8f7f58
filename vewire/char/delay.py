"""cell_rise / cell_fall / rise_transition / fall_transition tables of one Sweep from its deck.

Delay: input crossing at input_threshold_pct_<in edge> to output crossing at
output_threshold_pct_<out edge>. Transition: time between the slew thresholds of the output edge,
divided by slew_derate_from_library (Liberty: table transition = measured threshold time / derate,
so that derate × table value is the threshold-to-threshold time; 1.0 in the kit). The input ramp is
linear and full-swing, so its full time is index_1 × derate / (upper − lower). The conventions are
vewire.kit.conventions; the deck is `char_arc.sp`, which peer checks (vewire.peer.point) run too.
"""
from dataclasses import dataclass

import numpy as np

from . import arcs
from ..errors import VewireError
from ..kit import conventions
from ..spice import deck as sdeck

T0 = 50e-12                  # s, input held still before the ramp starts (DC operating point first)
R0 = 2e3                     # Ω, first guess of the driver's resistance: the window's first estimate only
SETTLE = 0.5e-9              # s, added to the ramp and 5·R0·C in the first estimate of the window
SETTLE_TOL = 0.001           # fraction of V: the output is settled when within this of its final rail at
                             # the end of the window; otherwise the deck doubles the window and reruns the
                             # point (the factor carries to the next point). Measured at ss_n40C_1v28, 17
                             # cells: a fixed 20 kΩ window lost 118 crossings in 9 decks, the growing one none.
                             # 1 % was enough for delays but not for internal_power: the end-of-window
                             # current (the leakage estimate) still held charging current, isobufsrc_1 A→X
                             # rise_power at 82 fF read 4.5 % low vs the kit (3 % with the long window)
MAX_GROW = 8                 # doublings before a point is a failed deck (2^8 × the first estimate)
EDGE_MIN = 10e-12            # s, fastest output edge of any lpflow cell at no load
R_STRONG = 200.0             # Ω, below the output resistance of every lpflow cell
STEPS_PER_EDGE = 5           # largest time step = (EDGE_MIN + 2.2·R_STRONG·C) / this. Measured at tt on
                             # isobufsrc_1 A→X: within 0.08 % of 10 steps per edge, which was within 0.7 %
                             # of 100 (isobufsrc_1, clkbufkapwr_16); a fixed 20 ps step was 40 % off at 15 ps


@dataclass
class Setup:
    """What every deck of a characterisation shares."""
    corner: object           # kit.corner.Corner
    model_set: str = "combined"
    netlist: str = None      # file with the cells' .subckt (default: the kit's spice file)
    leakage_models: str = None  # model set of the leakage decks (default: model_set); docs/char.md "Leakage"
    pincap_netlist: str = None  # netlist of the pin-capacitance decks (default: the timing decks' own)

    @property
    def header(self):
        return self.corner.header

    @property
    def vdd(self):
        return self.corner.vdd


def points(header, sweep, t0=T0):
    """Per table point (index_1-major) of a sweep (`in_edge`, `index_1`, `index_2`) whose input ramp starts
    at `t0` s: ramp time, load, first estimate of the stop time (the deck grows it until the output
    settles, `window`), largest time step (s, F, s, s)."""
    ramp = conventions.ramp_time(header, sweep.in_edge, sweep.index_1)[:, None] + 0 * sweep.index_2
    load = 0 * ramp + sweep.index_2
    stop = t0 + ramp + SETTLE + 5 * R0 * load
    step = (EDGE_MIN + 2.2 * R_STRONG * load) / STEPS_PER_EDGE
    return ramp.ravel(), load.ravel(), stop.ravel(), step.ravel()


def pin_rail(corner, entry, pin):
    """Level (V) of the rail a pin swings on: voltage_map of its related_power_pin's voltage_name. A level
    shifter's input is on its own rail (LOWLVPWR, VPWRIN); Liberty's thresholds are fractions of it."""
    return conventions.rail(corner.header, entry.cell.pg_pins[entry.cell.pins[pin].related_power_pin][1])


def window(t0, v_final, v_swing, node="out"):
    """Template values of the growing window (char_window_row.sp, char_window.sp; char_arc.sp, the
    latch's latch_enable.sp and drive's lumped-load decks): the input ramp starts at `t0` s, `node` ends at
    `v_final` (V, or the name of a control vector holding it) on a swing of `v_swing` V; the deck's control
    loop names ramps/stops `r`/`stops[k]`, the load `c`, the step `mx`."""
    tol, n = sdeck.num(SETTLE_TOL * v_swing), sdeck.num
    final = v_final if isinstance(v_final, str) else n(v_final)
    return dict(window_row=sdeck.render("char_window_row.sp"), settle_tol=tol, max_grow=MAX_GROW,
                window=sdeck.render("char_window.sp", t0=n(t0), v_final=final, settle_tol=tol, max_grow=MAX_GROW,
                                    node=node))


def side_sources(vdd, side):
    """DC sources holding the side inputs ({pin: 0/1}) at the values that sensitise an arc (vdd in V)."""
    return "\n".join(f"Vside_{p} side_{p} 0 {sdeck.num(v * vdd)}" for p, v in side.items())


def arc_deck(name, corner, entry, arc, in_edge, ramps, loads, stops, steps, model_set="combined",
             netlist=None, subckt=None, supply_source=None, t0=T0):
    """`char_arc.sp`: one arc (catalogue ArcInfo) of `entry` driven with `in_edge` (ramp from t0 s) at
    each (ramp s, load F, stop s, largest step s); `netlist`/`subckt` replace the kit's spice file and the cell's subckt;
    `supply_source` is the source whose charge is echoed (default: the output's related_power_pin)."""
    h, vdd = corner.header, corner.vdd
    v_in, v_out = pin_rail(corner, entry, arc.related_pin), pin_rail(corner, entry, arc.pin)
    out_edge = conventions.out_edge(arc.derived_sense, in_edge)
    first, second = conventions.slew_fractions(h, out_edge)
    in_first, in_second = conventions.slew_fractions(h, in_edge)
    pins = {arc.related_pin: "in", arc.pin: "out", **{p: f"side_{p}" for p in arc.side}}
    n = sdeck.num
    text = sdeck.render(
        "char_arc.sp", cell=entry.name, related_pin=arc.related_pin, pin=arc.pin,
        in_edge=in_edge, out_edge=out_edge,
        prologue=sdeck.prologue(corner, model_set, [netlist] if netlist else None),
        supplies=sdeck.supplies(corner, sdeck.pg_nodes(entry)), load=n(loads[0]),
        t0=n(t0), t1=n(t0 + ramps[0]),
        v_from=n(0 if in_edge == "rise" else v_in), v_to=n(v_in if in_edge == "rise" else 0),
        side=side_sources(vdd, arc.side), dut=sdeck.instance(entry, "dut", pins, subckt),
        **{k: " ".join(n(x) for x in v) for k, v in
           dict(ramps=ramps, loads=loads, stops=stops, steps=steps).items()},
        v_in=n(h.delay_fraction("input", in_edge) * v_in),
        v_out=n(h.delay_fraction("output", out_edge) * v_out),
        v_first=n(first * v_out), v_second=n(second * v_out),
        v_in_first=n(in_first * v_in), v_in_second=n(in_second * v_in),
        **window(t0, v_out if out_edge == "rise" else 0, v_out),
        supply_source=supply_source or "V" + entry.cell.pg_pins[entry.supply_of(arc.pin)][1])
    return sdeck.Deck(name, text)


def deck(setup, sweep, rows=slice(None)):
    """The Deck of a Sweep, or of its index_1 `rows` (a slice; the name gets `_r<first>-<last>`)."""
    n1 = len(sweep.index_1)
    part = [v.reshape(n1, -1)[rows].ravel() for v in points(setup.header, sweep)]
    name = sweep.name if rows == slice(None) else f"{sweep.name}_r{rows.start}-{rows.stop - 1}"
    return arc_deck(name, setup.corner, sweep.entry, sweep.arc, sweep.in_edge, *part,
                    model_set=setup.model_set, netlist=setup.netlist)


def decks(setup, sweep):
    """The Decks a Sweep runs as (arcs.pieces: one, or several row groups of a large cell)."""
    parts = arcs.pieces(sweep)
    return [deck(setup, sweep, p if len(parts) > 1 else slice(None)) for p in parts]


@dataclass
class Result:
    """A Sweep's measured grids (index_1 × index_2), SI."""
    sweep: object
    delay: np.ndarray        # s
    transition: np.ndarray   # s
    q_in: np.ndarray         # C, charge delivered by the input source (positive into the pin)
    q_win: np.ndarray        # C, the same between the input's crossings of the slew thresholds
    e_supply: np.ndarray     # J, energy drawn from the related power supply, leakage removed
    deck: str


def joined(sweep, runs):
    """The `@@` rows of a Sweep's runs (one Run, or the runs of `decks` in order) joined in index_1
    order, each run checked against the points of its deck."""
    runs = runs if isinstance(runs, list) else [runs]
    parts = arcs.pieces(sweep) if len(runs) > 1 else [slice(0, len(sweep.index_1))]
    rows = []
    for run, p in zip(runs, parts):
        n1, n2 = p.stop - p.start, len(sweep.index_2)
        if len(run.rows) != n1 * n2:
            raise VewireError(run.deck, f"{len(run.rows)} rows for a {n1}×{n2} sweep")
        rows += run.rows
    return rows


def grid(rows, sweep, key):
    """`key` of joined `@@` rows as an index_1 × index_2 array."""
    return np.array([r[key] for r in rows], float).reshape(len(sweep.index_1), len(sweep.index_2))


def result(setup, sweep, runs):
    """Tables of a Sweep from its runs (every crossing was found, or the runner raised)."""
    h = setup.header
    runs = runs if isinstance(runs, list) else [runs]
    rows = joined(sweep, runs)
    ttr = conventions.table_transition(h, grid(rows, sweep, "ttr"))
    ramps = points(h, sweep)[0].reshape(len(sweep.index_1), -1)
    stops = grid(rows, sweep, "stop")        # the window the deck settled in
    # ngspice currents flow into the source's + node: a supply delivering charge reads negative
    i0, i1 = -grid(rows, sweep, "isup0"), -grid(rows, sweep, "isup")
    q_leak = conventions.leakage_charge(i0, i1, T0 + ramps / 2, stops)
    e_sup = (-grid(rows, sweep, "qsup") - q_leak) * setup.vdd
    q_in, q_win = -grid(rows, sweep, "qin"), -grid(rows, sweep, "qwin")
    return Result(sweep, grid(rows, sweep, "tpd"), ttr, q_in, q_win, e_sup, ", ".join(str(r.deck) for r in runs))
