"""Transistor netlists of the cells: the subckt text from the kit's spice file, its port order."""
import re
from functools import lru_cache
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


# the port list may continue on `+` lines (the kit's isobufsrckapwr_16: `... VPWR` / `+ X`)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", re.M | re.S | re.I)


def _all(path):
    text = open(path).read()
    out = {}
    for m in _SUBCKT.finditer(text):
        out[m.group(1)] = Subckt(m.group(1), m.group(2).replace("\n+", " ").split(), m.group(0), str(path))
    return out


# Node renames in the kit's spice file, each with its measured reason. lsbuf_lh_isowell_4: node a_424_82#
# (sources of the X pull-downs and of the A-gated nfets, 9 devices) has no path to VGND in the kit's
# netlist, while Magic's extraction of the kit layout ties those sources to VGND, as the same devices are
# in lsbuf_lh_isowell_tap_4. Measured at tt with the kit netlist as is: A→X tpd/ttr fail or scatter
# 0.05–2.8 ns from point to point; tied to VGND it measures like lh_isowell_tap_4 (tests/test_lpflow.py).
FIXES = {"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4": {"a_424_82#": "VGND"}}


def fixed_text(text):
    """The kit's netlist text with FIXES applied inside their subckts (other cells unchanged)."""
    for cell, renames in FIXES.items():
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            continue
        body = m.group(0)
        for a, b in renames.items():
            body = re.sub(rf"(?<=\s){re.escape(a)}(?=\s)", b, body)
        text = text[:m.start()] + body + text[m.end():]
    return text


@lru_cache(maxsize=None)
def kit_file():
    """The kit's spice file with FIXES applied (a content-addressed copy in the cache): every deck
    that uses the kit's plain netlists includes this file."""
    src = paths.cell_spice()
    return cache.put_text("netlists", src.name, fixed_text(src.read_text()))


def subckt(name, path=None):
    """The Subckt of a cell from the kit's netlist file (FIXES applied) or another file."""
    path = path or kit_file()
    table = cache.memo("subckts", (cache.file_digest(path), 2), lambda: _all(path))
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
