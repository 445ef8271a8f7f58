"""O'Brien–Savarino π model of a driving-point admittance Y(s) = y_1 s + y_2 s² + y_3 s³ + …

P. R. O'Brien and T. L. Savarino, "Modeling the driving-point characteristic of resistive
interconnect for accurate delay estimation", Proc. IEEE ICCAD 1989, pp. 512–515.

C_far = y_2²/y_3, R = −y_3²/y_2³, C_near = y_1 − y_2²/y_3, so C_near + C_far = y_1 = total C.
"""
import numpy as np

from ..errors import VewireError


def pi_model(y, name="<net>"):
    """(c_near F, r Ω, c_far F) from admittance moments y = (y_1, y_2, y_3, …) (arrays allowed)."""
    y1, y2, y3 = (np.asarray(v, float) for v in y[:3])
    if np.any(y2 > 0) or np.any(y3 < 0):
        raise VewireError(name, f"admittance moments y2={y2} y3={y3} are not those of an RC network")
    with np.errstate(divide="ignore", invalid="ignore"):
        c_far = np.where(y3 > 0, y2 ** 2 / np.where(y3 > 0, y3, 1.0), 0.0)
        r = np.where(y2 < 0, -y3 ** 2 / np.where(y2 < 0, y2, -1.0) ** 3, 0.0)
    return y1 - c_far, r, c_far
