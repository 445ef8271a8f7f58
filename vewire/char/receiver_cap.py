"""Liberty `receiver_capacitance1/2_rise/fall` of an input pin (CCS receiver model) from ngspice.

The input pin driven by an ideal ramp through a 0 V sense source, output loaded by COUT
(`char_receiver_cap.sp`, one deck per input pin): C1 = |charge into the pin| from the slew lower
threshold to the delay threshold ÷ that voltage step, C2 = from the delay threshold to the slew upper
threshold (a falling input crosses upper → delay → lower), per input edge and input transition.
OpenSTA 3.1 reads these groups but its prima/ccs_ceff/dmp calculators use the pin `capacitance`
(measured: ×100 receiver capacitances change no reported number), so they are for other readers.
"""
import numpy as np

from ..drive import deck as ddeck
from ..errors import VewireError
from ..kit import conventions
from ..spice import deck as sdeck, runner

SLEWS = (0.01e-9, 0.04e-9, 0.1e-9, 0.3e-9, 1.0e-9)   # s, input_net_transition (also the CCS vectors')
COUT = 5e-15           # F on the cell's output (vewire drive's receiver load)
TEMPLATE = "vewire_rcv_template"


def common(setup, cell):
    """Prologue (the Setup's models and netlist), supplies and vdd of a deck of one cell."""
    return {**ddeck.common(setup.corner, [cell]),
            "prologue": sdeck.prologue(setup.corner, setup.model_set, [setup.netlist] if setup.netlist else None)}


def deck(setup, rcv, slews=SLEWS, cout=COUT):
    """The Deck of one input pin (the related pin of `rcv`'s arc; side inputs sensitise that arc) with the
    models and netlist of a char.delay.Setup."""
    corner = setup.corner
    h, v = corner.header, corner.vdd
    lo, hi = h.slew_fractions("rise")
    if (lo, hi) != h.slew_fractions("fall") or h.delay_fraction("input", "rise") != h.delay_fraction("input", "fall"):
        raise VewireError(corner.liberty, "receiver capacitances need the same thresholds for both edges")
    ramps = [conventions.ramp_time(h, "rise", s) for s in slews]
    n = sdeck.num
    text = sdeck.render(
        "char_receiver_cap.sp", **common(setup, rcv), t0=n(ddeck.T0), ramp0=n(ramps[0]),
        ramps=" ".join(n(r) for r in ramps), cout=n(cout), lo=n(lo * v),
        mid=n(h.delay_fraction("input", "rise") * v), hi=n(hi * v),
        receiver=sdeck.instance(rcv.entry, "r", ddeck.tie(rcv, {rcv.arc.related_pin: "p", rcv.arc.pin: "o"})))
    return sdeck.Deck(f"rcvcap_{rcv.name.split('__')[-1]}_{rcv.arc.related_pin}", text)


def capacitances(corner, run):
    """{'1': {edge: [C per slew]}, '2': {...}} in F from a run of `deck` (edge: the input pin's)."""
    h, v = corner.header, corner.vdd
    out = {"1": {"rise": [], "fall": []}, "2": {"rise": [], "fall": []}}
    lo, hi = h.slew_fractions("rise")          # the deck's levels (the kit's are the same for both edges)
    mid = h.delay_fraction("input", "rise")
    for r in ddeck.rows(run):
        e = r["edge"]
        out["1"][e].append(abs(r["q1"]) / ((mid - lo) * v))
        out["2"][e].append(abs(r["q2"]) / ((hi - mid) * v))
    return out


def characterise(setup, pins, jobs=None):
    """{(cell, pin): capacitances} for drive.deck.Cells whose arc's related pin is the input pin."""
    runs = runner.run([deck(setup, p) for p in pins], jobs, label="receiver-capacitance decks")
    return {(p.name, p.arc.related_pin): capacitances(setup.corner, r) for p, r in zip(pins, runs)}


def header_text(slews=SLEWS, indent="    "):
    """The lu_table_template of the receiver capacitances (index_1: input_net_transition)."""
    return (f'{indent}lu_table_template ("{TEMPLATE}") {{\n{indent * 2}variable_1 : input_net_transition;\n'
            f'{indent * 2}index_1 ("{", ".join(str(k + 1) for k in range(len(slews)))}");\n{indent}}}\n')


def group_text(caps, header, indent, slews=SLEWS):
    """The pin's `receiver_capacitance ()` group (the enclosing group OpenSTA needs at pin level)."""
    idx = ", ".join(f"{s / header.time_unit:.6g}" for s in slews)
    lines = [f"{indent}receiver_capacitance () {{"]
    for k in ("1", "2"):
        for e in ("rise", "fall"):
            vals = ", ".join(f"{c / header.capacitive_load_unit:.6g}" for c in np.ravel(caps[k][e]))
            lines += [f'{indent}    receiver_capacitance{k}_{e} ("{TEMPLATE}") {{', f'{indent}        index_1 ("{idx}");',
                      f'{indent}        values ("{vals}");', f"{indent}    }}"]
    lines.append(f"{indent}}}")
    return "\n".join(lines)
