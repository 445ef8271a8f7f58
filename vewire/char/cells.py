"""Characterise catalogue cells: plan every deck, run them in parallel, assemble Liberty Cells (SI).

The result is a list of `vewire.kit.liberty.Cell` (the same type the kit's reader returns), so the
writer, the comparison and the planted faults all work on one representation.
"""
import re
from dataclasses import replace

from . import arcs, capacitance, delay, power
from .. import cache
from ..errors import VewireError
from ..kit import catalogue, liberty, netlist, paths
from ..spice import runner


def lef_area(name):
    """Cell area in µm² from the kit's LEF `SIZE w BY h` of the MACRO."""
    path = paths.lef()
    text = path.read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise VewireError(path, f"no MACRO {name} with SIZE")
    return float(m.group(1)) * float(m.group(2))


def _table(sweep, values):
    return liberty.Table(sweep.index_1, sweep.index_2, values)


def assemble(setup, entry, results, leak):
    """A liberty.Cell from a catalogue entry, its delay Results (all sweeps) and leakage states."""
    kit = entry.cell
    by = {(r.sweep.arc.related_pin, r.sweep.in_edge): r for r in results}
    pins = {}
    for p in kit.inputs():
        c, cr, cf = capacitance.pin_capacitance(setup, by[(p.name, "rise")], by[(p.name, "fall")])
        pins[p.name] = liberty.Pin(p.name, "input", None, c, cr, cf, None, None,
                                   p.related_power_pin, p.related_ground_pin)
    out_arcs = []
    for a in entry.arcs:
        tables, pw = {}, {}
        for edge in arcs.EDGES:
            r = by[(a.related_pin, edge)]
            o = r.sweep.out_edge
            tables[f"cell_{o}"] = _table(r.sweep, r.delay)
            tables[f"{o}_transition"] = _table(r.sweep, r.transition)
            pw[f"{o}_power"] = _table(r.sweep, power.internal_energy(setup, r))
        out_arcs.append(liberty.Arc(a.pin, a.related_pin, a.derived_sense, "combinational", tables, pw))
    for p in kit.outputs():
        loads = [a.tables["cell_rise"].index_2[-1] for a in out_arcs if a.pin == p.name]
        pins[p.name] = liberty.Pin(p.name, "output", p.function, None, None, None, max(loads), None,
                                   p.related_power_pin, p.related_ground_pin)
    return liberty.Cell(entry.name, lef_area(entry.name), pins, dict(kit.pg_pins), out_arcs, leak, kit.footprint)


def override_netlist(names, subckts):
    """A netlist file (in the cache) with the kit subckts of `names`, `subckts` replacing some."""
    text = "".join((subckts.get(n) or netlist.subckt(n)).text.rstrip() + "\n\n" for n in names)
    return str(cache.put_text("netlists", "cells.spice", text))


def characterise(setup, names, jobs=None, max_load=None, subckts=None, index="kit"):
    """liberty.Cells for catalogue cell names. `subckts`: {cell: netlist.Subckt} overrides (faults);
    `index`: "kit" axes or "dense" (arcs.INDEX).

    Every deck runs through the runner; any failure raises before anything is returned.
    """
    entries = [catalogue.entry(n, setup.corner) for n in names]
    if subckts:
        setup = replace(setup, netlist=override_netlist([e.name for e in entries], subckts))
    plan = [(e, arcs.sweeps(e, max_load, index)) for e in entries]
    decks = [delay.deck(setup, s) for _e, ss in plan for s in ss]
    decks += [power.leakage_deck(setup, e) for e in entries]
    inputs = [power.input_sweeps(e, index) for e in entries]
    decks += [power.input_deck(setup, s) for ss in inputs for s in ss]
    runs = runner.run(decks, jobs, label="char decks")
    cells, i = [], 0
    for e, ss in plan:
        results = [delay.result(setup, s, r) for s, r in zip(ss, runs[i:i + len(ss)])]
        i += len(ss)
        cells.append((e, results))
    leak, i = runs[i:i + len(entries)], i + len(entries)
    out = []
    for (e, results), lrun, ss in zip(cells, leak, inputs):
        c = assemble(setup, e, results, power.leakage(setup, e, lrun))
        c.pins = power.input_pins(setup, e, ss, runs[i:i + len(ss)], c.pins)
        i += len(ss)
        out.append(c)
    return out

