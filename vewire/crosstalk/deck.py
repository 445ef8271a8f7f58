"""The crosstalk deck: every net of a bus SPEF as its ladder with coupling capacitors, one
lpflow driver and one lpflow receiver per wire, shields grounded at both ends."""
from ..drive import deck as ddeck
from ..extract.bus import SHIELDS
from ..spice import deck, rc
from ..spice.deck import num


def node(spef_node):
    """SPEF node `a:b` → SPICE node `a_b`."""
    return spef_node.replace(":", "_")


def network(sp):
    """Element lines of a Spef: its resistors and ground capacitors, each coupling capacitor once."""
    seen, lines = set(), []
    for net in sp.nets:
        lines += rc.cards(rc.spef_net(net, node, f"R_{net.name}_{{k}}", f"C_{net.name}_{{k}}",
                                      ccname=f"CC_{net.name}_{{k}}", seen=seen))
    return lines


def build(name, sp, inputs, vp, vn, corner, driver, receiver, t_on, step, t_end):
    """A Deck. `inputs` {net: PWL text} for every signal net; vp, vn the victim's nets (vn None:
    single-ended); driver/receiver catalogue cell names (arc A→X)."""
    drv, rcv = ddeck.cell(driver, corner), ddeck.cell(receiver, corner)
    src, drivers, receivers = [], [], []
    for net in sp.nets:
        d, r = node(net.driver()), node(net.loads()[0])
        if net.name in SHIELDS:
            drivers.append(f"V_{net.name} {d} 0 0")
            receivers.append(f"V_{net.name}_far {r} 0 0")
            continue
        src.append(f"V_in_{net.name} in_{net.name} 0 {inputs[net.name]}")
        drivers.append(deck.instance(drv.entry, f"d_{net.name}",
                                     ddeck.tie(drv, {drv.arc.related_pin: f"in_{net.name}", drv.arc.pin: d})))
        receivers.append(deck.instance(rcv.entry, f"r_{net.name}",
                                       ddeck.tie(rcv, {rcv.arc.related_pin: r, rcv.arc.pin: f"o_{net.name}"})))
    far = {n.name: node(n.loads()[0]) for n in sp.nets}
    pg = deck.pg_nodes(drv.entry) + deck.pg_nodes(rcv.entry)
    return deck.Deck(name, deck.render(
        "xtalk_bus.sp", prologue=deck.prologue(corner), supplies=deck.supplies(corner, pg),
        sources="\n".join(src), drivers="\n".join(drivers), network="\n".join(network(sp)),
        receivers="\n".join(receivers), vp=far[vp], vn=far[vn] if vn else "0",
        t_on=num(t_on), step=num(step), t_end=num(t_end), stop=num(t_end + step / 3)))
