"""Benchmark: `vewire.reduce.reduce_net` on 10⁵-node nets (a line and a mesh) must take < 1 s each.

Prints the time of the reduction alone (building the SPEF net in memory is not timed) and the ratio
to the 1 s budget; exits 1 if a case is over budget.
"""
import sys
import time

from vewire import spef
from vewire.reduce import reduce_net

BUDGET = 1.0


def mesh(side, r=10.0, c=1e-16):
    """A side×side grid of resistors, driver at one corner, load at the opposite one."""
    def n(i, j):
        return "drv:X" if (i, j) == (0, 0) else "rcv:A" if (i, j) == (side - 1, side - 1) else f"m:{i}_{j}"
    net = spef.Net("mesh", side * side * c, [spef.Conn("I", "drv:X", "O"), spef.Conn("I", "rcv:A", "I")])
    net.caps = [(n(i, j), None, c) for i in range(side) for j in range(side)]
    net.res = [(n(i, j), n(i + 1, j), r) for i in range(side - 1) for j in range(side)]
    net.res += [(n(i, j), n(i, j + 1), r) for i in range(side) for j in range(side - 1)]
    return net


def main():
    cases = {"line, 100000 segments": spef.uniform_line("line", 200e3, 0.2e-9, 10e-3, 100000).net(),
             "mesh, 317x317 nodes": mesh(317)}
    bad = 0
    for name, net in cases.items():
        t = time.perf_counter()
        rn, _mo, _aw = reduce_net(net)
        dt = time.perf_counter() - t
        bad += dt > BUDGET
        print(f"bench reduce {name}: {dt:.3f} s  ({dt / BUDGET:.2f} of the {BUDGET:g} s budget)  "
              f"pi C_near {rn.c2:.4g} F R {rn.r1:.4g} Ω C_far {rn.c1:.4g} F")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
