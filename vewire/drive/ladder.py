"""The distributed wire as a ladder of π sections, and the segment count at which it has converged.

The SPEF net is taken as the uniform line of vewire.wire.line.line_from_spef: R = R'·l the
driver-to-load path resistance, C = C'·l all its capacitance (coupling grounded: quiet neighbours). The count is doubled
until the far-end 50 % delay changes by less than `TOL`.
"""
from ..errors import VewireError
from ..spice.deck import num

TOL = 0.005                       # the criterion: < 0.5 % change of the far-end 50 % delay
COUNTS = (2, 4, 8, 16, 32, 64)    # all simulated in one deck


def sections(tag, a, b, r, c, n):
    """SPICE lines of n π sections between nodes a and b (total R Ω, total C F)."""
    nodes = [a] + [f"w_{tag}_{k}" for k in range(1, n)] + [b]
    lines = []
    for k in range(n):
        lines.append(f"R_{tag}_{k} {nodes[k]} {nodes[k + 1]} {num(r / n)}")
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, n) else 1.0
        lines.append(f"C_{tag}_{k} {node} 0 {num(share * c / n)}")
    return lines


def converged(delays, deck="<deck>"):
    """delays: {count: far-end 50 % delay}. Returns (count, last relative change) of the first
    count whose delay differs from the previous (half) count's by less than TOL."""
    counts = sorted(delays)
    for prev, n in zip(counts, counts[1:]):
        change = abs(delays[n] - delays[prev]) / abs(delays[n])
        if change < TOL:
            return n, change
    raise VewireError(deck, f"ladder did not converge to {TOL:.1%} up to {counts[-1]} segments "
                            f"(last change {change:.2%})")
