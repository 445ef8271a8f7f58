"""Decks of the capacitive link (`captx_link.sp`) and of the conventional full-swing wire
(`captx_conventional.sp`) for a bit sequence at one bit time.
(one deck per data rate: the data source differs, the runner runs them in parallel)."""
from dataclasses import dataclass

from . import sizing
from ..drive import deck as ddeck
from ..spice import deck, rc, runner

SEGMENTS = 20          # π sections of the net (the SPEF's own count for `vewire extract`)
TR = 50e-12            # s: 0–100 % edge of the ideal data source
RECEIVER = "lpflow_clkinvkapwr_1"   # the lpflow cell behind the amplifier and the skewed inverter
INVERTER = "lpflow_clkinvkapwr_1"   # data inverted for the G_M gate
# receiver amplifier (µm): nfet input pair, pfet mirror load, nfet tail with gate at V_DD
AMP = dict(w_in=4.0, l_in=1.0, w_ld=2.0, l_ld=0.5, w_tail=0.42, l_tail=4.0, w_bp=8.0, w_bn=0.42)
POWERED = ("VPWR", "KAPWR", "VPB")   # supplies with a voltage; their charge is integrated
# tmax = tb/TMAX_BITS, not a divisor of tb. With tmax = tb/50 the steps of a flat data stretch land on
# the bit grid and their float sum ends 2 ulp (2.5e-23 s) short of the next PWL corner at k·tb; ngspice
# then tries that 2.5e-23 s step and aborts ("timestep too small", vin#branch). Measured on 1000-bit
# Markov decks at 1 Gb/s (p_trans 0.1 and 0.3, 5 and 10 mm): all four failed at tb/50, all pass at tb/53.
TMAX_BITS = 53


@dataclass
class Net:
    R: float     # Ω, driver-to-load path
    C: float     # F, total


def pwl(bits, vdd, tb, tr=TR):
    """PWL points (text) of a 0/V_DD bit sequence with bit time tb and edges of tr (s), times rounded
    to 1 fs (edge times written as SPICE expressions of tb stopped ngspice 45 with "timestep too
    small" on vin#branch at t = 151·tb, measured on the 10 mm net at tb = 1 ns)."""
    b = [int(x) for x in bits]
    v = {0: "0", 1: deck.num(vdd)}
    pts = [f"0 {v[b[0]]}"]
    for k in range(1, len(b)):
        if b[k] != b[k - 1]:
            pts += [f"{round(k * tb, 15):.15g} {v[b[k - 1]]}", f"{round(k * tb + tr, 15):.15g} {v[b[k]]}"]
    return " ".join(pts)


def _cells(corner, driver):
    return (ddeck.cell(driver, corner), ddeck.cell(INVERTER, corner), ddeck.cell(RECEIVER, corner))


def _nodes(cells):
    return [n for c in cells for n in deck.pg_nodes(c.entry)] + ["VPWR", "VGND"]


def _common(corner, cells, bits, tb, t_from, raw, cout, tr=TR):
    nodes = _nodes(cells)
    vdd = corner.vdd
    on = [s.lower() for s in POWERED if s in nodes]
    return dict(prologue=deck.prologue(corner), supplies=deck.supplies(corner, nodes),
                tb=deck.num(tb), tr=deck.num(tr), pwl=pwl(bits, vdd, tb, tr), nbits=len(bits), t_from=deck.num(t_from),
                tmax=deck.num(tb / TMAX_BITS), supplies_on=" ".join(on),
                q_rows=" ".join(f"q_{s}=$&q_{s}" for s in on), raw=raw, cout=deck.num(cout),
                op_lets="\n".join(f"let i_{s} = i(v{s})" for s in on),
                op_rows=" ".join(f"i_{s}=$&i_{s}" for s in on))


def _rx(rcv, sizes, cout, amp):
    """The receiver fragment (captx_rx.sp): vref replica, amplifier, skewed inverter, lpflow inverter."""
    return deck.render("captx_rx.sp", receiver=deck.instance(
        rcv.entry, "rcv", ddeck.tie(rcv, {rcv.arc.related_pin: "ob", rcv.arc.pin: "out"})),
        cout=deck.num(cout), w_gm=sizing.W_GM, l_gm=f"{sizes.l_gm:.4g}", w_rl=sizing.W_RL,
        l_rl=f"{sizes.l_rl:.4g}", **{**AMP, **(amp or {})})


def capacitive(corner, net, sizes, bits, tb, driver, cout=5e-15, t_from=0.0, raw="link", name="captx_link",
               tr=TR, amp=None):
    """Deck of the capacitive link; tr (s) is the 0–100 % edge of the data source, cout (F) the receiver
    load, amp a dict overriding AMP entries (µm). Rows: supply charges (first), then op supply currents."""
    drv, inv, rcv = _cells(corner, driver)
    return deck.Deck(name, deck.render(
        "captx_link.sp", **_common(corner, [drv, inv, rcv], bits, tb, t_from, raw, cout, tr),
        driver=deck.instance(drv.entry, "drv", ddeck.tie(drv, {drv.arc.related_pin: "in", drv.arc.pin: "d"})),
        inverter=deck.instance(inv.entry, "inv", ddeck.tie(inv, {inv.arc.related_pin: "in", inv.arc.pin: "ginv"})),
        rx=_rx(rcv, sizes, cout, amp),
        ladder="\n".join(rc.cards(rc.ladder(rc.chain("near", "far", "w_w_{k}", SEGMENTS), net.R, net.C, "R_w_{k}", "C_w_{k}"))),
        w_cs=sizing.W_CS, l_cs=sizing.L_CS, m_cs=sizes.m_cs, w_gm=sizing.W_GM, l_gm=f"{sizes.l_gm:.4g}",
        w_rl=sizing.W_RL, l_rl=f"{sizes.l_rl:.4g}"))


def offset(corner, sizes, driver, cout=5e-15, span=0.05, step=5e-5, amp=None):
    """Deck sweeping the receiver's input (far) across V_DD − swing/2 ± span (V), up and down."""
    _drv, _inv, rcv = _cells(corner, driver)
    vdd = corner.vdd
    mid = vdd - sizes.gm * sizes.rl * vdd / 2
    return deck.Deck("captx_offset", deck.render(
        "captx_offset.sp", prologue=deck.prologue(corner), supplies=deck.supplies(corner, _nodes([rcv])),
        rx=_rx(rcv, sizes, cout, amp), v0=deck.num(mid - span), v1=deck.num(mid + span), step=deck.num(step),
        vhalf=deck.num(vdd / 2)))


def conventional(corner, net, bits, tb, driver, cout=5e-15, t_from=0.0, raw="conv", name="captx_conventional"):
    drv, _inv, rcv = _cells(corner, driver)
    return deck.Deck(name, deck.render(
        "captx_conventional.sp", **_common(corner, [drv, rcv], bits, tb, t_from, raw, cout),
        driver=deck.instance(drv.entry, "drv", ddeck.tie(drv, {drv.arc.related_pin: "in", drv.arc.pin: "near"})),
        receiver=deck.instance(rcv.entry, "rcv", ddeck.tie(rcv, {rcv.arc.related_pin: "far", rcv.arc.pin: "out"})),
        ladder="\n".join(rc.cards(rc.ladder(rc.chain("near", "far", "w_w_{k}", SEGMENTS), net.R, net.C, "R_w_{k}", "C_w_{k}")))))


def energy(run, corner, n_bits):
    """Energy per bit (J) from the integrated supply charges: Σ_s V_s·(−∫i_s dt)/n_bits."""
    r = run.rows[0]
    return sum(-r[k] * corner.supplies[k[2:].upper()] for k in r if k.startswith("q_")) / n_bits


def waves(run, raw="link"):
    return run.raw(f"{raw}.raw")


def run(decks, jobs=None, label="captx"):
    return runner.run(decks, jobs=jobs, label=label)
