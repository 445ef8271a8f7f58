"""A latch (the kit's lpflow_inputisolatch_1: `latch ("IQ","IQ_N") { enable : "SLEEP_B"; data_in : "D"; }`):
the arcs and checks the kit writes, each from its own deck.

- data→Q `combinational`: the enable held open, vewire's char_arc.sp (catalogue.entry sensitises it).
- enable→Q `rising_edge` (active-high enable), non_unate, per output edge (latch_enable.sp): the latch
  first stores the opposite of the data, then the enable opens with the table ramp.
- data vs enable `setup_falling` / `hold_falling`, `rise_constraint` (data rising) / `fall_constraint`
  (data falling) on index_1 = enable transition × index_2 = data transition (latch_constraint.sp): per
  point a bisection on dt = t(data 50 %) − t(enable 50 %) inside ngspice's control language, one deck
  per (kind, data edge). Pass criterion, stated: setup — Q reaches the new value and the data→Q delay is
  at most (1 + violation_delay_degrade_pct/100) × the delay with the data 3 ns earlier (the kit's header
  group declares the percentage; it is read from the kit's timing group, never assumed); hold — Q keeps
  the stored value. Setup value = −dt, hold value = +dt at the boundary (Liberty's sign convention).
- enable `min_pulse_width` (`rise_constraint`: a high pulse, `related_output_pin` Q) per enable
  transition (latch_mpw.sp): bisection on the 50 %–50 % width, same degradation criterion, the larger
  of the Q-rise and Q-fall widths; a pulse narrower than its own full ramps never reaches the rail, so
  the bracket starts at the full-ramp width.
- leakage per state with the stored value (latch_leakage_op.sp): DC operating points only, each state
  reached as a sequence (write with the enable open, close, final data), every internal node
  `.nodeset` from the previous point. A transient write-and-hold was measured 10–50× too high: stacked
  internal nodes settle through pA currents with ms time constants.

ngspice control-language pitfalls (measured): `compose` with one value makes a scalar that cannot be
indexed, and a `let` made after an analysis lives in that analysis's plot (gone after the next `tran`):
the decks make every loop variable before the first analysis and `destroy all` after each one.
"""
from dataclasses import dataclass

import numpy as np

from . import delay, power
from ..errors import VewireError
from ..kit import conventions
from ..spice import deck as sdeck

R_WEAK = 20e3            # Ω, sizes the enable→Q window (latch_enable.sp keeps the fixed window, measured at
                         # tt by issue 16; vewire.char.delay's decks grow theirs instead)
T_SETTLE = 3e-9          # s after the enable edge's centre: covers the slowest data→Q at the constraint load
RESOLUTION = 0.5e-12     # s, a bisection stops when its bracket is narrower
MAX_STEP = 2e-12         # s, largest time step of the constraint and pulse-width decks
DT_FAR = 3e-9            # s, |dt| of the reference run (data far from the enable edge)
DT_FAIL = 1e-9 + 0.1234e-12   # s, |dt| that fails; the odd offset keeps bisection midpoints off dt = 0, where
                              # equal ramps put two PWL corners 1e-25 s apart ("timestep too small", measured)
T_CLOSE, T_DATA, T_OPEN, T_FAST = 0.1e-9, 0.3e-9, 0.8e-9, 20e-12   # s, store-then-open timeline
T_P = 1.0e-9 + 2.5e-9    # s, pulse centre: after the write and the widest half-ramp
W_MAX = 3e-9             # s, a pulse this wide passes (the reference delay)
CHECKS = ("setup_falling", "hold_falling")      # an active-high enable closes on its falling edge


def _nums(v):
    return " ".join(sdeck.num(x) for x in np.ravel(v))


def _short(entry):
    return entry.name.split("__", 1)[1]


def _high(latch):
    if not latch.enable_high:
        raise VewireError("<latch>", "an active-low enable (no kit lpflow latch has one) is not handled")


def degrade(entry, timing_type):
    """violation_delay_degrade_pct / 100 of the kit's timing group (setup_falling, min_pulse_width, ...)."""
    pin = entry.latch.enable if timing_type == "min_pulse_width" else entry.latch.data
    a = entry.cell.constraint(pin, entry.latch.enable, timing_type)
    if a.degrade_pct is None:
        raise VewireError(entry.cell.name, f"{timing_type} group has no violation_delay_degrade_pct")
    return a.degrade_pct / 100


def constraint_load(entry):
    """Q load of the constraint and pulse-width decks (F): the first load of Q's axis (the kit states none)."""
    return float(entry.cell.arc(entry.latch.data, entry.latch.out).tables["cell_rise"].index_2[0])


@dataclass
class ConstraintSweep:
    """One deck: a bisection per (enable transition, data transition) point for one check and data edge."""
    entry: object
    kind: str               # "setup" | "hold"
    d_edge: str             # "rise" (rise_constraint) | "fall" (fall_constraint)
    index_1: np.ndarray     # enable transition, s
    index_2: np.ndarray     # data transition, s

    @property
    def timing_type(self):
        return f"{self.kind}_falling"

    @property
    def table(self):
        return f"{self.d_edge}_constraint"

    @property
    def name(self):
        return f"char_{_short(self.entry)}_{self.kind}_{self.d_edge}"


def constraint_sweeps(entry, index_1=None, index_2=None):
    """The four ConstraintSweeps of a latch on the kit's constraint axes (or the given ones, s)."""
    out = []
    for kind, tt in zip(("setup", "hold"), CHECKS):
        for edge in conventions.EDGES:
            t = entry.cell.constraint(entry.latch.data, entry.latch.enable, tt).tables[f"{edge}_constraint"]
            out.append(ConstraintSweep(entry, kind, edge, t.index_1 if index_1 is None else np.asarray(index_1),
                                       t.index_2 if index_2 is None else np.asarray(index_2)))
    return out


def constraint_deck(setup, sw):
    h, vdd, lt = setup.header, setup.vdd, sw.entry.latch
    _high(lt)
    rise = sw.d_edge == "rise"
    v_new = vdd if rise else 0
    tre = conventions.ramp_time(h, "fall", sw.index_1)[:, None] + 0 * sw.index_2
    trd = 0 * tre + conventions.ramp_time(h, sw.d_edge, sw.index_2)
    tc = 0.2e-9 + tre / 2 + trd / 2 + DT_FAR
    v_mid = sdeck.num(0.5 * vdd)
    new_ok = f"qend {'>' if rise else '<'} {v_mid}"
    if sw.kind == "setup":
        dt_pass, dt_fail, ok = -DT_FAR, DT_FAIL, f"({new_ok}) & (tdq <= lim)"
    else:
        dt_pass, dt_fail, ok = DT_FAR, -DT_FAIL, f"qend {'<' if rise else '>'} {v_mid}"
    n = sdeck.num
    text = sdeck.render(
        "latch_constraint.sp", cell=sw.entry.name, kind=sw.kind, data_pin=lt.data, d_edge=sw.d_edge,
        q_edge=sw.d_edge if not lt.inverted else conventions.FLIP[sw.d_edge], enable_pin=lt.enable,
        criterion_text=f"degrade {degrade(sw.entry, sw.timing_type):g}" if sw.kind == "setup" else "value",
        prologue=sdeck.prologue(setup.corner, setup.model_set, [setup.netlist] if setup.netlist else None),
        supplies=sdeck.supplies(setup.corner, sdeck.pg_nodes(sw.entry)),
        tre0=n(tre.flat[0]), trd0=n(trd.flat[0]), tc0=n(tc.flat[0]), vdd=n(vdd), v_old=n(vdd - v_new),
        v_new=n(v_new), dut=sdeck.instance(sw.entry, "dut", {lt.enable: "en", lt.data: "d", lt.out: "q"}),
        load=n(constraint_load(sw.entry)), tres=_nums(tre), trds=_nums(trd), tcs=_nums(tc), settle=n(T_SETTLE),
        dt_pass=n(dt_pass), dt_fail=n(dt_fail), max_step=n(MAX_STEP), v_mid=v_mid,
        degrade=n(degrade(sw.entry, sw.timing_type)), resolution=n(RESOLUTION), **{"pass": ok})
    return sdeck.Deck(sw.name, text)


def constraint_table(sw, run):
    """Liberty values (s, index_1 × index_2): setup = −dt at the boundary, hold = +dt."""
    n1, n2 = len(sw.index_1), len(sw.index_2)
    if len(run.rows) != n1 * n2:
        raise VewireError(run.deck, f"{len(run.rows)} rows for a {n1}×{n2} constraint sweep")
    dt = np.array([0.5 * (r["dt_pass"] + r["dt_fail"]) for r in run.rows]).reshape(n1, n2)
    if np.any(np.abs(dt) > DT_FAIL - 2 * RESOLUTION):
        raise VewireError(run.deck, "bisection ended at its bracket end: no pass/fail boundary inside ±1 ns")
    return -dt if sw.kind == "setup" else dt


@dataclass
class EnableSweep:
    """The enable-opening arc for one output edge over the kit's enable→Q axes."""
    entry: object
    out_edge: str            # Q rise: stored 0, data 1; Q fall: stored 1, data 0
    index_1: np.ndarray      # enable transition, s
    index_2: np.ndarray      # load, F

    @property
    def in_edge(self):
        return "rise" if self.entry.latch.enable_high else "fall"

    @property
    def name(self):
        lt = self.entry.latch
        return f"char_{_short(self.entry)}_{lt.enable}_{lt.out}_{self.out_edge}"


def enable_sweeps(entry, index="kit"):
    from .arcs import INDEX
    t = entry.enable_arc.tables["cell_rise"]
    return [EnableSweep(entry, e, INDEX[index](t.index_1), INDEX[index](t.index_2)) for e in conventions.EDGES]


def enable_points(header, sw):
    """Ramp, load, stop, largest step per point (s, F, s, s), as vewire.char.delay.points from T_OPEN."""
    ramp = conventions.ramp_time(header, sw.in_edge, sw.index_1)[:, None] + 0 * sw.index_2
    load = 0 * ramp + sw.index_2
    stop = T_OPEN + ramp + delay.SETTLE + 5 * R_WEAK * load
    step = (delay.EDGE_MIN + 2.2 * delay.R_STRONG * load) / delay.STEPS_PER_EDGE
    return ramp.ravel(), load.ravel(), stop.ravel(), step.ravel()


def enable_deck(setup, sw):
    h, vdd, lt, e = setup.header, setup.vdd, sw.entry.latch, sw.entry
    _high(lt)
    first, second = conventions.slew_fractions(h, sw.out_edge)
    ramps, loads, stops, steps = enable_points(h, sw)
    q_new = vdd if sw.out_edge == "rise" else 0
    d_new = vdd - q_new if lt.inverted else q_new
    n = sdeck.num
    text = sdeck.render(
        "latch_enable.sp", cell=e.name, enable_pin=lt.enable, pin=lt.out, timing_type=e.enable_arc.timing_type,
        en_edge=sw.in_edge, out_edge=sw.out_edge,
        prologue=sdeck.prologue(setup.corner, setup.model_set, [setup.netlist] if setup.netlist else None),
        supplies=sdeck.supplies(setup.corner, sdeck.pg_nodes(e)), load=n(loads[0]), ramp=n(ramps[0]),
        v_en_on=n(vdd), v_en_off=n(0), t_close=n(T_CLOSE), t_fast=n(T_FAST), t_open=n(T_OPEN),
        t_data=n(T_DATA), v_old=n(vdd - d_new), v_new=n(d_new),
        dut=sdeck.instance(e, "dut", {lt.enable: "in", lt.data: "d", lt.out: "out"}),
        ramps=_nums(ramps), loads=_nums(loads), stops=_nums(stops), steps=_nums(steps),
        v_in=n(h.delay_fraction("input", sw.in_edge) * vdd), v_out=n(h.delay_fraction("output", sw.out_edge) * vdd),
        v_first=n(first * vdd), v_second=n(second * vdd), t_window=n(T_OPEN),
        supply_source="V" + e.cell.pg_pins[e.supply_of(lt.out)][1])
    return sdeck.Deck(sw.name, text)


def enable_result(setup, sw, run):
    """(delay s, transition s, internal energy J) grids of an EnableSweep: energy from the output's
    supply after T_OPEN less its leakage (start current until mid-ramp, end current after) and ½·C·V²."""
    n1, n2 = len(sw.index_1), len(sw.index_2)
    if len(run.rows) != n1 * n2:
        raise VewireError(run.deck, f"{len(run.rows)} rows for a {n1}×{n2} sweep")
    g = lambda k: np.array([r[k] for r in run.rows], float).reshape(n1, n2)
    ramps, loads, stops, _s = (v.reshape(n1, n2) for v in enable_points(setup.header, sw))
    q_leak = conventions.leakage_charge(-g("isup0"), -g("isup"), ramps / 2, stops - T_OPEN)
    energy = (-g("qsup") - q_leak) * setup.vdd - 0.5 * loads * setup.vdd ** 2
    return g("tpd"), conventions.table_transition(setup.header, g("ttr")), energy


def mpw_deck(setup, entry, index_1, out_edge):
    """min_pulse_width of the enable's active (high) pulse for one Q edge, a bisection per transition."""
    lt, vdd, h = entry.latch, setup.vdd, setup.header
    _high(lt)
    tr = conventions.ramp_time(h, "rise", np.asarray(index_1))
    q_new = vdd if out_edge == "rise" else 0
    d_new = vdd - q_new if lt.inverted else q_new
    v_mid = sdeck.num(vdd / 2)
    ok = f"(qend {'>' if out_edge == 'rise' else '<'} {v_mid}) & (tdq <= lim)"
    n = sdeck.num
    text = sdeck.render(
        "latch_mpw.sp", cell=entry.name, enable_pin=lt.enable, level="high", out_pin=lt.out,
        prologue=sdeck.prologue(setup.corner, setup.model_set, [setup.netlist] if setup.netlist else None),
        supplies=sdeck.supplies(setup.corner, sdeck.pg_nodes(entry)), tr0=n(tr[0]), w0=n(W_MAX), vdd=n(vdd),
        t_close=n(T_CLOSE), t_fast=n(T_FAST), t_p=n(T_P), t_data=n(T_DATA), v_old=n(vdd - d_new), v_new=n(d_new),
        dut=sdeck.instance(entry, "dut", {lt.enable: "en", lt.data: "d", lt.out: "q"}),
        load=n(constraint_load(entry)), trs=_nums(tr), w_max=n(W_MAX), settle=n(T_SETTLE), max_step=n(MAX_STEP),
        v_mid=v_mid, q_edge=out_edge, degrade=n(degrade(entry, "min_pulse_width")), resolution=n(RESOLUTION),
        **{"pass": ok})
    return sdeck.Deck(f"char_{_short(entry)}_mpw_{out_edge}", text)


def mpw_values(run, index_1):
    """Passing pulse width (s) per enable transition."""
    if len(run.rows) != len(index_1):
        raise VewireError(run.deck, f"{len(run.rows)} rows for {len(index_1)} enable transitions")
    return np.array([r["w_pass"] for r in run.rows], float)


def leakage_states(latch):
    """[(values {data, enable, out}, Liberty `when`)]: enable open → Q follows the data; closed → Q holds
    either value (6 states for one data pin, as the kit lists them)."""
    out = []
    for en in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                if en == int(latch.enable_high) and q != latch.stored(d):
                    continue
                v = {latch.data: d, latch.enable: en, latch.out: q}
                out.append((v, "&".join(p if v[p] else f"!{p}" for p in (latch.data, latch.enable, latch.out))))
    return out


def internal_nodes(sub):
    """Nodes of a subckt's transistors that are not ports (storage and stack nodes)."""
    nodes = []
    for line in sub.text.splitlines():
        f = line.split()
        if f and f[0][0] in "XxMm":
            nodes += [x for x in f[1:5] if x not in sub.ports and x not in nodes]
    return nodes


def leakage_deck(setup, entry):
    """One deck of DC operating points: per state write (enable open, data = stored value), close, set the
    final data; each point starts from the last (every internal node `.nodeset`).

    Always on the kit's plain netlist: extracted netlists hold the same transistors (W/L checked one by
    one) plus capacitors, open at DC, and (rcx) resistors carrying pA; with the extracted netlist the
    `.nodeset` did not keep the stored value through the closing point (measured: Q flipped to 1 in
    state !D&!SLEEP_B&!Q), with the plain one every state holds (checked per state in `leakage`)."""
    lt, vdd = entry.latch, setup.vdd
    states = leakage_states(lt)
    nodes = internal_nodes(entry.subckt)
    sources = sorted(set(sdeck.pg_nodes(entry)))
    on = int(lt.enable_high)
    vec = lambda vals: " ".join(sdeck.num(v * vdd) for v in vals)
    written = [lt.stored(v[lt.out]) for v, _w in states]     # data value that stores the state's Q
    text = sdeck.render(
        "latch_leakage_op.sp", cell=entry.name, prologue=sdeck.prologue(setup.corner, setup.model_set),
        supplies=sdeck.supplies(setup.corner, sources), ns_params=" ".join(f"ns_{i}=0" for i in range(len(nodes))),
        dut=sdeck.instance(entry, "dut", {lt.enable: "en", lt.data: "d", lt.out: "q"}),
        nodesets=" ".join(f"v(xdut.{x})='ns_{i}'" for i, x in enumerate(nodes)), count=len(states),
        states="\n".join([f"compose w_en values {vec([on] * len(states))}", f"compose w_d values {vec(written)}",
                          f"compose s_en values {vec([v[lt.enable] for v, _w in states])}",
                          f"compose s_d values {vec([v[lt.data] for v, _w in states])}"]),
        capture="\n".join(f"  let x = v(xdut.{x})\n  alterparam ns_{i} = $&x" for i, x in enumerate(nodes)),
        currents=" ".join(f"i_{x}=$&V{x}#branch" for x in sources))
    return sdeck.Deck(f"char_{_short(entry)}_leakage", text)


def leakage(setup, entry, run, supplies):
    """[(when, W)] per state: Σ over `supplies` (voltage names) of V·(current delivered); the stored
    value is checked in every state."""
    states = leakage_states(entry.latch)
    if len(run.rows) != len(states):
        raise VewireError(run.deck, f"{len(run.rows)} operating points for {len(states)} states")
    out = []
    for (v, w), row in zip(states, run.rows):
        if (row["qend"] > setup.vdd / 2) != bool(v[entry.latch.out]):
            raise VewireError(run.deck, f"state {w} did not hold Q (Q = {row['qend']:.3g} V)")
        out.append((w, power.delivered(setup, row, supplies)))
    return out


def quiet_sides(latch, pin):
    """Side states in which toggling `pin` moves no output: the enable toggles with the data equal to the
    stored value; the data toggles with the enable closed (for input-pin internal power)."""
    if pin == latch.enable:
        return [{latch.data: 0}, {latch.data: 1}]
    return [{latch.enable: 1 - int(latch.enable_high)}]
