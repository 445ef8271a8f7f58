"""A wrapper subckt per cell for CharLib: its harness drives only the signal pins and its two named
supply nodes, and floats every other port, so the cell's other pg pins (KAPWR, VPB, VNB) are tied
inside the wrapper to the supply of the same voltage."""
import re

from ..errors import VewireError
from ..kit import netlist
from ..spice import deck

POWER = ("primary_power", "backup_power", "nwell")
GROUND = ("primary_ground", "pwell")
CORE = "vwcore"          # unrelated to any kit name: CharLib matches cell names by substring


def ties(entry, header, vdd="VPWR", vss="VGND"):
    """{pg_pin: vdd or vss} by pg_type; a pg pin whose voltage differs from its supply is an error."""
    volts = {vdd: header.voltage_map[vdd], vss: header.voltage_map[vss]}
    out = {}
    for pin, (pg_type, vname) in entry.cell.pg_pins.items():
        node = vdd if pg_type in POWER else vss if pg_type in GROUND else None
        if node is None or header.voltage_map.get(vname) != volts[node]:
            raise VewireError(header.name, f"{entry.name}: pg_pin {pin} ({pg_type}, {vname}) cannot be tied "
                                           f"to {vdd}/{vss}")
        out[pin] = node
    return out


def text(entry, header, vdd="VPWR", vss="VGND"):
    """The wrapper file's SPICE text: the kit's subckt renamed to CORE, and the wrapper named as the cell."""
    sub = entry.subckt
    core_text = re.sub(rf"^(\.subckt\s+){re.escape(sub.name)}\b", rf"\g<1>{CORE}", sub.text, count=1,
                       flags=re.I | re.M)
    core_text = re.sub(rf"^(\.ends)\s+{re.escape(sub.name)}\b", rf"\g<1> {CORE}", core_text, flags=re.I | re.M)
    core = netlist.Subckt(CORE, sub.ports, core_text, sub.source)
    tied = ties(entry, header, vdd, vss)
    signals = [p.name for p in entry.cell.pins.values()]
    pins = {**{s: s for s in signals}, **tied}
    return deck.render("charlib_wrapper.sp", cell=entry.name, vdd=vdd, vss=vss,
                       tied=", ".join(f"{p}→{n}" for p, n in tied.items() if p != n),
                       core=core_text.rstrip(), ports=" ".join(signals + [vdd, vss]),
                       instance=deck.instance(entry, "core", pins, core))
