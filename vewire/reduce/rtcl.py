"""The reduced net as OpenSTA Tcl that applies to both edges: `sta::set_pi_model` + `sta::set_elmore`.

OpenSTA 3.1's SPEF reader keeps an `*R_NET` driving-point π only under the rise transition (the fall arc
of the driver is then timed into the pin capacitance alone). Its `sta` namespace has
`sta::set_pi_model [-min] [-max] drvr_pin c2 rpi c1` and `sta::set_elmore [-min] [-max] drvr_pin load_pin
elmore`, each setting rise AND fall. Values are in the user units of the first Liberty read
(capacitive_load_unit, pulling_resistance_unit, time_unit). The π order (c2 near the driver, rpi, c1 far)
is the `*C2_R1_C1` order of the `*R_NET`, and the numbers are the same (vewire.reduce.reduce_net).
SPEF pin names `inst:pin` become OpenSTA pin paths `inst/pin`.
"""
from .. import fileio


def text(rnets, header):
    """Tcl text for spef.RNets, in the units of a Liberty header."""
    cu, ru, tu = header.capacitive_load_unit, header.pulling_resistance_unit, header.time_unit
    p = lambda n: n.replace(":", "/")     # noqa: E731
    lines = []
    for rn in rnets:
        lines += [f"# vewire reduced net {rn.name}: O'Brien–Savarino π at the driver, Elmore per load (rise and fall)",
                  f"sta::set_pi_model {p(rn.driver)} {rn.c2 / cu:.9g} {rn.r1 / ru:.9g} {rn.c1 / cu:.9g}"]
        lines += [f"sta::set_elmore {p(rn.driver)} {p(ld.pin)} {ld.rc / tu:.9g}" for ld in rn.loads]
    return "\n".join(lines) + "\n"


def write(path, rnets, header):
    fileio.write_text(path, text(rnets, header))
