"""Transistor netlists of the cells: the subckt text from the kit's spice file, its port order."""
import re
from dataclasses import dataclass

from . import paths
from .. import cache
from ..errors import VewireError


@dataclass
class Subckt:
    name: str
    ports: list      # port order as in `.subckt`
    text: str        # `.subckt ... .ends`
    source: str      # file it came from


def _all(path):
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        out[m.group(1)] = Subckt(m.group(1), m.group(2).split(), m.group(0), str(path))
    return out


def subckt(name, path=None):
    """The Subckt of a cell from the kit's netlist file (or another file)."""
    path = path or paths.cell_spice()
    table = cache.memo("subckts", (cache.file_digest(path), 1), lambda: _all(path))
    if name not in table:
        raise VewireError(path, f"unknown cell '{name}' (no .subckt)")
    return table[name]


def scale_length(sub, device, factor):
    """A copy of the subckt with one transistor's l multiplied by `factor` (a planted fault)."""
    lines = sub.text.splitlines()
    for i, line in enumerate(lines):
        if line.split()[:1] == [device]:
            m = re.search(r"\bl=([\d.eE+-]+)(u?)", line)
            lines[i] = line[:m.start(1)] + f"{float(m.group(1)) * factor:g}" + line[m.end(1):]
            return Subckt(sub.name, sub.ports, "\n".join(lines) + "\n", sub.source + f" ({device} l×{factor:g})")
    raise VewireError(sub.source, f"{sub.name} has no device {device}")
