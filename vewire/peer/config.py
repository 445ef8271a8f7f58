"""CharLib's configuration generated from vewire's catalogue and a corner.

Everything comes from the kit: supply, temperature and thresholds from the corner's Liberty header,
the slew and load axes from the kit's own tables for the cell (a subset of their points when asked),
the model file is vewire's trimmed FET-only file (vewire.kit.models.trimmed), the same vewire uses.
CharLib reads YAML; JSON is YAML, so the file is written with the json module.

CharLib's input ramp spans 0–100 % of the supply over its `slew` value, while a Liberty slew is the
(upper − lower) threshold time divided by slew_derate_from_library, so the ramp handed to CharLib is
slew · derate / (upper − lower).
"""
import json
import re
import shutil

import numpy as np

from . import wrapper
from ..errors import VewireError
from ..fileio import write_text
from ..kit import catalogue, conventions, function, liberty, models, paths

VDD, VSS = "VPWR", "VGND"


def ramp_from_slew(slew, header, edge="rise"):
    """Liberty slew (s) → 0–100 % ramp time (s) of CharLib's PWL source."""
    return conventions.ramp_time(header, edge, slew)


def slew_from_ramp(ramp, header, edge="rise"):
    """CharLib's 0–100 % ramp time (s) → Liberty slew (s)."""
    return conventions.slew_from_ramp(header, edge, ramp)


def charlib_function(expr, inputs):
    """Liberty function → CharLib's syntax: no spaces, every `!x` in parentheses (`A&(!SLEEP)`).
    The result is checked against the Liberty function on its whole truth table."""
    out = re.sub(r"!\s*(\w+)", r"(!\1)", re.sub(r"\s+", "", expr))
    for values, _when in function.when_states(inputs):
        if function.evaluate(out, values) != function.evaluate(expr, values):
            raise VewireError("<function>", f"'{expr}' → '{out}' changes the function at {values}")
    return out


def pick(axis, points):
    """`points` values of an index axis, evenly spread by position, ends included (all if None)."""
    axis = np.asarray(axis)
    if points is None or points >= len(axis):
        return axis
    return axis[np.unique(np.round(np.linspace(0, len(axis) - 1, points)).astype(int))]


def axes(entry, points=None):
    """(slews s, loads F) of the kit's tables of a cell; every arc must share them."""
    first = entry.cell.arcs[0].tables["cell_rise"]
    for a in entry.cell.arcs:
        for t in a.tables.values():
            if not (np.array_equal(t.index_1, first.index_1) and np.array_equal(t.index_2, first.index_2)):
                raise VewireError(entry.name, f"arc {a.related_pin}→{a.pin} has other index axes")
    return pick(first.index_1, points), pick(first.index_2, points)


def _unit(header, key, symbol):
    """'1ns' → 'ns' (CharLib takes a prefixed unit with no number)."""
    text = header.unit_text[key]
    m = re.fullmatch(rf"1\s*([kmunpf]?){symbol}", text.strip(), re.I)
    if not m:
        raise VewireError(header.name, f"{key} '{text}' is not 1 prefixed {symbol} (CharLib cannot express it)")
    return m.group(1) + symbol


def build(cells, corner, workdir, points=None):
    """Write CharLib's config (charlib.yml) and one wrapper netlist per cell into `workdir`.

    Returns {"config": path, "cells": {kit name: {"slews": s, "loads": F}}}.
    """
    header = corner.header
    t = header.thresholds
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        if t[f"{kind}_rise"] != t[f"{kind}_fall"]:
            raise VewireError(corner.liberty, f"{kind} differs for rise and fall (CharLib has one)")
    if t["input_threshold_pct_rise"] != t["output_threshold_pct_rise"]:
        raise VewireError(corner.liberty, "input and output delay thresholds differ (CharLib has one)")
    model = models.trimmed(corner)
    if re.search(r"\s", str(model)) or re.search(r"\s", str(workdir)):
        raise VewireError(model, "CharLib splits model and netlist paths on whitespace: path has a space")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(paths.spinit(), workdir / ".spiceinit")
    tu, cu = header.time_unit, header.capacitive_load_unit
    lo, hi = header.slew_fractions("rise")
    cfg_cells, used = {}, {}
    for name in cells:
        e = catalogue.entry(name, corner)
        slews, loads = axes(e, points)
        net = workdir / f"{e.name}.spice"
        write_text(net, wrapper.text(e, header, VDD, VSS))
        ins = [p.name for p in e.cell.inputs()]
        outs = [p.name for p in e.cell.outputs()]
        cfg_cells[e.name] = {
            "netlist": str(net), "area": e.cell.area, "inputs": ins, "outputs": outs,
            "functions": [f"{o}={charlib_function(e.cell.pins[o].function, ins)}" for o in outs],
            "slews": [float(f"{x:.10g}") for x in ramp_from_slew(slews, header) / tu],
            "loads": [float(f"{x:.10g}") for x in loads / cu]}
        used[e.name] = {"slews": slews, "loads": loads}
    settings = {
        "lib_name": f"charlib_{corner}", "simulator": "ngspice-shared",
        "results_dir": str(workdir / "results"),
        "units": {"time": _unit(header, "time_unit", "s"), "voltage": _unit(header, "voltage_unit", "V"),
                  "capacitive_load": _unit(header, "capacitive_load_unit", "f"),
                  "current": _unit(header, "current_unit", "A"),
                  "leakage_power": _unit(header, "leakage_power_unit", "W")},
        "named_nodes": {"vdd": {"name": VDD, "voltage": header.voltage_map[VDD]},
                        "vss": {"name": VSS, "voltage": header.voltage_map[VSS]}},
        "logic_thresholds": {"low": lo, "high": hi,
                             "low_to_high": t["input_threshold_pct_rise"] / 100,
                             "high_to_low": t["input_threshold_pct_fall"] / 100},
        "temperature": header.nom_temperature,
        "nom_voltage": header.nom_voltage, "nom_temperature": header.nom_temperature,
        "nom_process": header.nom_process,
        **{k: t[k] for k in liberty.THRESHOLD_KEYS},
        "cell_defaults": {"models": [str(model)], "plots": "none"}}
    path = workdir / "charlib.yml"
    write_text(path, json.dumps({"settings": settings, "cells": cfg_cells}, indent=1) + "\n")
    return {"config": path, "cells": used}
