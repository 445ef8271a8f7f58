"""Planted fault for `--verify`: a distributed net collapsed into a one-segment π."""
import copy

from ..errors import VewireError
from .verify import chain


def one_segment_pi(sp, name=None):
    """A copy of Spef `sp` whose two-pin chain net (named, or the only one) is one resistor with its
    total R; every capacitor moves to the end (driver or load pin) nearer to it along the path's R."""
    out = copy.deepcopy(sp)
    net = out.net(name)
    if not chain(net):
        raise VewireError(net.name, "one_segment_pi needs a two-pin unbranched net")
    drv, load = net.driver(), net.loads()[0]
    nxt = {}
    for a, b, r in net.res:
        nxt.setdefault(a, []).append((b, r))
        nxt.setdefault(b, []).append((a, r))
    pos, prev, node, total = {drv: 0.0}, None, drv, 0.0
    while node != load:
        (node2, r), = [(b, r) for b, r in nxt[node] if b != prev]
        total += r
        prev, node = node, node2
        pos[node] = total
    net.caps = [(drv if pos[a] <= total / 2 else load, b, v) for a, b, v in net.caps]
    net.res = [(drv, load, total)]
    return out
