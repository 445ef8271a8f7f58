"""Elmore error against length: uniform lines of R', C' (per metre) driven through R_S into C_L,
every model against the ngspice 50 % delay of a fine ladder (one --verify deck per length): Elmore (1948),
ln2·Elmore, AWE-2 (Pillage and Rohrer 1990) and the O'Brien–Savarino (1989) π. Report: vewire.report.elmore."""
from .. import spef
from .verify import verify


def run(rp, cp, lengths, rs_list, cl, slew=100e-12, segments=100, jobs=None):
    """Rows {length, rs, spice, elmore, ln2_elmore, awe2, pi_error, rl} (s, Ω; pi_error relative, at the
    driver pin) per length and R_S."""
    nets = [spef.uniform_line(f"line{k}", rp, cp, length, segments).net() for k, length in enumerate(lengths)]
    results = verify(nets, rs_list, [cl], slew, jobs=jobs)
    out = []
    for length, res in zip(lengths, results):
        for rs in rs_list:
            pick = {(r["model"], r["pin"].split(":")[0]): r for r in res.rows
                    if r["rs"] == float(f"{rs:.10g}") and r["quantity"] == "d"}
            out.append({"length": float(length), "rs": float(rs), "rl": rp * length,
                        "spice": pick[("awe2", "rcv")]["spice"],
                        **{m: pick[(m, "rcv")]["model_value"] for m in ("elmore", "ln2_elmore", "awe2")},
                        "pi_error": pick[("pi", "drv")]["error"], "failures": res.failures})
    return out

