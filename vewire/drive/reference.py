"""The transistor-level reference of one driver–wire–receiver path: ngspice on the converged ladder.

Times are from the input's delay threshold; slews are Liberty transitions (measured threshold
span ÷ slew_derate_from_library). `wire` is far-end minus driver-output delay.
"""
from . import deck, ladder
from ..kit import conventions
from ..spice import runner

COUT = 5e-15      # F on the receiver's output (stated fixed load, the same in every run)


def measured(h, row):
    """A deck row → SI quantities of one input edge."""
    tt = conventions.table_transition
    return {"tdrv": row["tdrv"], "sdrv": tt(h, row["sdrv"]), "tfar": row["tfar"], "sfar": tt(h, row["sfar"]),
            "wire": row["tfar"] - row["tdrv"], "trcv": row["trcv"], "rcv": row["trcv"] - row["tfar"],
            "q": row["q"]}


def run(corner, drv, rcv, line, transition, cout=COUT, counts=ladder.COUNTS, jobs=None):
    """{edge: {count, change, tdrv, sdrv, tfar, sfar, wire, trcv, rcv, q}} at the converged count."""
    h = corner.header
    d = deck.path(corner, drv, rcv, line.R, line.C, counts, transition, cout)
    rows = deck.rows(runner.run_one(d, jobs=jobs))
    by = {(r["edge"], int(r["n"])): r for r in rows}
    out = {}
    for e in deck.EDGES:
        n, change = ladder.converged({k: by[(e, k)]["tfar"] for k in counts}, d.name)
        out[e] = {"count": n, "change": change, **measured(h, by[(e, n)])}
    return out
