"""Moments of an RC net from its MNA matrices (sparse G and C, one LU factorisation).

The driver pin is driven by a unit source through R_S (or directly when R_S = 0). With
G v + s C v = b, the node-voltage moments are m_0 = G⁻¹b, m_k = −G⁻¹ C m_(k−1), so
H(s) = Σ m_k s^k at every node. Coupling capacitors are grounded, scaled by a Miller factor.
A mesh works as well as a tree: nothing here walks the topology.
"""
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sps
from scipy.sparse.linalg import splu

from ..errors import VewireError


@dataclass
class Network:
    """Node names, the driver's index, sparse G (S) and diagonal C (F) over all nodes."""
    nodes: list
    index: dict
    driver: int
    g: sps.csc_matrix
    c: np.ndarray


def network(net, miller=1.0, cl=0.0):
    """spef.Net → Network. `cl`: F added at each load pin (a number or {pin: F})."""
    index = {}

    def at(name):
        k = index.get(name)
        if k is None:
            k = index[name] = len(index)
        return k

    try:
        drv = at(net.driver())
    except ValueError as e:
        raise VewireError(net.name, str(e)) from None
    a = np.fromiter((at(x) for x, _y, _r in net.res), int, len(net.res))
    b = np.fromiter((at(y) for _x, y, _r in net.res), int, len(net.res))
    r = np.fromiter((v for _x, _y, v in net.res), float, len(net.res))
    if np.any(r <= 0):
        raise VewireError(net.name, f"resistor with value {r[r <= 0][0]:.4g} Ω (must be > 0)")
    cnode = np.fromiter((at(x) for x, _y, _v in net.caps), int, len(net.caps))
    cval = np.fromiter((v if y is None else miller * v for _x, y, v in net.caps), float, len(net.caps))
    for pin in net.loads():
        at(pin)
    n = len(index)
    c = np.bincount(cnode, cval, minlength=n)
    loads = cl if isinstance(cl, dict) else {p: cl for p in net.loads()}
    for pin, v in loads.items():
        if pin not in index:
            raise VewireError(net.name, f"load pin '{pin}' is not a node of the net")
        c[index[pin]] += v
    gval = 1.0 / r
    g = sps.coo_matrix((np.concatenate([gval, gval, -gval, -gval]),
                        (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))), shape=(n, n)).tocsc()
    return Network(list(index), index, drv, g, c)


def node_moments(nw, rs=0.0, order=4, name="<net>"):
    """Voltage moments m_0 … m_order at every node, array (order+1, n), for a unit step source."""
    n = len(nw.nodes)
    d = nw.driver
    if rs > 0:
        free = np.arange(n)
        g = nw.g + sps.csc_matrix(([1.0 / rs], ([d], [d])), shape=(n, n))
        b = np.zeros(n)
        b[d] = 1.0 / rs
        cf = nw.c
    else:                                   # driver node held at the source voltage
        free = np.delete(np.arange(n), d)
        g = nw.g[free][:, free]
        b = -np.asarray(nw.g[free][:, [d]].todense()).ravel()
        cf = nw.c[free]
    m = np.zeros((order + 1, n))
    if len(free) == 0:
        m[0, d] = 1.0
        return m
    try:
        lu = splu(sps.csc_matrix(g), permc_spec="MMD_AT_PLUS_A")   # G is symmetric
    except RuntimeError as e:
        raise VewireError(name, f"conductance matrix is singular ({e}): a node has no resistive path "
                                "to the driver") from None
    x = lu.solve(b)
    if not np.all(np.isfinite(x)):
        raise VewireError(name, "conductance matrix is singular: a node has no resistive path to the driver")
    m[0, free] = x
    if rs <= 0:
        m[0, d] = 1.0
    for k in range(1, order + 1):
        # with R_S = 0 the driver's own C draws its current from the ideal source only (C is diagonal)
        m[k, free] = -lu.solve(cf * m[k - 1, free])
    return m


@dataclass
class Moments:
    """Transfer moments m_k (s^k) from the source to every node; `y` the driving-point admittance
    moments y_1 … y_order (Y(s) = Σ y_k s^k, F·s^(k−1)) seen from the driver pin with R_S excluded."""
    net: str
    driver: str
    loads: list
    nodes: list
    m: np.ndarray            # (order+1, n)
    y: np.ndarray            # (order,) y_1 … y_order
    index: dict

    def at(self, pin):
        """m_0 … m_order at a node."""
        return self.m[:, self.index[pin]]


def moments(net, miller=1.0, order=4, rs=0.0, cl=0.0):
    """Moments of a spef.Net: at every node (driver pin, load pins, internal nodes) for a unit step
    through `rs` (Ω), and the driving-point admittance moments. `cl` (F, number or {pin: F}) is added at
    the load pins; coupling C counts as `miller` × C to ground."""
    nw = network(net, miller, cl)
    m = node_moments(nw, rs, order, net.name)
    m0 = m if rs == 0 else node_moments(nw, 0.0, order, net.name)
    y = m0[:order] @ nw.c             # y_(k+1) = Σ_i C_i m_k,i with the driver pin held
    return Moments(net.name, nw.nodes[nw.driver], net.loads(), nw.nodes, m, y, nw.index)
