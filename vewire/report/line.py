"""PNGs of `vewire line` (H, step responses, eye against rate) and `vewire ideal` (ideal vs fitted Z)."""
import numpy as np

from ..plot import figure, save


def line_pngs(folder, r, zs, zl):
    """line_H.png, line_step.png, line_eye.png in `folder` from vewire.wire.analysis.evaluate's result."""
    fig, (a, b) = figure(2, 1, sharex=True, figsize=(6, 5))
    a.semilogx(r["frequency"], r["H_mag_db"])
    a.axvline(r["f3db"], ls=":", c="k")
    a.set_ylabel("|H| (dB)")
    a.set_ylim(max(r["H_mag_db"].min(), r["H_mag_db"].max() - 80), r["H_mag_db"].max() + 3)
    b.semilogx(r["frequency"], r["H_phase_deg"])
    b.set_ylabel("phase (°)")
    b.set_xlabel("f (Hz)")
    a.set_title(f"Z_S {zs.spec}, Z_L {zl.spec}")
    save(fig, f"{folder}/line_H.png")
    fig, a = figure(figsize=(6, 4))
    for s in r["step"]:
        a.plot(r["time"] * 1e9, s["_v"], label=f"z = {s['z']:g}")
    a.set_xlabel("t (ns)")
    a.set_ylabel("V (1 V step)")
    a.set_title(f"step response along the line, Z_S {zs.spec}, Z_L {zl.spec}")
    a.legend()
    save(fig, f"{folder}/line_step.png")
    fig, a = figure(figsize=(6, 4))
    ey = r["eye"]
    for key, lab in (("worst_case", "worst case"), ("prbs", f"PRBS-{ey['prbs_order']}")):
        h = np.asarray(ey[key])
        a.loglog(ey["rate"][h > 0], h[h > 0], label=lab)
    a.axhline(ey["min_eye"], ls=":", c="k")
    a.set_xlabel("data rate (b/s)")
    a.set_ylabel("eye height (V, 1 V step)")
    a.set_title(f"eye height against data rate, Z_S {zs.spec}, Z_L {zl.spec}")
    a.legend()
    save(fig, f"{folder}/line_eye.png")


def ideal_png(path, r, side):
    """|Z| and phase of the ideal impedance and the fitted element (vewire.wire.ideal.evaluate's result)."""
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
    a.set_title(f"ideal {side} impedance and the fitted {r['fit']}")
    b.set_ylabel("phase (°)")
    b.set_xlabel("f (Hz)")
    a.legend()
    save(fig, path)
