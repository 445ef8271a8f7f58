"""Everything `vewire line` reports about one terminated line (Mensink et al., JSSC 2010, eq. 6):
H(f), bandwidth, step responses along the line and eye height against data rate. SI units."""
import numpy as np

from . import eye
from . import line as L


def frequency_grid(f0, f1, per_decade):
    """Log-spaced frequencies f0 … f1 (Hz), `per_decade` points per decade (at least 2 points)."""
    return np.geomspace(f0, f1, max(2, int(round(np.log10(f1 / f0) * per_decade)) + 1))


def rate_grid(r0, r1, count):
    """`count` log-spaced data rates r0 … r1 (bit/s)."""
    return np.geomspace(r0, r1, count)


def evaluate(ln, zs, zl, zpos, f, rates, prbs_order, height):
    """All numbers of `vewire line` as a dict (SI): H on the grid f (Hz), DC gain, −3 dB bandwidth, unit-step
    responses at positions zpos (z/l) with their 50 % delay and slews (`_v` the waveform on `time`), and the
    worst-case and PRBS eye heights (V for a 1 V step) at `rates` with the highest rate keeping `height`."""
    h = L.transfer(2j * np.pi * f, ln, zs, zl)
    stop = max(L.settle_time(ln, zs, zl, z) for z in zpos)
    t = np.linspace(0, stop, 8193)
    steps = []
    for z in zpos:
        v = L.response(t, ln, zs, zl, L.step(), z)
        final = L.dc_gain(ln, zs, zl, z)
        steps.append({"z": z, "final": final, **L.measure(t, v, final, f"step at z={z:g}"), "_v": v})
    y = steps[zpos.index(1.0)]["_v"] if 1.0 in zpos else L.response(t, ln, zs, zl, L.step(), 1.0)
    worst, prbs_h = eye.sweep(t, y, rates, prbs_order)
    return {"dc_gain": L.dc_gain(ln, zs, zl), "f3db": L.bandwidth(ln, zs, zl),
            "frequency": f, "H": h, "H_mag_db": 20 * np.log10(np.abs(h)), "H_phase_deg": np.degrees(np.unwrap(np.angle(h))),
            "time": t, "step": steps,
            "eye": {"rate": rates, "worst_case": worst, "prbs": prbs_h, "prbs_order": prbs_order, "min_eye": height,
                    "max_rate_worst_case": eye.max_rate(t, y, rates, height),
                    "max_rate_prbs": eye.max_rate(t, y, rates, height,
                                                  lambda t_, y_, r: eye.prbs_eye(t_, y_, r, prbs_order))}}
