"""Input pin capacitance from the charge the input source delivers over a full swing: C = Q / V.

rise_capacitance from the rising-input sweep, fall_capacitance from the falling one, taken at the
smallest load and averaged over the input transitions; capacitance is their mean.
"""
import numpy as np


def pin_capacitance(setup, rise, fall):
    """(capacitance, rise_capacitance, fall_capacitance) in F from the two delay Results of a pin."""
    cr = float(np.mean(rise.q_in[:, 0])) / setup.vdd
    cf = float(np.mean(-fall.q_in[:, 0])) / setup.vdd
    return 0.5 * (cr + cf), cr, cf
