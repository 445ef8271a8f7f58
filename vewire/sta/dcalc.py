"""OpenSTA's delay calculators on one driver → net → receiver path (templates drive_path.v and
drive_dcalc.tcl): driver delay and slew, wire delay, far-end slew, receiver delay, the driver's Ceff.

On the kit's NLDM-only Liberty (CALCULATORS) `prima` and `ccs_ceff` fall back to dmp_ceff_elmore; on
vewire's CCS Liberty (`vewire char --ccs`) CCS_CALCULATORS run them. `ccs_ceff` is timed through
report_checks only: OpenSTA 3.1's `report_dcalc` with it segfaults (docs/drive.md, reproducer).
The net name is written as a Verilog escaped identifier so any SPEF name (even `wire`) links; the nets the
SPEF couples it to (neighbours) are input ports held at 0 (quiet: OpenSTA counts the coupling as grounded).
"""
import re
from pathlib import Path

from . import tools
from ..errors import VewireError

# ccs_ceff and prima are left out here: on the NLDM-only kit Liberty they fall back to dmp_ceff_elmore
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
CCS_CALCULATORS = ("prima", "ccs_ceff", "dmp_ceff_elmore")
# PRIMA's reduction order: OpenSTA's default 3 left clkbufkapwr_4 A:X 10 mm driver delay −12.8 % off
# ngspice; 4 → −5.0 %, 6 → −6.3 %, and orders 4–8 agree within 1.5 % (driver) and 0.1 % (far end)
PRIMA_ORDER = 6
SETUP = {"prima": f"sta::set_prima_reduce_order {PRIMA_ORDER}"}
# The side pins held by set_case_analysis are also set_disable_timing: OpenSTA 3.1 still computes their
# arcs (at the port's slew 0, where prima falls back to dmp_ceff_elmore) and takes the max of every arc's
# slew at the output and load pins. isobufsrc_16 A:X 10 mm rise: the receiver pin's slew read 5.441 ns
# (dmp's, through SLEEP:X) while prima's own is 4.449 ns (ngspice 4.449 ns); docs/drive.md.
NO_REPORT_DCALC = ("ccs_ceff",)    # report_dcalc segfaults (exit 139) with ccs_ceff in OpenSTA 3.1
_ROW = re.compile(r"^\s*(?:([-\d.]+)\s+)?([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)", re.M)
_ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\s*$", re.M)
_CEFF = re.compile(r"Ceff=([-\d.eE+]+)")
EDGE = {"^": "rise", "v": "fall"}


def _ports(drv, rcv, neighbours=()):
    """Held ports {Verilog port: 0/1}: side inputs `drv_<pin>` / `rcv_<pin>`, neighbour nets (escaped) at 0."""
    side = {f"drv_{p}": v for p, v in drv.arc.side.items()}
    side.update({f"rcv_{p}": v for p, v in rcv.arc.side.items()})
    side.update({f"\\{n} ": 0 for n in neighbours})
    return side


def neighbours(net):
    """Sorted names of the other nets a SPEF net couples to (node `other:k` of a coupling capacitor)."""
    own = {c.name for c in net.conns}
    return sorted({b.split(":")[0] for _a, b, _v in net.caps
                   if b is not None and b not in own and b.split(":")[0] != net.name})


def _design(drv, rcv, net, folder, liberty, spef_path, nbs):
    """Write path.v into `folder`; the template values every script shares."""
    esc = f"\\{net} "
    side = _ports(drv, rcv, nbs)
    verilog = tools.render(
        "drive_path.v", top="vewire_drive", net=esc, side_ports="".join(f"{p}, " for p in side),
        side_decl=" ".join(f"input {p};" for p in side), driver_cell=drv.name, load_cell=rcv.name,
        driver_pins=_pins(drv, "drv", {drv.arc.related_pin: "in", drv.arc.pin: esc}),
        load_pins=_pins(rcv, "rcv", {rcv.arc.related_pin: esc, rcv.arc.pin: "out"}))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog)
    case = "\n".join(f"set_case_analysis {v} [get_ports {{{p.strip().lstrip(chr(92))}}}]" for p, v in side.items())
    held = [f"{tag}/{p}" for tag, c in (("drv", drv), ("rcv", rcv)) for p in c.arc.side]
    if held:      # held pins never switch; disabled so their arcs do not set the slews (note above NO_REPORT_DCALC)
        case += f"\nset_disable_timing [get_pins {{{' '.join(held)}}}]"
    return dict(liberty=Path(liberty).resolve(), verilog=(folder / "path.v").resolve(), top="vewire_drive",
                case_analysis=case, spef=Path(spef_path).resolve())


def preflight(drv, rcv, net, spef_path, corner, folder, liberty=None, nbs=()):
    """OpenSTA's read phase alone (well under a second), run before any ngspice work: a Warning or Error
    is a VewireError naming the SPEF."""
    tcl = tools.render("drive_read.tcl", **_design(drv, rcv, net, folder, liberty or corner.liberty, spef_path, nbs))
    try:
        tools.sta(tcl, folder)
    except VewireError as e:
        raise VewireError(spef_path, f"OpenSTA cannot read it with {drv.name} → {rcv.name}: {e.what}") from None


def _pins(c, tag, signal):
    conns = dict(signal)
    conns.update({p: f"{tag}_{p}" for p in c.arc.side})
    return ", ".join(f".{p}({n})" for p, n in conns.items())


def script(drv, rcv, net, spef_path, corner, transition, cout, calculator, folder, liberty=None, nbs=(),
           reduced_tcl=None):
    """Write the Verilog netlist into `folder` and return the Tcl text. `liberty`: default the corner's kit
    Liberty; `nbs`: neighbour nets held quiet; `reduced_tcl`: a vewire.reduce.rtcl file sourced after read_spef."""
    dcalc = ("" if calculator in NO_REPORT_DCALC else
             f"report_dcalc -from [get_pins drv/{drv.arc.related_pin}] -to [get_pins drv/{drv.arc.pin}] -digits 6")
    return tools.render(
        "drive_dcalc.tcl", **_design(drv, rcv, net, folder, liberty or corner.liberty, spef_path, nbs),
        slew=f"{transition / corner.header.time_unit:.9g}", cout=f"{cout / corner.header.capacitive_load_unit:.9g}",
        calculator=calculator, calculator_setup=SETUP.get(calculator, ""), report_dcalc=dcalc,
        reduced=f"source {Path(reduced_tcl).resolve()}" if reduced_tcl else "")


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


def run(drv, rcv, net, spef_path, corner, transition, cout, folder, c_net, calculators=CALCULATORS, liberty=None,
        nbs=(), reduced_tcl=None):
    """{calculator: {edge: {...}}} from one sta run per calculator (arguments as `script`)."""
    out = {}
    for calc in calculators:
        sub = Path(folder) / calc
        tcl = script(drv, rcv, net, spef_path, corner, transition, cout, calc, sub, liberty, nbs, reduced_tcl)
        log = tools.sta(tcl, sub)
        out[calc] = parse(log, drv, rcv, corner.header, sub / "run.tcl", c_net)
    return out
