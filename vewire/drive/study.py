"""`vewire study drive`: every model against ngspice over cells × arcs × met2 lengths × receivers.

Held out: the driver models are fitted on lumped loads (driver_model.FIT_LOADS) and resistively
shielded π loads (shielded.PI_LOADS); every scored point is a distributed met2 line with a receiver
cell, which no fit saw. met2 R' and C' come from
vewire's own Magic extraction of a minimum-width met2 route of each length (vewire.extract).
"""
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import deck, driver_model, path, receiver, reference, shielded
from .. import plot
from ..extract import extract, route, write_spef
from ..kit import catalogue
from ..spice import runner
from ..wire import hand

SEGMENTS = 20          # π-sections in the extracted SPEF (the ngspice ladder is refined on its own)


def met2_spef(length, folder):
    """Draw, extract and write a minimum-width met2 route of `length` (m); returns (SPEF path, extraction)."""
    ly = hand.layer("met2")
    folder = Path(folder)
    mag = folder / f"met2_{length * 1e3:g}mm.mag"
    route.write_mag(route.route("met2", length, ly.width, ly.space), mag)
    r = extract(mag)
    sp = folder / f"met2_{length * 1e3:g}mm.spef"
    write_spef(r, sp, SEGMENTS, net="route")
    return sp, r


def arcs(cells):
    """(cell, 'REL:PIN') for every arc of each cell."""
    return [(c, f"{a.related_pin}:{a.pin}") for c in cells for a in catalogue.entry(c).arcs]


def _arc(corner, cell, arc, nets, receivers, transition, folder, sta):
    """Rows of one driver arc over every length and receiver (one worker process: the driver model is
    fitted once, its ngspice decks run once)."""
    rows = []
    for L, (sp, ex) in nets.items():
        for r in receivers:
            res = path.run(corner, cell, r, sp, transition, arc=arc, sta=sta, jobs=1,
                           out_dir=folder / f"{cell.split('__')[-1]}_{arc.replace(':', '')}_{L * 1e3:g}mm_{r.split('__')[-1]}")
            rows.append({"cell": cell, "arc": arc, "length": L, "receiver": r, "extraction": ex, "result": res})
    return rows


def run(cells, lengths, receivers, corner, transition, folder, jobs=None, sta=True):
    """Rows {cell, arc, length, receiver, result} for every combination (driver arcs in parallel processes:
    the current-source driver model is CPU-bound Python)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nets = {L: met2_spef(L, folder) for L in lengths}
    for r in receivers:              # shared by every path: run once before the workers start
        receiver.characterise(corner, deck.cell(r, corner), reference.COUT, jobs=jobs)
    todo = arcs(cells)
    per_arc = len(lengths) * len(receivers)
    rows, done = {}, 0
    with ProcessPoolExecutor(max_workers=max(1, jobs or runner.jobs_default())) as pool:
        futures = {pool.submit(_arc, corner, c, a, nets, receivers, transition, folder, sta): (c, a) for c, a in todo}
        for f in as_completed(futures):
            rows[futures[f]] = f.result()
            done += per_arc
            sys.stderr.write(f"\rvewire: study drive {done}/{len(todo) * per_arc} paths")
            sys.stderr.flush()
    sys.stderr.write("\n")
    return [row for key in todo for row in rows[key]]


def columns(rows):
    """Model names: vewire's and the reductions, then OpenSTA's calculator/SPEF pairs."""
    e0 = rows[0]["result"]["edges"]["rise"]
    return list(e0["models"]) + list(e0["sta"])


def errors(rows, col, q, length=None):
    """All |relative errors| of quantity q for a model column (both edges), optionally one length."""
    out = []
    for r in rows:
        if length is not None and r["length"] != length:
            continue
        for v in r["result"]["edges"].values():
            m = v["models"].get(col) or v["sta"].get(col)
            out.append(abs(m["error"][q]))
    return out


def summary(rows):
    """{'bounds': line-model worst per bounded quantity, 'ceff': worst agreement, 'ladder': worst count/change}."""
    bounds = {q: max(errors(rows, "line", q)) for q in path.BOUNDS}
    ce = [abs(v["ceff"]["agreement"]) for r in rows for v in r["result"]["edges"].values()]
    lad = [v["ladder"] for r in rows for v in r["result"]["edges"].values()]
    fit = max(v["driver_model_worst_fit"] for r in rows for v in r["result"]["edges"].values())
    return {"bounds": bounds, "ceff_worst_disagreement": max(ce), "ladder_max_count": max(x["count"] for x in lad),
            "ladder_worst_last_change": max(x["last_change"] for x in lad), "driver_fit_worst": fit}


def figure(rows, png):
    """Worst wire-delay and path-delay error against length, one line per model."""
    fig, axs = plot.figure(1, 2, figsize=(11, 4))
    lengths = sorted({r["length"] for r in rows})
    for col in columns(rows):
        for ax, q in zip(axs, ("wire", "path")):
            ax.plot([L * 1e3 for L in lengths], [100 * max(errors(rows, col, q, L)) for L in lengths], "o-",
                    label=col, lw=2.5 if col == "line" else 1)
    for ax, q in zip(axs, ("wire delay", "path delay")):
        ax.set_xlabel("met2 length (mm)")
        ax.set_ylabel(f"worst |error| of {q} vs ngspice (%)")
        ax.set_yscale("log")
        ax.grid(True, which="both", alpha=0.3)
    axs[1].legend(fontsize=7)
    plot.save(fig, png)


def markdown(rows, cmd, png_name, corner, transition):
    """reports/accuracy.md: held-out sets, the bounds, and model × length worst/median errors."""
    s = summary(rows)
    ex = {r["length"]: r["extraction"] for r in rows}
    lengths = sorted(ex)
    cells = sorted({(r["cell"], r["arc"]) for r in rows})
    out = ["# Driver–wire–receiver accuracy: vewire's line model, AWE-2, π, Elmore and OpenSTA vs ngspice", "",
           f"Command: `{cmd}`", "",
           f"Corner {corner}, input transition {transition * 1e12:g} ps, receiver output load "
           f"{rows[0]['result']['cout'] * 1e15:g} fF; {len(cells)} driver arcs × {len(lengths)} lengths × "
           f"{len({r['receiver'] for r in rows})} receiver(s) × 2 edges = {2 * len(rows)} scored points.", "",
           "## Held out", "",
           "Fitted on (driver models): the current source I(t, v) on lumped loads "
           + ", ".join(f"{c * 1e15:.3g}" for c in driver_model.FIT_LOADS) + " fF; its output capacitance on "
           "π loads (C1 – R – C2) " + ", ".join(f"{c1 * 1e15:g} fF – {r:g} Ω – {c2 * 1e15:g} fF"
                                              for c1, r, c2 in shielded.PI_LOADS) + ".", "",
           "Scored on (never seen by a fit): minimum-width met2 lines extracted by vewire (Magic):", "",
           "| length (mm) | R (Ω) | C (fF) | R' (Ω/mm) | C' (fF/mm) |", "|---|---|---|---|---|"]
    for L in lengths:
        e = ex[L]
        out.append(f"| {L * 1e3:g} | {e['R_ohm']:.5g} | {e['C_total_F'] * 1e15:.5g} | {e['R_per_m'] * 1e-3:.5g} | "
                   f"{e['C_total_F'] / L * 1e12:.5g} |")
    out += ["", "receivers: " + ", ".join(sorted({r["receiver"] for r in rows})), "",
            "## The issue's bounds (vewire's line model, worst over every scored point)", "",
            "| quantity | worst error | bound | met |", "|---|---|---|---|"]
    for q, w in s["bounds"].items():
        out.append(f"| {q} | {w:.1%} | {path.BOUNDS[q]:.0%} | {'yes' if w <= path.BOUNDS[q] else '**no**'} |")
    out += ["", f"Ladder: converged at ≤ {s['ladder_max_count']} π-sections, worst last change "
            f"{s['ladder_worst_last_change']:.2%} (criterion < 0.5 %). Effective capacitance: charge-matched and "
            f"delay-matched agree within {s['ceff_worst_disagreement']:.1%} everywhere. Driver-model fit: worst "
            f"error {s['driver_fit_worst']:.1%} (driver-pin delay, far-node delay and slew) on its π training loads.", "",
            "## Model × length: worst / median |error| against ngspice", "",
            "`/detailed`: OpenSTA reads vewire's distributed SPEF and reduces it itself; `/reduced`: OpenSTA reads "
            "vewire's `*R_NET` (π + poles). OpenSTA 3.1 annotates only the rise arc from an `*R_NET` and "
            "`arnoldi` ignores it; those rows show what OpenSTA then reports. OpenSTA's cells are the kit's "
            "Liberty, characterised on layout-extracted netlists: at a table point they are slower than vewire's "
            "ngspice runs of the kit's bare `.spice` netlists (e.g. isobufsrc_16 A→X rise, 122 ps, 55 fF: "
            "Liberty 287 ps, ngspice 176 ps), which dominates OpenSTA's driver-delay error.", ""]
    for q, name in (("wire", "wire delay"), ("sfar", "far-end slew"), ("path", "path delay"), ("tdrv", "driver delay")):
        out += [f"### {name}", "", "| model | " + " | ".join(f"{L * 1e3:g} mm" for L in lengths) + " |",
                "|---|" + "---|" * len(lengths)]
        for col in columns(rows):
            cellv = []
            for L in lengths:
                e = errors(rows, col, q, L)
                cellv.append(f"{max(e):.1%} / {statistics.median(e):.1%}")
            out.append(f"| {col} | " + " | ".join(cellv) + " |")
        out.append("")
    worst = sorted(((abs(v["models"]["line"]["error"]["wire"]), r["cell"].split("__")[-1], r["arc"], e,
                     r["length"]) for r in rows for e, v in r["result"]["edges"].items()), reverse=True)[:8]
    out += ["## Largest line-model wire-delay errors", "", "| error | cell | arc | input edge | length (mm) |",
            "|---|---|---|---|---|"]
    out += [f"| {w:.1%} | {c} | {a} | {e} | {L * 1e3:g} |" for w, c, a, e, L in worst]
    out += ["", f"![worst error against length]({png_name})", ""]
    return "\n".join(out)

