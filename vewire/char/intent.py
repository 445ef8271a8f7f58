"""Low-power intent of a cell, derived from what vewire reads: the kit's plain transistor netlist (which
pg port is a FET source/drain and which only a bulk; which supply an output's channels reach), the LEF's
`USE POWER|GROUND` of each pin, and the Liberty function (the input value that clamps the output).
No low-power attribute of the kit's Liberty is read (tests/test_char_intent.py compares with it).

Rules (docs/char.md "Low-power intent"):
- pg_type: a POWER/GROUND port that is only ever a FET bulk is a well, `nwell` (pfet bulk) or `pwell`
  (nfet bulk); otherwise `primary_power`/`primary_ground` for the row rails VPWR/VGND, else
  `backup_power`/`backup_ground` (KAPWR).
- an output's related_power_pin/related_ground_pin: the first power (ground) port reached from the
  output through pfet (nfet) channels, breadth first; `power_down_function` = "(!power+ground)": the
  output is undefined when its own supply is off or its ground is lifted.
- always_on (cell): every power pin that sources a FET is a backup_power pin (KAPWR stays on when VPWR
  is switched off; VPWR of the kapwr clock cells sources nothing). isobufsrckapwr_16, whose A stage
  runs on VPWR, is not an always-on cell (its KAPWR pins are; the kit marks them per pin).
- related_bias_pin of a supply pg_pin: the well that is the bulk of the FETs the supply sources
  (Liberty: the bias pin of the devices that pg_pin powers). A supply that sources no FET (VPWR of the
  kapwr cells, kept for the row) gets the well of its polarity. KAPWR → VPB follows from the netlist;
  the kit leaves it out (the only disagreement: 10 values).
- isolation: a cell with ≥ 2 inputs and an input one of whose values forces the output constant for
  every other input (the clamp). If several inputs clamp (an AND/OR gate: both do), neither the function
  nor a single-stage netlist can tell the enable from the data; the enable is then the one clamping input
  named as a sleep/isolation control, ENABLE_NAME, and anything else is an error naming the cell.
"""
import itertools
import re
from dataclasses import dataclass
from functools import lru_cache

from ..errors import VewireError
from ..kit import function, netlist, paths

PRIMARY = {"power": "VPWR", "ground": "VGND"}          # the row rails of sky130_fd_sc_hd
ENABLE_NAME = re.compile(r"(SLEEP|ISO|EN|ISOLATE)(_?B|N)?", re.I)


@dataclass
class Fet:
    d: str
    g: str
    s: str
    b: str
    kind: str        # "p" or "n"


@dataclass
class Intent:
    pg_type: dict            # pg port → pg_type
    related_bias_pin: dict   # supply pg port → well pg port
    outputs: dict            # output → (related_power_pin, related_ground_pin)
    always_on: bool
    enable: str = None       # isolation_cell_enable_pin (None: not an isolation cell)
    data: tuple = ()         # isolation_cell_data_pin(s)

    def power_down_function(self, pin):
        power, ground = self.outputs[pin]
        return f"(!{power}+{ground})"


def fets(subckt_text):
    """FETs of a `.subckt` (sky130 `Xn d g s b sky130_fd_pr__<n|p>fet_* ...` lines)."""
    out = []
    for line in subckt_text.splitlines():
        t = line.split()
        if len(t) >= 6 and t[0][:1] in "Xx" and "fet_" in t[5]:
            out.append(Fet(t[1], t[2], t[3], t[4], "p" if "pfet" in t[5] else "n"))
    return out


@lru_cache(maxsize=None)
def _lef_text():
    return paths.lef().read_text()


def lef_use(cell):
    """{pin: USE} of a MACRO in the kit's LEF (SIGNAL / POWER / GROUND)."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", _lef_text(), re.M | re.S)
    if not m:
        raise VewireError(paths.lef(), f"no MACRO {cell}")
    return dict(re.findall(r"^\s*PIN (\S+)\s*$.*?^\s*USE (\w+)", m.group(1), re.M | re.S))


def pg_types(ports, use, devs):
    """pg_type per POWER/GROUND port (rules in the module docstring)."""
    out = {}
    for p in ports:
        if use.get(p) not in ("POWER", "GROUND"):
            continue
        channel = any(p in (f.d, f.s) for f in devs)
        bulk = {f.kind for f in devs if f.b == p}
        if not channel and bulk == {"p"}:
            out[p] = "nwell"
        elif not channel and bulk == {"n"}:
            out[p] = "pwell"
        else:
            kind = "power" if use[p] == "POWER" else "ground"
            out[p] = f"primary_{kind}" if p == PRIMARY[kind] else f"backup_{kind}"
    return out


def channel_supply(node, devs, kind, rails):
    """The rail in `rails` reached from `node` through `kind` FET channels (breadth first), or None."""
    seen, front = {node}, [node]
    while front:
        nxt = []
        for n in front:
            for f in devs:
                if f.kind == kind and n in (f.d, f.s):
                    other = f.s if n == f.d else f.d
                    if other in rails:
                        return other
                    if other not in seen:
                        seen.add(other)
                        nxt.append(other)
        front = nxt
    return None


def bias_pins(types, devs):
    """related_bias_pin of each supply pg port (rules in the module docstring)."""
    out = {}
    for p, t in types.items():
        if t.endswith("well"):
            continue
        wells = {f.b for f in devs if p in (f.d, f.s)}
        if not wells:
            polarity = "nwell" if t.endswith("power") else "pwell"
            wells = {w for w, tw in types.items() if tw == polarity}
        if len(wells) == 1:
            out[p] = wells.pop()
    return out


def isolation(name, func, inputs):
    """(enable, data pins) of an isolation cell, or None (rules in the module docstring)."""
    if len(inputs) < 2:
        return None
    clamps = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        for v in (0, 1):
            outs = {function.evaluate(func, {**dict(zip(others, bits)), p: v})
                    for bits in itertools.product((0, 1), repeat=len(others))}
            if len(outs) == 1:
                clamps.append(p)
    clamps = sorted(set(clamps))
    if len(clamps) > 1:
        clamps = [p for p in clamps if ENABLE_NAME.fullmatch(p)]
        if len(clamps) != 1:
            raise VewireError(name, f"isolation enable of '{func}' is ambiguous: no single clamping input "
                              f"is named {ENABLE_NAME.pattern}")
    if not clamps:
        return None
    return clamps[0], tuple(q for q in inputs if q != clamps[0])


def derive(cell):
    """The Intent of a liberty.Cell (its pin names, directions and function) from the kit's plain
    netlist and LEF (an extracted netlist names its nodes differently: KAPWR.t0)."""
    sub = netlist.subckt(cell.name)
    devs = fets(sub.text)
    types = pg_types(sub.ports, lef_use(cell.name), devs)
    powers = {p for p, t in types.items() if t.endswith("_power")}
    grounds = {p for p, t in types.items() if t.endswith("_ground")}
    outs = {}
    for o in cell.outputs():
        pw, gd = channel_supply(o.name, devs, "p", powers), channel_supply(o.name, devs, "n", grounds)
        if pw is None or gd is None:
            raise VewireError(sub.source, f"{cell.name} {o.name}: no pfet/nfet channel path to a supply")
        outs[o.name] = (pw, gd)
    iso = None
    if len(outs) == 1:
        iso = isolation(cell.name, cell.outputs()[0].function, [p.name for p in cell.inputs()])
    sourcing = {p for p in powers if any(p in (f.d, f.s) for f in devs)}
    always_on = bool(sourcing) and all(types[p] == "backup_power" for p in sourcing)
    return Intent(types, bias_pins(types, devs), outs, always_on, *(iso or (None, ())))
