"""Elmore delay: the first moment of the impulse response, T_D = −m_1/m_0 (s).

W. C. Elmore, "The transient response of damped linear networks with particular regard to wideband
amplifiers", J. Applied Physics 19(1):55–63, 1948."""
import numpy as np

LN2 = float(np.log(2.0))


def elmore(m):
    """T_D (s) from moments m (array (K≥2, …) with m_0 first): −m_1/m_0."""
    m = np.asarray(m, float)
    return -m[1] / m[0]


def elmore50(m):
    """ln 2 · T_D (s): the 50 % delay of a single-pole response with the Elmore time constant."""
    return LN2 * elmore(m)
