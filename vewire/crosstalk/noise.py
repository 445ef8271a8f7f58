"""Victim noise on a twisted differential bus: the victim pair held (p low, n high), every other
pair switching with its own stretch of PRBS7 (p = data, n = its complement) through lpflow
drivers; and the single-ended case of the same footprint (every wire its own PRBS7, the victim
wire held low). Noise is the largest excursion of the victim's differential (v_p − v_n) and
common-mode ((v_p + v_n)/2) voltage at the receiver inputs from their held levels, in V and in %
of the supply (the differential level |v_p − v_n| of a settled pair)."""
from pathlib import Path

import numpy as np

from ..errors import VewireError
from ..kit import conventions
from ..kit import corner as kcorner
from ..extract import bus
from ..spice import runner
from . import deck, prbs

DRIVER = "lpflow_clkbufkapwr_4"
RECEIVER = "lpflow_clkbufkapwr_1"
EDGE = 50e-12           # s: 0–100 % ramp of the ideal PRBS inputs at the drivers
OFFSET = 37             # bits between the PRBS7 stretches of successive aggressors
SETTLE = 2e-9           # s: held inputs settle before the aggressors' first bit


def inputs(nets, victim, mode, rate, nbits, v1):
    """{net: PWL text} for the signal nets: victim p held low (and n high in 'diff' mode); every
    other wire its own PRBS7 stretch, except in 'diff' mode where n<k> is the complement of p<k>."""
    held = {f"p{victim}": 0} | ({f"n{victim}": 1} if mode == "diff" else {})
    bits, k = {}, 0
    for n in nets:
        if n in held:
            bits[n] = np.full(nbits, held[n])
        elif mode == "diff" and n[0] == "n":
            bits[n] = 1 - bits[f"p{n[1:]}"]
        else:
            bits[n] = prbs.prbs7(nbits, OFFSET * k)
            k += 1
    return {n: prbs.pwl(b, 1.0 / rate, SETTLE, EDGE, v1) for n, b in bits.items()}


def case_deck(result, victim, mode, rate, nbits, per_mm, corner):
    """One deck: mode 'diff' (pairs) or 'single' (every wire single-ended, victim p<victim>)."""
    if not 0 <= victim < result["pairs"]:
        raise VewireError(result["layout"], f"victim pair {victim} not in 0…{result['pairs'] - 1}")
    sp = bus.to_spef(result, per_mm)
    v1 = conventions.supply(corner.header)
    sig = [n for n in result["nets"] if n not in bus.SHIELDS]
    src = inputs(sig, victim, mode, rate, nbits, v1)
    stop = SETTLE + (nbits + 2) / rate
    name = f"xtalk_{Path(result['layout']).stem}_{mode}_v{victim}_s{per_mm:g}"
    return deck.build(name, sp, src, f"p{victim}", f"n{victim}" if mode == "diff" else None, corner,
                      DRIVER, RECEIVER, SETTLE, 1.0 / rate / 50, stop)


def measure(run, corner):
    """Noise numbers of a finished deck (V, and % of VDD)."""
    m = run.meas("vd0", "vc0", "vd_max", "vd_min", "vc_max", "vc_min")
    v1 = conventions.supply(corner.header)
    dn = max(m["vd_max"] - m["vd0"], m["vd0"] - m["vd_min"])
    cn = max(m["vc_max"] - m["vc0"], m["vc0"] - m["vc_min"])
    return {**m, "diff_noise_V": dn, "cm_noise_V": cn, "diff_noise_pct": 100 * dn / v1,
            "cm_noise_pct": 100 * cn / v1, "vdd_V": v1}


def study(mags, victim=1, rate=1e9, nbits=64, per_mm=4, corner=None, rc_corner="nom", jobs=None, waves=False):
    """Per layout: extraction, 'diff' noise; for untwisted layouts also 'single'. Returns
    {layout stem: {"extraction": …, "diff": {…}, "single": {…}?}} (waves: add t, vd, vc arrays)."""
    todo, out = [], {}
    corner = kcorner.default(corner)
    for mag in mags:
        r = bus.extract_bus(mag, rc_corner)
        out[Path(mag).stem] = {"extraction": r}
        modes = ("diff", "single") if not any(r["twists"]) else ("diff",)
        todo += [(Path(mag).stem, m, case_deck(r, victim, m, rate, nbits, per_mm, corner)) for m in modes]
    runs = runner.run([d for _s, _m, d in todo], jobs=jobs, label="crosstalk")
    for (stem, mode, _d), run in zip(todo, runs):
        res = measure(run, corner)
        if waves:
            w = run.raw()
            res.update(t=w["time"], vd=w["v(vd)"], vc=w["v(vc)"])
        out[stem][mode] = res
    return out


def convergence(mags, densities, done=None, done_per_mm=None, **kw):
    """Differential noise (% VDD) of the same study at other ladder densities (π-sections per mm):
    {per_mm: {layout stem: {mode: diff_noise_pct}}}; `done` (the study already run at `done_per_mm`) is
    reused for that density. `kw`: study's victim, rate, nbits, corner, jobs."""
    conv = {}
    for pm in densities:
        r = done if pm == done_per_mm and done is not None else study(mags, per_mm=pm, **kw)
        conv[pm] = {k: {m: e[m]["diff_noise_pct"] for m in ("diff", "single") if m in e} for k, e in r.items()}
    return conv
