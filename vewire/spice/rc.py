"""The one writer of RC networks into SPICE: a uniform π-section ladder, a SPEF net (its resistors and
capacitors), and the O'Brien–Savarino π (C_near – R – C_far). Networks are element tuples
(kind 'R'|'C', name, node_a, node_b, value in Ω or F; ground is '0'), so the same list feeds nodal
matrices (vewire.wire.ladder) and `cards` turns it into SPICE lines. Element names are patterns
with `{k}` (the element's index), so each deck keeps its own readable names."""
from .deck import num


def ladder(nodes, r, c, rname="R{k}", cname="C{k}"):
    """A uniform ladder of n = len(nodes) − 1 π-sections along `nodes` (first = near end, last = far end):
    total resistance r (Ω) in n equal resistors, total capacitance c (F) to ground, c/n at each inner
    node and c/2n at each end."""
    n = len(nodes) - 1
    el = [("R", rname.format(k=k), nodes[k], nodes[k + 1], r / n) for k in range(n)]
    return el + [("C", cname.format(k=k), x, "0", c / n * (0.5 if k in (0, n) else 1.0)) for k, x in enumerate(nodes)]


def chain(a, b, inner, n):
    """Nodes of an n-section ladder from a to b with inner nodes named by pattern `inner` ({k} = 1 … n−1)."""
    return [a] + [inner.format(k=k) for k in range(1, n)] + [b]


def spef_net(net, node, rname="R{k}", cname="C{k}", miller=1.0, ccname=None, seen=None):
    """A spef.Net's resistors and capacitors; `node` maps a SPEF node name to a SPICE node. Coupling
    capacitors go to ground × `miller`, or, with `ccname`, between their two nodes, each pair once
    (`seen`: the set of pairs already written, shared across the nets of one deck)."""
    el = [("R", rname.format(k=k), node(a), node(b), r) for k, (a, b, r) in enumerate(net.res)]
    for k, (a, b, v) in enumerate(net.caps):
        if b is None:
            el.append(("C", cname.format(k=k), node(a), "0", v))
        elif ccname is None:
            el.append(("C", cname.format(k=k), node(a), "0", miller * v))
        elif frozenset((a, b)) not in seen:
            seen.add(frozenset((a, b)))
            el.append(("C", ccname.format(k=k), node(a), node(b), v))
    return el


def pi(near, far, c_near, r, c_far, tag):
    """The π (O'Brien and Savarino 1989) between `near` and `far`: C_near (F), R (Ω), C_far (F)."""
    return [("C", f"Cpi{tag}_near", near, "0", c_near), ("R", f"Rpi{tag}", near, far, r),
            ("C", f"Cpi{tag}_far", far, "0", c_far)]


def cards(el):
    """Element tuples as SPICE lines (values at full precision)."""
    return [f"{name} {a} {b} {num(v)}" for _kind, name, a, b, v in el]
