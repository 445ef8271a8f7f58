"""Moments of an RC net from its MNA matrices (sparse G and C, one LU factorisation per net).

The driver pin is driven by a unit source through R_S (or directly when R_S = 0). With
G v + s C v = b, the node-voltage moments are m_0 = G⁻¹b, m_k = −G⁻¹ C m_(k−1), so
H(s) = Σ m_k s^k at every node. Coupling capacitors are grounded, scaled by a Miller factor.
A mesh works as well as a tree: nothing here walks the topology. `Solver` factorises G once (pin
held) and gives every (R_S, C_L) from it.
"""
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sps
from scipy.sparse.linalg import splu

from .. import spef
from ..errors import VewireError


class NodeIndex(dict):
    """Node name → position in `nodes`: the pins at once, every other node on the first lookup of one."""

    def __init__(self, nodes, pins):
        super().__init__((p, nodes.index(p)) for p in pins)
        self.nodes = nodes

    def __missing__(self, name):
        if len(self) < len(self.nodes):
            self.update(zip(self.nodes, range(len(self.nodes))))
            if name in self:
                return self[name]
        raise KeyError(name)


@dataclass
class Network:
    """The net's own nodes, the driver's index, the load pins' indices, sparse G (S) and diagonal C (F,
    coupling C × Miller, no pin C) over all nodes."""
    nodes: list
    index: dict
    driver: int
    loads: list
    load_idx: np.ndarray
    g: sps.csc_matrix
    c: np.ndarray


def network(net, miller=1.0):
    """spef.Net → Network, from its arrays (no Python loop over elements)."""
    rc = net.arrays()
    try:
        drv = net.driver()
    except ValueError as e:
        raise VewireError(net.name, str(e)) from None
    if np.any(rc.res_v <= 0):
        raise VewireError(net.name, f"resistor with value {rc.res_v[rc.res_v <= 0][0]:.4g} Ω (must be > 0)")
    loads = net.loads()
    pins = list(dict.fromkeys([drv] + loads))
    # the net's nodes: resistor ends, capacitor near ends and the pins (a coupling capacitor's far end
    # is a node of another net); numbered in the arrays' order, the pins not among them appended
    own = np.zeros(len(rc.nodes), bool)
    own[rc.res_a] = own[rc.res_b] = own[rc.cap_a] = True
    at = {p: spef.position(rc.nodes, p) for p in pins}
    own[[k for k in at.values() if k is not None]] = True
    new = np.cumsum(own) - 1
    nodes = list(rc.nodes) if own.all() else [name for name, o in zip(rc.nodes, own.tolist()) if o]
    nodes += [p for p in pins if at[p] is None]
    index = NodeIndex(nodes, pins)
    n = len(nodes)
    a, b = new[rc.res_a], new[rc.res_b]
    c = np.bincount(new[rc.cap_a], np.where(rc.cap_b < 0, rc.cap_v, miller * rc.cap_v), minlength=n)
    gv = 1.0 / rc.res_v
    g = sps.csc_matrix((np.concatenate([gv, gv, -gv, -gv]),
                        (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))), shape=(n, n))
    return Network(nodes, index, index[drv], loads, np.array([index[p] for p in loads], int), g, c)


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


class Solver:
    """One sparse LU of a Network's G with the driver pin held, reused for every source resistance and
    load capacitance.

    Pin held (R_S = 0): G_ff m_0 = b, G_ff m_k = −C_f m_(k−1), C with C_L added at the load pins.
    Behind R_S the pin sees the divider V_pin = V_s / (1 + R_S·Y(s)), Y(s) = Σ_(k≥1) y_k s^k the
    held pin's admittance (y_k = Σ_i C_i m_(k−1),i), so every node's transfer is H_0(s) / (1 + R_S·Y(s)):
    its moments are a series product, with no further solve."""

    def __init__(self, nw, order=4, name="<net>"):
        self.nw, self.order, self.name = nw, order, name
        n, d = len(nw.nodes), nw.driver
        self.free = np.delete(np.arange(n), d)
        self._held = {}
        if len(self.free) == 0:
            self.lu = None
            return
        g = nw.g[self.free]
        try:
            self.lu = splu(sps.csc_matrix(g[:, self.free]), permc_spec="MMD_AT_PLUS_A")   # G is symmetric
        except RuntimeError as e:
            raise VewireError(name, f"conductance matrix is singular ({e}): a node has no resistive path "
                                    "to the driver") from None
        self.x0 = self.lu.solve(-np.asarray(g[:, [d]].todense()).ravel())
        if not np.all(np.isfinite(self.x0)):
            raise VewireError(name, "conductance matrix is singular: a node has no resistive path to the driver")

    def held(self, cl=0.0):
        """(m (order+1, n), y (order,)) with the driver pin held and `cl` F (number or {pin: F}) at the load pins."""
        k = tuple(sorted(cl.items())) if isinstance(cl, dict) else cl
        if k not in self._held:
            nw = self.nw
            c = nw.c.copy()
            for pin, v in (cl.items() if isinstance(cl, dict) else zip(nw.loads, [cl] * len(nw.loads))):
                try:
                    c[nw.index[pin]] += v
                except KeyError:
                    raise VewireError(self.name, f"load pin '{pin}' is not a node of the net") from None
            m = np.zeros((self.order + 1, len(nw.nodes)))
            m[0, nw.driver] = 1.0
            if self.lu is not None:
                m[0, self.free] = self.x0
                cf = c[self.free]
                for j in range(1, self.order + 1):
                    # the driver's own C draws its current from the ideal source only (C is diagonal)
                    m[j, self.free] = -self.lu.solve(cf * m[j - 1, self.free])
            self._held[k] = (m, m[:self.order] @ c)
        return self._held[k]

    def moments(self, rs=0.0, cl=0.0):
        """Moments for a unit step behind `rs` Ω with `cl` F at the load pins."""
        m0, y = self.held(cl)
        m = m0
        if rs > 0:
            q = np.zeros(self.order + 1)          # series of 1 / (1 + rs·Y(s))
            q[0] = 1.0
            for k in range(1, self.order + 1):
                q[k] = -rs * sum(y[j - 1] * q[k - j] for j in range(1, k + 1))
            m = np.array([sum(q[k - j] * m0[j] for j in range(k + 1)) for k in range(self.order + 1)])
        nw = self.nw
        return Moments(self.name, nw.nodes[nw.driver], nw.loads, nw.nodes, m, y, nw.index)


def moments(net, miller=1.0, order=4, rs=0.0, cl=0.0):
    """Moments of a spef.Net: at every node (driver pin, load pins, internal nodes) for a unit step
    through `rs` (Ω), and the driving-point admittance moments. `cl` (F, number or {pin: F}) is added at
    the load pins; coupling C counts as `miller` × C to ground. Many (rs, cl): use one Solver."""
    return Solver(network(net, miller), order, net.name).moments(rs, cl)
