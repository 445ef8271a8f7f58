"""vewire's own ngspice run at single table points, to check a peer's (or the kit's) value there.

Delay: input at input_threshold_pct to output at output_threshold_pct; transition: output between
the slew thresholds, divided by slew_derate_from_library; input: a linear full-swing ramp of
config.ramp_from_slew(slew). Same netlist (the kit's plain subckt) and the same trimmed model file.
"""
from . import config
from ..spice import deck as sdeck
from ..spice import runner

T0 = 100e-12        # s, input held before the ramp
SETTLE = 30e-9      # s, after the ramp: longer than the slowest edge of these cells at 0.58 pF (~8 ns)
STEP = 1e-12        # s, print step (ngspice's largest internal step is bounded by it)


def out_edge(arc, in_edge):
    return in_edge if arc.derived_sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")


def in_edge_for(arc, table):
    """The input edge that makes `table` (cell_rise, fall_transition, …) of the arc."""
    out = "rise" if "rise" in table else "fall"
    return out if arc.derived_sense == "positive_unate" else ("fall" if out == "rise" else "rise")


def deck(entry, arc, in_edge, slew, load, corner, header, netlist=None, subckt=None):
    """The Deck of one point of an arc (catalogue ArcInfo): slew s (Liberty), load F; `netlist` and
    `subckt` replace the kit's spice file and the cell's subckt (e.g. CharLib's wrapper)."""
    vdd = header.nom_voltage * header.voltage_unit
    oe = out_edge(arc, in_edge)
    lo, hi = header.slew_fractions(oe)
    first, second = (lo, hi) if oe == "rise" else (hi, lo)
    ramp = float(config.ramp_from_slew(slew, header, in_edge))
    pins = {arc.related_pin: "in", arc.pin: "out", **{p: f"side_{p}" for p in arc.side}}
    n = sdeck.num
    text = sdeck.render(
        "peer_point.sp", cell=entry.name, related_pin=arc.related_pin, pin=arc.pin, in_edge=in_edge,
        out_edge=oe, ramp=n(ramp), load=n(load), prologue=sdeck.prologue(corner, header, netlists=[netlist] if netlist else None),
        supplies=sdeck.supplies(header, sdeck.pg_nodes(entry)),
        v_from=n(0 if in_edge == "rise" else vdd), v_to=n(vdd if in_edge == "rise" else 0),
        t0=n(T0), t1=n(T0 + ramp), step=n(STEP), stop=n(T0 + ramp + SETTLE),
        side="\n".join(f"Vside_{p} side_{p} 0 {n(v * vdd)}" for p, v in arc.side.items()),
        dut=sdeck.instance(entry, "dut", pins, subckt),
        v_in=n(header.delay_fraction("input", in_edge) * vdd), v_out=n(header.delay_fraction("output", oe) * vdd),
        v_first=n(first * vdd), v_second=n(second * vdd))
    short = entry.name.split("__", 1)[1]
    return sdeck.Deck(f"peer_{short}_{arc.related_pin}_{in_edge}_{slew:.3g}_{load:.3g}", text)


def values(entry, arc, table, points, corner, header, jobs=None):
    """vewire's `table` value (s) at each (slew s, load F) of `points`, one deck per point."""
    ie = in_edge_for(arc, table)
    runs = runner.run([deck(entry, arc, ie, s, c, corner, header) for s, c in points], jobs=jobs,
                      label="peer check points")
    key = "tpd" if table.startswith("cell_") else "ttr"
    return [r.rows[0][key] / (1 if key == "tpd" else header.slew_derate_from_library) for r in runs]
