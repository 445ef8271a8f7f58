"""A reduced net (`*R_NET`) from a detailed one: π at the driver pin, Elmore and AWE-2 poles per load.

Values are those of the wire alone (R_S = 0, no pin capacitance): the timer adds the driver and the
load pins' capacitance itself. A load whose AWE-2 model failed its check gets `*RC` only.
"""
import numpy as np

from .. import spef
from ..errors import VewireError
from .awe import awe2
from .elmore import elmore
from .mna import Solver, network
from .pi_obrien_savarino import pi_model


def net_solver(net, miller=1.0):
    """The net's mna.Solver (one factorisation for every R_S and C_L), after checking it has a driver and loads."""
    try:
        pins = net.loads()
    except ValueError:
        raise VewireError(net.name, "no driver in *CONN: nothing to reduce (name a net with --net)") from None
    if not pins:
        raise VewireError(net.name, "no load pin in *CONN: nothing to reduce (name a net with --net)")
    return Solver(network(net, miller), 4, net.name)


def reduce_net(net, miller=1.0, cell="", poles=True, solver=None):
    """spef.Net → (spef.RNet, Moments, Awe2) with the reduced models of the bare net (`solver`: the net's
    Solver at this Miller factor, if one exists already)."""
    mo = (solver or net_solver(net, miller)).moments()
    c_near, r, c_far = pi_model(mo.y, net.name)
    mload = np.stack([mo.at(p) for p in mo.loads], axis=1)
    td = elmore(mload)
    aw = awe2(mload)
    loads = []
    for j, pin in enumerate(mo.loads):
        ok = poles and aw.ok[j]
        loads.append(spef.Load(pin, float(td[j]), [complex(p) for p in aw.poles[j]] if ok else [],
                               [complex(k) for k in aw.residues[j]] if ok else []))
    rn = spef.RNet(net.name, float(mo.y[0]), mo.driver, cell, float(c_near), float(r), float(c_far), loads)
    return rn, mo, aw


def reduced_spef(sp, rnets):
    """The Spef `sp` with its *D_NETs replaced by the reduced nets `rnets` (header, units, name map, ports kept)."""
    return spef.Spef(design=sp.design, header=dict(sp.header), units=dict(sp.units), name_map=dict(sp.name_map),
                     ports=list(sp.ports), rnets=rnets)
