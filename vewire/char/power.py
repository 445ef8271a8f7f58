"""Power from supply charge: leakage_power per input state (DC operating points) and internal_power
rise_power / fall_power tables of an output (energy per transition).

Internal energy = energy drawn from the output's related_power_pin supply during the transition,
leakage removed, minus ½·C_load·V²: the kit's convention (measured here: isobufsrc_1 A→X at 82 fF,
tt, our supply energy − ½CV² = 0.140 pJ vs the kit's rise_power 0.138 pJ; fall −0.126 vs −0.129 pJ).
"""
import numpy as np

from ..errors import VewireError
from ..kit import function
from ..spice import deck as sdeck


def internal_energy(setup, result):
    """rise_power/fall_power values (J) of a delay Result: supply energy − ½·C·V²."""
    return result.e_supply - 0.5 * result.sweep.index_2[None, :] * setup.vdd ** 2


def leakage_deck(setup, entry):
    """One deck: a DC operating point per input state, every supply's current echoed."""
    ins = [p.name for p in entry.cell.inputs()]
    states = [s for s, _w in function.when_states(ins)]
    pins = {p: f"in_{p}" for p in ins}
    pins.update({p.name: f"out_{p.name}" for p in entry.cell.outputs()})
    sources = sorted(set(sdeck.pg_nodes(entry)))
    text = sdeck.render(
        "char_leakage.sp", cell=entry.name,
        prologue=sdeck.prologue(setup.corner, setup.header, setup.model_set,
                                [setup.netlist] if setup.netlist else None),
        supplies=sdeck.supplies(setup.header, sources),
        inputs="\n".join(f".param v_{p}=0\nVin_{p} in_{p} 0 'v_{p}'" for p in ins),
        dut=sdeck.instance(entry, "dut", pins),
        states="\n".join(f"compose s_{p} values " + " ".join(sdeck.num(s[p] * setup.vdd) for s in states)
                         for p in ins),
        count=len(states),
        alters="\n".join(f"  let x = s_{p}[k]\n  alterparam v_{p} = $&x" for p in ins),
        currents=" ".join(f"i_{n}=$&V{n}#branch" for n in sources))
    return sdeck.Deck(f"char_{entry.name.split('__', 1)[1]}_leakage", text)


def power_supplies(entry):
    """Voltage names of the pg_pins whose pg_type is a power (primary_power, backup_power): the
    supplies leakage_power counts; well biases (nwell/pwell) carry junction current only."""
    return sorted({v for t, v in entry.cell.pg_pins.values() if t.endswith("_power")})


def leakage(setup, entry, run):
    """[(when, W)] per input state: Σ over power supplies of V·(current delivered)."""
    ins = [p.name for p in entry.cell.inputs()]
    whens = [w for _s, w in function.when_states(ins)]
    out = []
    for w, row in zip(whens, run.rows):
        p = sum(-row[f"i_{n}"] * setup.header.voltage_map[n] * setup.header.voltage_unit
                for n in power_supplies(entry))
        out.append((w, float(p)))
    if len(out) != len(whens):
        raise VewireError(run.deck, f"{len(run.rows)} operating points for {len(whens)} states")
    return out


def mean_leakage(states):
    """cell_leakage_power: the mean over input states (W)."""
    return float(np.mean([p for _w, p in states]))
