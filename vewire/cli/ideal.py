"""`vewire ideal`: the ideal source (for a given --zl) or ideal load (for a given --zs) that makes the line's
transfer A·e^(−jωt_d) (paper eq. 7), the element fitted to it and where the fit breaks, and the
capacitive-transmitter block of section V.A."""
import numpy as np

from . import common
from .line import line_args, line_of
from .. import units
from ..errors import VewireError
from ..fileio import write_json
from ..wire import ideal
from ..wire import line as L

PAPER = {"C_S": 311e-15, "R_L": 233.0, "f_break": 200e6}     # Mensink et al., Fig. 5, 6 and section III.B


def add(sub):
    p = sub.add_parser("ideal", help="ideal source/load impedance for a flat, linear-phase transfer; fitted element")
    line_args(p)
    t = p.add_mutually_exclusive_group(required=True)
    t.add_argument("--zl", help="given load (res:R, cap:C, rc:R,C, rpc:R,C) → ideal source, fitted series capacitor")
    t.add_argument("--zs", help="given source → ideal load, fitted resistor")
    p.add_argument("--td", default="1n", help="target delay t_d (s)")
    p.add_argument("--a", default="0.1", help="target gain A")
    p.add_argument("--f-fit", default="1meg", help="frequency of the element fit (Hz)")
    p.add_argument("--fmax", default="10g", help="end of the frequency grid (Hz)")
    p.add_argument("--mag-tol", type=float, default=0.10, help="magnitude criterion of the fit (relative)")
    p.add_argument("--phase-tol", type=float, default=10.0, help="phase criterion of the fit (degrees)")
    p.add_argument("--gm", default="5u", help="G_M of the capacitive transmitter (S)")
    p.add_argument("--rl", default="16k", help="R_L of the capacitive transmitter (Ω)")
    p.add_argument("--vdd", default="1.2", help="V_DD of the capacitive transmitter (V)")
    p.add_argument("--plot", metavar="PNG", help="|Z| and phase of the ideal impedance and the fitted element")
    common(p)
    p.set_defaults(func=run)


def evaluate(ln, given, side, td, A, f_fit, fmax, mag_tol, phase_tol):
    """Ideal impedance on a grid f_fit … fmax, fitted element, break frequencies, low-frequency limit."""
    f = np.geomspace(f_fit, fmax, int(np.log10(fmax / f_fit) * 200) + 1)
    s = 2j * np.pi * f
    if side == "source":
        z = ideal.ideal_source(s, ln, given, td, A)
        el = ideal.fit(f[0], z[0], "cap")
        limit = ideal.source_cap_limit(ln, given.c, A) if given.kind == "cap" else None
        value = el.c
    else:
        z = ideal.ideal_load(s, ln, given, td, A)
        el = ideal.fit(f[0], z[0], "res")
        limit = ideal.load_res_limit(ln, given.r, A) if given.kind == "res" else None
        value = el.r
    fm, fp = ideal.break_frequency(f, z, el.z(s), mag_tol, phase_tol)
    return {"ideal": side, "frequency": f, "Z_ideal": z, "fit": el.spec, "fit_value": value,
            "fit_method": (f"{'series capacitor C = −1/(ω·Im Z_S,ideal)' if side == 'source' else 'resistor R = Re Z_L,ideal'}"
                           f" at f_fit = {units.eng(f[0], 'Hz')}"),
            "low_frequency_limit": limit, "f_break_magnitude": fm, "f_break_phase": fp,
            "mag_tol": mag_tol, "phase_tol_deg": phase_tol, "_fit": el}


def run(args):
    ln, info = line_of(args)
    side = "source" if args.zl else "load"
    given = L.termination(args.zl or args.zs, "--zl" if args.zl else "--zs")
    td, A = units.parse(args.td, "--td"), units.parse(args.a, "--a")
    if not (0 < A):
        raise VewireError("<command line>", f"--a {args.a}: gain must be > 0")
    r = evaluate(ln, given, side, td, A, units.parse(args.f_fit, "--f-fit"), units.parse(args.fmax, "--fmax"),
                 args.mag_tol, args.phase_tol)
    tx = ideal.cap_transmitter(ln, units.parse(args.gm, "--gm"), units.parse(args.rl, "--rl"),
                               units.parse(args.vdd, "--vdd"))
    e = units.eng
    name, unit, pv = ("C_S", "F", PAPER["C_S"]) if side == "source" else ("R_L", "Ω", PAPER["R_L"])
    print(f"line: R'l = {e(ln.R, 'Ω')}, C'l = {e(ln.C, 'F')}; given {'Z_L' if side == 'source' else 'Z_S'} = "
          f"{given.spec}; target H = {A:g}·e^(−jω·{e(td, 's')})")
    print(f"ideal {side}: fitted {r['fit']} ({r['fit_method']})  [paper: {name} ≈ {e(pv, unit)}]")
    if r["low_frequency_limit"] is not None:
        print(f"  low-frequency limit (closed form): {e(r['low_frequency_limit'], unit)}")

    def fb(x):
        return "holds over the grid" if x is None else e(x, "Hz")

    print(f"  fit breaks: magnitude ±{100 * args.mag_tol:g} % at {fb(r['f_break_magnitude'])}, "
          f"phase ±{args.phase_tol:g}° at {fb(r['f_break_phase'])}  [paper: roughly {e(PAPER['f_break'], 'Hz')}]")
    print(f"capacitive transmitter (R_T = R'l, C_T = C'l): swing G_M·R_L·V_DD = {e(tx['swing'], 'V')} [paper ≈ 100mV]")
    print(f"  C_S from C_S/G_M = R_L·C_T: {e(tx['cs_time_constants'], 'F')}; exact pole–zero cancellation: "
          f"{e(tx['cs_two_pole_exact'], 'F')} (paper's printed form: {e(tx['cs_two_pole_paper_printed'], 'F')})")
    if side == "source":
        print(f"  fitted C_S from the ideal source: {e(r['fit_value'], 'F')}  [paper: C_S ≈ {e(PAPER['C_S'], 'F')}]")
    out = {"line": {"rp": ln.rp, "cp": ln.cp, "length": ln.length, "R_total": ln.R, "C_total": ln.C, **info},
           "given": given.spec, "td": td, "A": A, **{k: v for k, v in r.items() if not k.startswith("_")},
           "cap_transmitter": tx, "paper": PAPER}
    write_json(args.json, out)
    if args.plot:
        plot(args.plot, r, side)


def plot(path, r, side):
    from ..plot import figure, save
    f, z = r["frequency"], r["Z_ideal"]
    zf = r["_fit"].z(2j * np.pi * f)
    fig, (a, b) = figure(2, 1, sharex=True, figsize=(6, 5))
    a.loglog(f, np.abs(z), label=f"Z_{'S' if side == 'source' else 'L'},ideal")
    a.loglog(f, np.abs(zf), "--", label=r["fit"])
    b.semilogx(f, np.degrees(np.angle(z)))
    b.semilogx(f, np.degrees(np.angle(zf)), "--")
    for x in (r["f_break_magnitude"], r["f_break_phase"]):
        if x:
            a.axvline(x, ls=":", c="k")
            b.axvline(x, ls=":", c="k")
    a.set_ylabel("|Z| (Ω)")
    b.set_ylabel("phase (°)")
    b.set_xlabel("f (Hz)")
    a.legend()
    save(fig, path)
