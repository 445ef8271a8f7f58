"""cell_rise / cell_fall / rise_transition / fall_transition tables of one Sweep from its deck.

Delay: input crossing at input_threshold_pct_<in edge> to output crossing at
output_threshold_pct_<out edge>. Transition: time between the slew thresholds of the output edge,
divided by slew_derate_from_library (Liberty: table transition = measured threshold time / derate,
so that derate × table value is the threshold-to-threshold time; 1.0 in the kit). The input ramp is
linear and full-swing, so its full time is index_1 × derate / (upper − lower).
"""
from dataclasses import dataclass

import numpy as np

from ..errors import VewireError
from ..spice import deck as sdeck

T0 = 50e-12                  # s, input held still before the ramp starts (DC operating point first)
R_WEAK = 20e3                # Ω, above the output resistance of every lpflow cell; sizes the window
SETTLE = 0.5e-9              # s, added to the ramp and 5·R_WEAK·C so the output settles inside the window
EDGE_MIN = 10e-12            # s, fastest output edge of any lpflow cell at no load
R_STRONG = 200.0             # Ω, below the output resistance of every lpflow cell
STEPS_PER_EDGE = 5           # largest time step = (EDGE_MIN + 2.2·R_STRONG·C) / this. Measured at tt on
                             # isobufsrc_1 A→X: within 0.08 % of 10 steps per edge, which was within 0.7 %
                             # of 100 (isobufsrc_1, clkbufkapwr_16); a fixed 20 ps step was 40 % off at 15 ps


@dataclass
class Setup:
    """What every deck of a characterisation shares."""
    corner: str
    header: object           # kit Liberty Header
    model_set: str = "combined"
    netlist: str = None      # file with the cells' .subckt (default: the kit's spice file)

    @property
    def vdd(self):
        return self.header.nom_voltage * self.header.voltage_unit


def ramp_time(header, edge, transition):
    """Full-swing linear ramp time (s) for a table input transition (s)."""
    lo, hi = header.slew_fractions(edge)
    return np.asarray(transition) * header.slew_derate_from_library / (hi - lo)


def points(header, sweep):
    """Per table point (index_1-major): ramp time, load, stop time, largest time step (s, F, s, s)."""
    ramp = ramp_time(header, sweep.in_edge, sweep.index_1)[:, None] + 0 * sweep.index_2
    load = 0 * ramp + sweep.index_2
    stop = T0 + ramp + SETTLE + 5 * R_WEAK * load
    step = (EDGE_MIN + 2.2 * R_STRONG * load) / STEPS_PER_EDGE
    return ramp.ravel(), load.ravel(), stop.ravel(), step.ravel()


def side_sources(setup, side):
    """DC sources holding the side inputs ({pin: 0/1}) at the values that sensitise an arc."""
    return "\n".join(f"Vside_{p} side_{p} 0 {sdeck.num(v * setup.vdd)}" for p, v in side.items())


def supply_of(sweep):
    """The voltage source of the output's related_power_pin (KAPWR for the kapwr cells)."""
    e = sweep.entry
    return "V" + e.cell.pg_pins[e.supply_of(sweep.arc.pin)][1]


def deck(setup, sweep):
    """The Deck of a Sweep."""
    h, e, vdd = setup.header, sweep.entry, setup.vdd
    out_edge = sweep.out_edge
    lo, hi = h.slew_fractions(out_edge)
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    ramps, loads, stops, steps = points(h, sweep)
    pins = {sweep.arc.related_pin: "in", sweep.arc.pin: "out", **{p: f"side_{p}" for p in sweep.arc.side}}
    text = sdeck.render(
        "char_arc.sp", cell=e.name, related_pin=sweep.arc.related_pin, pin=sweep.arc.pin,
        in_edge=sweep.in_edge, out_edge=out_edge,
        prologue=sdeck.prologue(setup.corner, h, setup.model_set, [setup.netlist] if setup.netlist else None),
        supplies=sdeck.supplies(h, sdeck.pg_nodes(e)), load=sdeck.num(sweep.index_2[0]),
        ramp=sdeck.num(ramps[0]), t0=sdeck.num(T0),
        v_from=sdeck.num(0 if sweep.in_edge == "rise" else vdd), v_to=sdeck.num(vdd if sweep.in_edge == "rise" else 0),
        side=side_sources(setup, sweep.arc.side), dut=sdeck.instance(e, "dut", pins),
        **{k: " ".join(sdeck.num(x) for x in v) for k, v in
           dict(ramps=ramps, loads=loads, stops=stops, steps=steps).items()},
        v_in=sdeck.num(h.delay_fraction("input", sweep.in_edge) * vdd),
        v_out=sdeck.num(h.delay_fraction("output", out_edge) * vdd),
        v_first=sdeck.num(first * vdd), v_second=sdeck.num(second * vdd),
        supply_source=supply_of(sweep))
    return sdeck.Deck(sweep.name, text)


@dataclass
class Result:
    """A Sweep's measured grids (index_1 × index_2), SI."""
    sweep: object
    delay: np.ndarray        # s
    transition: np.ndarray   # s
    q_in: np.ndarray         # C, charge delivered by the input source (positive into the pin)
    e_supply: np.ndarray     # J, energy drawn from the related power supply, leakage removed
    deck: str


def grid(run, sweep, key):
    """The `@@` rows of a run as an index_1 × index_2 array of `key`, checked against the axes."""
    n1, n2 = len(sweep.index_1), len(sweep.index_2)
    if len(run.rows) != n1 * n2:
        raise VewireError(run.deck, f"{len(run.rows)} rows for a {n1}×{n2} sweep")
    return np.array([r[key] for r in run.rows], float).reshape(n1, n2)


def result(setup, sweep, run):
    """Tables of a Sweep from its run (every crossing was found, or the runner raised)."""
    h = setup.header
    ttr = grid(run, sweep, "ttr") / h.slew_derate_from_library
    ramps, _loads, stops, _steps = (v.reshape(len(sweep.index_1), -1) for v in points(h, sweep))
    # ngspice currents flow into the source's + node: a supply delivering charge reads negative
    i0, i1 = -grid(run, sweep, "isup0"), -grid(run, sweep, "isup")
    t_mid = T0 + ramps / 2
    q_leak = i0 * t_mid + i1 * (stops - t_mid)
    e_sup = (-grid(run, sweep, "qsup") - q_leak) * setup.vdd
    q_in = -grid(run, sweep, "qin")
    return Result(sweep, grid(run, sweep, "tpd"), ttr, q_in, e_sup, str(run.deck))
