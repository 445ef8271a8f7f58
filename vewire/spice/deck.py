"""Render `.sp` templates (placeholders `{{name}}`; SPICE's own `$` stays untouched) and the
pieces every deck shares: model loading, cell instances with their pg pins tied, supplies."""
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import VewireError
from ..kit import conventions, models, netlist

TEMPLATES = Path(__file__).parent / "templates"
_PLACE = re.compile(r"\{\{(\w+)\}\}")


@dataclass
class Deck:
    """A deck's text and a short name for progress lines and error messages."""
    name: str
    text: str


def template_text(folder, name):
    """The text of template `name` under `folder`; a missing template is an error, never the deck."""
    path = Path(folder) / name
    if not path.is_file():
        raise VewireError(path, "no such template")
    return path.read_text()


def render_text(text, source="<template>", **values):
    """Fill literal template text; every placeholder must be given (`source` names it in errors)."""
    missing = sorted({m for m in _PLACE.findall(text) if m not in values})
    if missing:
        raise VewireError(source, f"placeholders not given: {', '.join(missing)}")
    return _PLACE.sub(lambda m: str(values[m.group(1)]), text)


def render(template, **values):
    """Fill the template file `template` under spice/templates/; a missing file raises."""
    return render_text(template_text(TEMPLATES, template), TEMPLATES / template, **values)


def num(x):
    """A SI value as SPICE text with full precision."""
    return f"{x:.10g}"


def prologue(corner, model_set="combined", netlists=None):
    """Models, cell netlists, temperature of a Corner: the first lines of every transistor-level deck."""
    inc = [models.include_lines(corner, model_set)]
    for n in netlists or [netlist.kit_file()]:
        inc.append(f'.include "{n}"')
    inc.append(f".temp {num(corner.temperature)}")
    return "\n".join(inc)


def supplies(corner, names):
    """DC sources for the named supplies (voltage_map of the Corner's Liberty)."""
    lines = []
    for n in sorted(set(names)):
        lines.append(f"V{n} {n} 0 {num(conventions.rail(corner.header, n))}")
    return "\n".join(lines)


def instance(entry, inst, pins, subckt=None):
    """`Xinst` line of a catalogue cell: signal pins → given nodes, pg pins → their voltage_name node."""
    sub = subckt or entry.subckt
    conns = []
    for p in sub.ports:
        if p in pins:
            conns.append(pins[p])
        elif p in entry.cell.pg_pins:
            conns.append(entry.cell.pg_pins[p][1])
        else:
            raise VewireError(sub.source, f"{sub.name}: port {p} is neither connected nor a pg_pin")
    return f"X{inst} {' '.join(conns)} {sub.name}"


def pg_nodes(entry):
    """Supply node names an instance of the entry needs (its pg_pins' voltage_name)."""
    return [v for _t, v in entry.cell.pg_pins.values()]
