"""OpenSTA's delay calculators on one driver → net → receiver path (templates drive_path.v and
drive_dcalc.tcl): driver delay and slew, wire delay, far-end slew, receiver delay, the driver's Ceff.

`ccs_ceff` is not run: it segfaults on the NLDM-only sky130 Liberty files here. The net name
is written as a Verilog escaped identifier so any SPEF name (even `wire`) links.
"""
import re
from pathlib import Path

from . import tools
from ..errors import VewireError

# ccs_ceff is left out: it segfaults on the NLDM-only sky130 Liberty (no CCS tables)
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
_ROW = re.compile(r"^\s*(?:([-\d.]+)\s+)?([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)", re.M)
_ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\s*$", re.M)
_CEFF = re.compile(r"Ceff=([-\d.eE+]+)")
EDGE = {"^": "rise", "v": "fall"}


def _ports(drv, rcv):
    """Side-input ports {port: 0/1}, named `drv_<pin>` / `rcv_<pin>`."""
    side = {f"drv_{p}": v for p, v in drv.arc.side.items()}
    side.update({f"rcv_{p}": v for p, v in rcv.arc.side.items()})
    return side


def _pins(c, tag, signal):
    conns = dict(signal)
    conns.update({p: f"{tag}_{p}" for p in c.arc.side})
    return ", ".join(f".{p}({n})" for p, n in conns.items())


def script(drv, rcv, net, spef_path, corner, transition, cout, calculator, folder):
    """Write the Verilog netlist into `folder` and return the Tcl text."""
    esc = f"\\{net} "
    side = _ports(drv, rcv)
    verilog = tools.render(
        "drive_path.v", top="vewire_drive", net=esc, side_ports="".join(f"{p}, " for p in side),
        side_decl=" ".join(f"input {p};" for p in side), driver_cell=drv.name, load_cell=rcv.name,
        driver_pins=_pins(drv, "drv", {drv.arc.related_pin: "in", drv.arc.pin: esc}),
        load_pins=_pins(rcv, "rcv", {rcv.arc.related_pin: esc, rcv.arc.pin: "out"}))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog)
    case = "\n".join(f"set_case_analysis {v} [get_ports {p}]" for p, v in side.items())
    return tools.render(
        "drive_dcalc.tcl", liberty=corner.liberty, verilog=(folder / "path.v").resolve(), top="vewire_drive",
        case_analysis=case, slew=f"{transition / corner.header.time_unit:.9g}",
        cout=f"{cout / corner.header.capacitive_load_unit:.9g}", spef=Path(spef_path).resolve(), calculator=calculator,
        drv_in=drv.arc.related_pin, drv_out=drv.arc.pin)


def parse(log, drv, rcv, header, where, c_net):
    """{edge: {tdrv, sdrv, wire, sfar, tfar, rcv, trcv, cap, ceff, annotated}} in SI from an sta log.
    `annotated`: the driver pin's load (Cap column) holds at least half the net's C `c_net` (F); OpenSTA
    leaves an arc it could not annotate with the pin capacitance alone."""
    tu, cu = header.time_unit, header.capacitive_load_unit
    ceff = {}
    arcs = list(_ARC.finditer(log))
    for k, m in enumerate(arcs):
        end = arcs[k + 1].start() if k + 1 < len(arcs) else log.find("@@ path")
        c = _CEFF.search(log, m.end(), end)
        ceff[EDGE[m.group(2)]] = float(c.group(1)) * cu if c else None
    out = {}
    for e in ("rise", "fall"):
        i = log.find(f"@@ path {e}")
        j = log.find("@@ path", i + 1)
        rows = {m.group(6): m for m in _ROW.finditer(log[i: j if j > 0 else None])}
        need = (f"drv/{drv.arc.pin}", f"rcv/{rcv.arc.related_pin}", f"rcv/{rcv.arc.pin}")
        if i < 0 or any(n not in rows for n in need):
            raise VewireError(where, f"sta report for input {e} lacks {', '.join(n for n in need if n not in rows)}")
        d, f, o = (rows[n] for n in need)
        out[e] = {"tdrv": float(d.group(3)) * tu, "sdrv": float(d.group(2)) * tu, "wire": float(f.group(3)) * tu,
                  "sfar": float(f.group(2)) * tu, "rcv": float(o.group(3)) * tu,
                  "tfar": (float(f.group(4))) * tu, "trcv": float(o.group(4)) * tu, "cap": float(d.group(1)) * cu,
                  "ceff": ceff.get(e), "annotated": float(d.group(1)) * cu >= 0.5 * c_net}
    return out


def run(drv, rcv, net, spef_path, corner, transition, cout, folder, c_net, calculators=CALCULATORS):
    """{calculator: {edge: {...}}} from one sta run per calculator."""
    out = {}
    for calc in calculators:
        sub = Path(folder) / calc
        tcl = script(drv, rcv, net, spef_path, corner, transition, cout, calc, sub)
        log = tools.sta(tcl, sub)
        out[calc] = parse(log, drv, rcv, corner.header, sub / "run.tcl", c_net)
    return out
