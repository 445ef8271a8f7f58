"""The segment count at which the π-section ladder of the distributed wire (vewire.spice.rc) has converged.

The SPEF net is taken as the uniform line of vewire.wire.line.line_from_spef: R = R'·l the
driver-to-load path resistance, C = C'·l all its capacitance (coupling grounded: quiet neighbours). The count is doubled
until the far-end 50 % delay changes by less than `TOL`.
"""
from ..errors import VewireError

TOL = 0.005                       # the criterion: < 0.5 % change of the far-end 50 % delay
COUNTS = (2, 4, 8, 16, 32, 64)    # all simulated in one deck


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
