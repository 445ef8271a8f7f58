"""The receiver cell from its own ngspice run: input capacitance (charge over the full swing ÷ swing)
and delay to its output against input transition, per input edge."""
from dataclasses import dataclass

import numpy as np

from . import deck
from ..errors import VewireError
from ..kit import conventions
from ..spice import runner

TRANSITIONS = tuple(np.geomspace(10e-12, 20e-9, 10))    # s: Liberty transitions at the receiver input


@dataclass
class Receiver:
    cin: dict          # input edge → F
    slews: np.ndarray  # s
    delay: dict        # input edge → array (s), delay from input to output threshold
    where: str

    def delay_at(self, edge, slew):
        """Receiver delay (s) for an input transition `slew` (s), interpolated in log slew."""
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise VewireError(self.where, f"far-end transition {slew:.4g} s outside the receiver's swept "
                                          f"{self.slews[0]:.4g}–{self.slews[-1]:.4g} s")
        return float(np.interp(np.log(slew), np.log(self.slews), self.delay[edge]))


def characterise(corner, rcv, cout, jobs=None):
    """Receiver from one deck sweeping the input transition."""
    h = corner.header
    d = deck.receiver(corner, rcv, list(TRANSITIONS), cout)
    rows = deck.rows(runner.run_one(d, jobs=jobs))
    out = Receiver({}, np.array(TRANSITIONS), {}, d.name)
    for e in deck.EDGES:
        r = [x for x in rows if x["edge"] == e]
        out.cin[e] = float(np.median([abs(x["q"]) for x in r])) / conventions.supply(h)
        out.delay[e] = np.array([x["trcv"] for x in r])
    return out
