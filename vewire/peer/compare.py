"""vewire vs CharLib vs the kit: the same arcs on the same grid, % and ps differences, medians and worst.

Tables are compared point by point on the grid CharLib ran (a subset of the kit's own index points);
a point that is not on another file's axes is an error, never an interpolation.
"""
from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty

from . import config
from ..errors import VewireError
from ..kit import liberty

TABLES = liberty.TABLES


@dataclass
class CellTables:
    """One cell of a Liberty file: {(related_pin, pin): {table: liberty.Table (SI)}} and input caps (F)."""
    name: str
    arcs: dict
    capacitance: dict


def read_charlib(path, header):
    """CharLib's Liberty → {cell name (lower case): CellTables}, in SI with Liberty slews.

    CharLib's index_1 is its 0–100 % ramp time; it is mapped back with config.slew_from_ramp using
    the kit's `header`. Its tables carry no timing_sense and its rise/fall capacitances are zero.
    """
    try:
        lib = parse_liberty(open(path).read())
    except OSError as e:
        raise VewireError(path, f"cannot read CharLib Liberty ({e.strerror})") from None
    except Exception as e:
        raise VewireError(path, f"malformed CharLib Liberty: {str(e).splitlines()[0]}") from None

    def unit(key, base):
        v = lib.get_attribute(key)
        if v is None:
            raise VewireError(path, f"no {key}")
        return liberty.unit_scale(str(v).strip('"'), base)

    tu, cu = unit("time_unit", "s"), unit("capacitive_load_unit", "f")
    if lib.get_attribute("capacitive_load_unit") is None:
        raise VewireError(path, "no capacitive_load_unit")
    out = {}
    for g in lib.get_groups("cell"):
        name = str(g.args[0]).strip('"')
        arcs, caps = {}, {}
        for p in g.get_groups("pin"):
            pn = str(p.args[0]).strip('"')
            if str(p.get_attribute("direction")) == "input":
                caps[pn] = float(p.get_attribute("capacitance")) * cu
            for t in p.get_groups("timing"):
                tables = {}
                for tn in TABLES:
                    tg = t.get_groups(tn)
                    if not tg:
                        raise VewireError(path, f"{name} {pn}: timing has no {tn}")
                    tg = tg[0]
                    i1 = config.slew_from_ramp(np.array(tg.get_array("index_1")).ravel() * tu, header)
                    i2 = np.array(tg.get_array("index_2")).ravel() * cu
                    v = np.array(tg.get_array("values"), float).reshape(len(i1), len(i2)) * tu
                    if tn.endswith("transition"):
                        v = v / header.slew_derate_from_library
                    tables[tn] = liberty.Table(i1, i2, v)
                arcs[(str(t.get_attribute("related_pin")).strip('"'), pn)] = tables
        out[name.lower()] = CellTables(name, arcs, caps)
    return out


def kit_tables(cell):
    """liberty.Cell → CellTables (the kit's or vewire's Liberty read by vewire.kit.liberty)."""
    return CellTables(cell.name, {(a.related_pin, a.pin): a.tables for a in cell.arcs},
                      {p.name: p.capacitance for p in cell.inputs()})


def on_grid(table, slews, loads, where="<table>"):
    """Values of `table` at exactly the given index points (rtol 1e-4, the 6 digits CharLib writes)."""
    def idx(axis, pts, what):
        out = []
        for x in pts:
            k = np.nonzero(np.isclose(axis, x, rtol=1e-4, atol=0))[0]
            if not len(k):
                raise VewireError(where, f"{what} {x:.6g} is not an index point of the table")
            out.append(k[0])
        return out
    return table.values[np.ix_(idx(table.index_1, slews, "slew"), idx(table.index_2, loads, "load"))]


def difference(a, ref):
    """(% of ref, seconds) differences of a vs ref, arrays."""
    a, ref = np.asarray(a, float), np.asarray(ref, float)
    return (a - ref) / ref * 100.0, a - ref


@dataclass
class Stats:
    median_pct: float      # median |%|
    worst_pct: float       # signed % at the largest |%|
    worst_ps: float        # signed ps at the largest |ps|
    at: tuple              # (slew s, load F, table) of the worst |%|


def stats(pairs):
    """Stats over [(table name, slews, loads, a values, ref values)] of one arc."""
    pct, sec, at = [], [], []
    for tn, slews, loads, a, ref in pairs:
        p, s = difference(a, ref)
        pct.append(p.ravel())
        sec.append(s.ravel())
        at += [(sl, ld, tn) for sl in slews for ld in loads]
    pct, sec = np.concatenate(pct), np.concatenate(sec)
    i, j = int(np.argmax(np.abs(pct))), int(np.argmax(np.abs(sec)))
    return Stats(float(np.median(np.abs(pct))), float(pct[i]), float(sec[j] / 1e-12), at[i])


def arc_pairs(a, ref, slews, loads, where):
    """[(table, slews, loads, a values, ref values)] for the four timing tables of one arc."""
    return [(tn, slews, loads, on_grid(a[tn], slews, loads, where), on_grid(ref[tn], slews, loads, where))
            for tn in TABLES]


SMALL_PS = 5.0     # ps: a larger % at a smaller absolute difference is a near-zero value, not a model gap
LIMIT = 5.0        # %: differences above this get an explanation


def explain(vs_kit, agree=None, how="", agree_ps=None):
    """A reason for a tool-vs-kit difference above LIMIT, read from the measured stats.

    vs_kit: Stats of CharLib (or vewire) vs the kit; agree: |vewire − CharLib| in % on the same
    netlist and models (`how` says where it was measured), or None.
    """
    if abs(vs_kit.worst_pct) <= LIMIT:
        return ""
    slew, load, tn = vs_kit.at
    where = f"worst {vs_kit.worst_pct:+.0f} % at {tn}, slew {slew / 1e-12:.0f} ps, load {load / 1e-15:.3g} fF"
    if abs(vs_kit.worst_ps) < SMALL_PS:
        return f"{where}: only {vs_kit.worst_ps:+.1f} ps at most, a near-zero value"
    if agree is None:
        return where
    if agree <= LIMIT or (agree_ps is not None and abs(agree_ps) < SMALL_PS):
        within = f"{agree:.2g} %" + ("" if agree_ps is None else f" / {abs(agree_ps):.1f} ps")
        return (f"{where}; vewire and CharLib agree within {within} ({how}) on the same plain netlist "
                f"and models, so the gap is the netlist/model set behind the kit's tables, not the tool")
    return f"{where}; vewire and CharLib differ by {agree:.2g} % ({how}): measurement definitions differ"
