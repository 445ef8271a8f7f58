"""SPEF against extraction: a net's total R and total C (ground + coupling) must equal the
extraction's (Magic's, or the sheet-resistance estimate R_□·l/w) within a relative tolerance."""
from .. import spef
from ..errors import VewireError

TOL = 0.01   # the SPEF is the extraction's own totals written with 9 digits: 1 % is pure margin


def deviations(net, r_ref, c_ref):
    """Relative deviations of a spef.Net's total R and total C from references (Ω, F)."""
    return {"R": net.total_res() / r_ref - 1.0, "C": (net.ground_cap() + net.coupling_cap()) / c_ref - 1.0}


def check(spef_path, r_ref, c_ref, net=None, tol=TOL):
    """Read `spef_path`; raise VewireError naming the file and net when R or C is off by more
    than `tol`. Returns the deviations."""
    sp = spef.read(spef_path)
    try:
        n = sp.net(net)
    except KeyError as e:
        raise VewireError(spef_path, f"no net {e}") from None
    dev = deviations(n, r_ref, c_ref)
    for k, ref, got in (("R", r_ref, n.total_res()), ("C", c_ref, n.ground_cap() + n.coupling_cap())):
        if abs(dev[k]) > tol:
            raise VewireError(spef_path, f"net {n.name}: total {k} {got:.6g} differs from the extraction's "
                              f"{ref:.6g} by {100 * dev[k]:+.3g} % (tolerance {100 * tol:g} %)")
    return dev


def check_extraction(spef_path, result, net=None, tol=TOL):
    """`check` against an `extract()` result."""
    return check(spef_path, result["R_ohm"], result["C_total_F"], net, tol)
