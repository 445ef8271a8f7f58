"""PRBS data and its piecewise-linear input waveform."""
import numpy as np

from ..spice.deck import num


def prbs7(n, offset=0):
    """n bits of the PRBS7 sequence x^7 + x^6 + 1 (period 127) starting `offset` bits in."""
    state, seq = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        seq.append(bit)
    return np.array([seq[(offset + i) % 127] for i in range(n)])


def pwl(bits, ui, t_on, edge, v1):
    """`PWL(...)` text (`DC` for constant bits): level bits[i]·v1 from t_on + i·ui, each change a linear ramp of `edge` s."""
    if len(set(bits.tolist())) == 1:
        return f"DC {num(bits[0] * v1)}"
    pts = [(0.0, bits[0] * v1)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = t_on + i * ui
            pts += [(t, bits[i - 1] * v1), (t + edge, bits[i] * v1)]
    return "PWL(" + " ".join(f"{num(t)} {num(v)}" for t, v in pts) + ")"
