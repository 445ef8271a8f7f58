"""Write an NLDM Liberty from liberty.Cells (SI) in the units of the kit's header for the corner.

Header (units, thresholds, slew_derate_from_library, nom_*, voltage_map, operating_conditions) comes
from the kit's Liberty of the same corner, read by vewire.kit.liberty, never assumed.
"""
import re

import numpy as np

from .. import fileio
from ..kit import liberty, paths
from ..kit.liberty import THRESHOLD_KEYS

INDENT = "    "


def _nums(v, scale):
    return ", ".join(f"{x / scale:.10g}" for x in np.ravel(v))


def _template_name(kind, t):
    if t.index_2 is None:                   # 1-D: input-pin internal_power vs input transition
        return f"vewire_{kind}_{len(t.index_1)}"
    return f"vewire_{kind}_{len(t.index_1)}x{len(t.index_2)}"


def _table(name, kind, t, header, scale, ind):
    rows = ", \\\n".join(f'{ind}{INDENT}"{_nums(r, scale)}"' for r in np.atleast_2d(t.values))
    index_2 = ("" if t.index_2 is None else
               f'{ind}{INDENT}index_2 ("{_nums(t.index_2, header.capacitive_load_unit)}");\n')
    return (f'{ind}{name} ("{_template_name(kind, t)}") {{\n'
            f'{ind}{INDENT}index_1 ("{_nums(t.index_1, header.time_unit)}");\n{index_2}'
            f'{ind}{INDENT}values ( \\\n{rows});\n{ind}}}\n')


def _templates(cells):
    shapes = {}
    for c in cells:
        for a in c.arcs:
            for t in (a.tables.values() if a.is_delay else ()):
                shapes[_template_name("del", t)] = ("lu_table_template", t)
            for t in a.power.values():
                shapes[_template_name("pow", t)] = ("power_lut_template", t)
        for p in c.pins.values():
            for t in getattr(p, "power", {}).values():
                shapes[_template_name("pow", t)] = ("power_lut_template", t)
    out = []
    for c in cells:
        for a in c.arcs:
            for t in a.constraint_tables():
                shapes[_constraint_template_name(t)] = ("constraint", t)
    for name, (group, t) in sorted(shapes.items()):
        if group == "constraint":
            out.append(_constraint_template(name, t))
            continue
        var_1 = "input_net_transition" if group == "lu_table_template" else "input_transition_time"
        out.append(_template(group, name, t, var_1, "total_output_net_capacitance"))
    return "".join(out)


def _template(group, name, t, var_1, var_2):
    """A table template group: variable_1 (and variable_2 when the table has index_2), placeholder indices."""
    text = (f'{INDENT}{group} ("{name}") {{\n{INDENT*2}variable_1 : "{var_1}";\n'
            + ("" if t.index_2 is None else f'{INDENT*2}variable_2 : "{var_2}";\n')
            + f'{INDENT*2}index_1 ("{", ".join(str(i + 1) for i in range(len(t.index_1)))}");\n')
    if t.index_2 is not None:
        text += f'{INDENT*2}index_2 ("{", ".join(str(i + 1) for i in range(len(t.index_2)))}");\n'
    return text + f"{INDENT}}}\n"


def _constraint_template_name(t):
    return f"vewire_vio_{len(t.index_1)}x{len(t.index_2)}" if t.index_2 is not None else f"vewire_mpw_{len(t.index_1)}"


def _constraint_template(name, t):
    """lu_table_template of a constraint table: related_pin_transition (× constrained_pin_transition)."""
    return _template("lu_table_template", name, t, "related_pin_transition", "constrained_pin_transition")


def constraint_timing(a, header, ind):
    """A setup/hold or min_pulse_width `timing` group (index_2 of a setup/hold table is a transition)."""
    i2 = INDENT
    out = [f'{ind}timing () {{', f'{ind}{i2}related_pin : "{a.related_pin}";']
    if a.related_output_pin:
        out.append(f'{ind}{i2}related_output_pin : "{a.related_output_pin}";')
    out.append(f'{ind}{i2}timing_type : "{a.timing_type}";')
    if a.degrade_pct is not None:
        out.append(f"{ind}{i2}violation_delay_degrade_pct : {a.degrade_pct:g};")
    tu = header.time_unit
    for k in liberty.CONSTRAINT_TABLES:
        if k in a.tables:
            t = a.tables[k]
            rows = ", \\\n".join(f'{ind}{i2 * 2}"{_nums(r, tu)}"' for r in np.atleast_2d(t.values))
            idx2 = "" if t.index_2 is None else f'{ind}{i2 * 2}index_2 ("{_nums(t.index_2, tu)}");\n'
            out.append(f'{ind}{i2}{k} ("{_constraint_template_name(t)}") {{\n'
                       f'{ind}{i2 * 2}index_1 ("{_nums(t.index_1, tu)}");\n{idx2}'
                       f'{ind}{i2 * 2}values ( \\\n{rows});\n{ind}{i2}}}')
    out.append(f"{ind}}}")
    return "\n".join(out)


def intent_text(c, ind):
    """Cell-level attributes beyond tables: level-shifter intent and voltage ranges (V), the latch group."""
    out = []
    for k in ("is_level_shifter", "level_shifter_type"):
        if k in c.attrs:
            out.append(f'{ind}{k} : "{c.attrs[k]}";')
    for k in ("input_voltage_range", "output_voltage_range"):
        if k in c.attrs:
            out.append(f"{ind}{k} ({c.attrs[k][0]:g}, {c.attrs[k][1]:g});")
    if c.latch:
        out.append(f'{ind}latch ("{c.latch["vars"][0]}", "{c.latch["vars"][1]}") {{\n'
                   f'{ind}{INDENT}enable : "{c.latch["enable"]}";\n{ind}{INDENT}data_in : "{c.latch["data_in"]}";\n{ind}}}')
    return out


def pin_intent_text(p, ind):
    """Pin attributes beyond tables (always_on, clock, level_shifter_data_pin, input_signal_level)."""
    return [f'{ind}{k} : "{v}";' for k, v in sorted(p.attrs.items())]


def header_text(name, header, cells, ccs=None):
    u = header.unit_text
    cap_num, cap_word = re.fullmatch(r"([\d.eE+-]+)(\w+)", u["capacitive_load_unit"]).groups()
    lines = [f'library ("{name}") {{',
             f'{INDENT}technology ("cmos");', f'{INDENT}delay_model : "table_lookup";']
    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f'{INDENT}{k} : "{u[k]}";')
    lines.append(f'{INDENT}capacitive_load_unit ({cap_num}, "{cap_word}");')
    for k in THRESHOLD_KEYS:
        lines.append(f"{INDENT}{k} : {header.thresholds[k]:g};")
    lines += [f"{INDENT}slew_derate_from_library : {header.slew_derate_from_library:g};",
              f"{INDENT}nom_process : {header.nom_process:g};",
              f"{INDENT}nom_temperature : {header.nom_temperature:g};",
              f"{INDENT}nom_voltage : {header.nom_voltage:g};"]
    for v, x in {**header.voltage_map, **(ccs.voltage_map(header) if ccs else {})}.items():
        lines.append(f'{INDENT}voltage_map ("{v}", {x:g});')
    slews = [p.max_transition for c in cells for p in c.pins.values() if p.max_transition]
    if slews:                               # vewire.char.limits: the largest characterised input transition
        lines.append(f"{INDENT}default_max_transition : {max(slews) / header.time_unit:.6g};")
    lines += [f'{INDENT}operating_conditions ("{header.operating_conditions}") {{',
              f"{INDENT*2}process : {header.nom_process:g};", f"{INDENT*2}temperature : {header.nom_temperature:g};",
              f"{INDENT*2}voltage : {header.nom_voltage:g};", f'{INDENT*2}tree_type : "balanced_tree";',
              f"{INDENT}}}", f'{INDENT}default_operating_conditions : "{header.operating_conditions}";']
    return "\n".join(lines) + "\n" + _templates(cells) + (ccs.header_text() if ccs else "")


def cell_text(c, header, area_note=None, ccs=None):
    """One `cell` group; area_note replaces the comment on where `area` comes from (default: kit LEF);
    `ccs` (char.ccs.Library) adds receiver capacitances to input pins and output currents to arcs."""
    i1, i2, i3, i4 = (INDENT * k for k in (1, 2, 3, 4))
    cu, tu = header.capacitive_load_unit, header.time_unit
    eu = cu * header.voltage_unit ** 2
    out = [f'{i1}cell ("{c.name}") {{',
           f"{i2}/* area: {area_note or f'kit LEF {paths.lef().name} MACRO {c.name} SIZE w BY h, in um^2'} */",
           f"{i2}area : {c.area:.6g};"]
    if c.footprint:
        out.append(f'{i2}cell_footprint : "{c.footprint}";')
    lp = c.intent                           # vewire.char.intent (low-power attributes), if derived
    if lp and lp.enable:
        out.append(f"{i2}is_isolation_cell : true;")
    if lp and lp.always_on:
        out.append(f"{i2}always_on : true;")
    if c.leakage:
        out.append(f"{i2}cell_leakage_power : {np.mean([p for _w, p in c.leakage]) / header.leakage_power_unit:.6g};")
    elif c.cell_leakage_power is not None:      # a cell with no input states (decoupling cells)
        out.append(f"{i2}cell_leakage_power : {c.cell_leakage_power / header.leakage_power_unit:.6g};")
    out += intent_text(c, i2)
    for w, p in c.leakage:
        out.append(f'{i2}leakage_power () {{\n{i3}when : "{w}";\n{i3}value : {p / header.leakage_power_unit:.6g};\n{i2}}}')
    for n, (t, v) in c.pg_pins.items():
        bias = lp.related_bias_pin.get(n) if lp else None
        out.append(f'{i2}pg_pin ("{n}") {{\n{i3}pg_type : "{t}";\n{i3}voltage_name : "{v}";'
                   + (f'\n{i3}related_bias_pin : "{bias}";' if bias else "") + f"\n{i2}}}")
    for p in c.pins.values():
        out.append(f'{i2}pin ("{p.name}") {{\n{i3}direction : "{p.direction}";')
        if p.function:
            out.append(f'{i3}function : "{p.function}";')
        out.append(f'{i3}related_power_pin : "{p.related_power_pin}";\n{i3}related_ground_pin : "{p.related_ground_pin}";')
        out += pin_intent_text(p, i3)
        if lp and p.name in lp.outputs:
            out.append(f'{i3}power_down_function : "{lp.power_down_function(p.name)}";')
        if lp and p.name == lp.enable:
            out.append(f"{i3}isolation_cell_enable_pin : true;")
        if lp and p.name in lp.data:
            out.append(f"{i3}isolation_cell_data_pin : true;")
        if p.max_transition is not None:
            out.append(f"{i3}max_transition : {p.max_transition / tu:.6g};")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if getattr(p, k) is not None:
                out.append(f"{i3}{k} : {getattr(p, k) / cu:.6g};")
        if p.power:                         # input pin: no related_pin, 1-D tables
            out.append(f'{i3}internal_power () {{\n{i4}related_pg_pin : "{p.related_pg_pin}";')
            out += [_table(k, "pow", p.power[k], header, eu, i4).rstrip("\n") for k in liberty.POWER_TABLES]
            out.append(f"{i3}}}")
        extra = ccs and ccs.pin_text(c.name, p.name, header, i3)
        if extra:
            out.append(extra)
        for a in (a for a in c.arcs if a.pin == p.name):
            if not a.is_delay:
                out.append(constraint_timing(a, header, i3))
                continue
            if a.power:
                out.append(f'{i3}internal_power () {{\n{i4}related_pin : "{a.related_pin}";')
                out += [_table(k, "pow", a.power[k], header, eu, i4).rstrip("\n")
                        for k in liberty.POWER_TABLES if k in a.power]
                out.append(f"{i3}}}")
            out.append(f'{i3}timing () {{\n{i4}related_pin : "{a.related_pin}";\n'
                       f'{i4}timing_sense : "{a.timing_sense}";\n{i4}timing_type : "{a.timing_type}";')
            out += [_table(k, "del", a.tables[k], header, tu, i4).rstrip("\n") for k in liberty.TABLES if k in a.tables]
            extra = ccs and ccs.arc_text(c.name, a.pin, a.related_pin, header, i4)
            if extra:
                out.append(extra)
            out.append(f"{i3}}}")
        out.append(f"{i2}}}")
    out.append(f"{i1}}}")
    return "\n".join(out) + "\n"


def text(name, header, cells, note="", area_note=None, ccs=None):
    """The whole Liberty text (`ccs`: a char.ccs.Library to include)."""
    head = header_text(name, header, cells, ccs)
    if note:
        first, rest = head.split("\n", 1)
        head = f"{first}\n{INDENT}/* {note} */\n{rest}"
    return head + "".join(cell_text(c, header, area_note, ccs) for c in cells) + "}\n"


def write(path, name, header, cells, note="", area_note=None, ccs=None):
    """Write atomically (nothing is written unless every cell is complete)."""
    fileio.write_text(path, text(name, header, cells, note, area_note, ccs))
