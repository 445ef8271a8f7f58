"""reports/kit_compare.md: every catalogue cell characterised per corner with plain, Magic C-extracted
and Magic RC-extracted netlists, compared with the kit's Liberty (medians, worst, ps), plus a histogram."""
import time

import numpy as np

from . import cells, compare, delay, liberty_writer, stacheck
from ..extract import cell as extract_cell
from ..fileio import write_text
from ..kit import catalogue, liberty, paths

KINDS = ("plain", "extracted", "rcx")
TARGET = {"plain": 25.0, "extracted": 10.0, "rcx": 10.0}
# model set per netlist kind (docs/char.md "Model set", all 17 cells, median |e| vs the kit at tt/ss/ff):
# C-extracted + combined 7.1/13.6/11.8 %, RC-extracted + binned 7.4/7.0/8.0 %, RC-extracted + combined
# 12.1/8.5/21.0 %; plain + combined 15.6/23.8/13.3 %, plain + binned 20.6/17.7/21.3 %
MODELS = {"plain": "combined", "extracted": "combined", "rcx": "ngspice"}
# synthetic met1-like line for the OpenSTA path check: R' = 125 kΩ/m, C' = 0.2 nF/m (0.2 fF/µm)
LINE = (1.25e5, 2e-10)
LENGTHS = (1e-3, 5e-3)          # m


def run(corner, kind, out_dir, jobs=None):
    """Characterise all cells; returns (Liberty path, [TableError], seconds)."""
    header = liberty.read_header(paths.liberty(corner))
    names = list(catalogue.CELLS)
    net = None if kind == "plain" else extract_cell.netlist_file(names, kind)
    t0 = time.time()
    lib = cells.characterise(delay.Setup(corner, header, MODELS[kind], net), names, jobs)
    seconds = time.time() - t0
    path = out_dir / f"vewire_lpflow__{corner}_{kind}.lib"
    liberty_writer.write(path, f"vewire_lpflow__{corner}", header, lib, f"{kind} netlists, {MODELS[kind]} models")
    return path, compare.compare_files(path, paths.liberty(corner)), seconds


def sta_paths(lib, corner, folder):
    """{length m: {(driver, input edge): % error}} of OpenSTA path delays (driver → synthetic line →
    clkbufkapwr_1) on `lib` vs the kit's Liberty, same SPEF."""
    names = list(catalogue.CELLS)
    out = {}
    for length in LENGTHS:
        a = stacheck.path_delays(lib, names, folder / "ours", names[0], (*LINE, length))
        b = stacheck.path_delays(paths.liberty(corner), names, folder / "kit", names[0], (*LINE, length))
        out[length] = {(n, e): 100 * (a[n][e] / b[n][e] - 1) for n in names for e in a[n]}
    return out


def markdown(results, paths_pct=None):
    """Report text from {(corner, kind): (path, errors, seconds)}."""
    lines = ["# vewire char vs the kit's Liberty", "",
             "All 17 lpflow cells, every arc, the four delay/transition tables on the kit's own axes "
             "(7×7 points each), compared point by point with the kit's Liberty of the same corner. "
             "Regenerate with `make bench` (bench/char.py). |e| is the absolute % error; ps beside it "
             "because % blows up where a delay is near zero.", "",
             "Netlists: plain (the kit's spice), extracted (Magic, parasitic C), rcx (Magic, parasitic R and C); "
             "models: combined (continuous) or ngspice (binned), see docs/char.md \"Model set\".", "",
             "| corner | netlist | models | median abs % | median abs ps | worst % | worst ps | points | target | met |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), (_p, errs, _sec) in results.items():
        o = compare.summary(errs)["overall"]
        lines.append(f"| {corner} | {kind} | {MODELS[kind]} | {o['median_abs_pct']:.1f} | {o['median_abs_ps']:.1f} | "
                     f"{o['worst_pct']:+.0f} | {o['worst_ps']:+.0f} | {o['points']} | ≤ {TARGET[kind]:.0f} | "
                     f"{'yes' if o['median_abs_pct'] <= TARGET[kind] else 'no'} |")
    lines += ["", f"## Per cell (median |e| %, {' / '.join(KINDS)})", ""]
    corners = sorted({c for c, _k in results})
    lines.append("| cell | " + " | ".join(corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    for name in catalogue.CELLS:
        row = []
        for c in corners:
            v = []
            for k in KINDS:
                if (c, k) in results:
                    s = compare.summary(results[(c, k)][1])["cells"].get(name)
                    v.append(f"{s['median_abs_pct']:.1f}" if s else "–")
            row.append(" / ".join(v))
        lines.append(f"| {name.split('__', 1)[1]} | " + " | ".join(row) + " |")
    if paths_pct:
        lines += ["", "## OpenSTA path delays (tt): driver → synthetic line → clkbufkapwr_1, vewire's vs the "
                  "kit's Liberty on the same SPEF", "",
                  f"Line R' = {LINE[0] / 1e3:g} Ω/mm, C' = {LINE[1] * 1e12:g} fF/mm, 4 π segments; "
                  "rise and fall input edges, input transition 50 ps, 5 fF at the output. "
                  "Target: median |e| ≤ 25 % for synthetic lines.", "",
                  "| netlist | length mm | median abs % | worst % |", "|---|---|---|---|"]
        for kind, per in paths_pct.items():
            for length, errs in per.items():
                e = np.array(list(errs.values()))
                lines.append(f"| {kind} | {length * 1e3:g} | {np.median(np.abs(e)):.1f} | "
                             f"{e[np.argmax(np.abs(e))]:+.1f} |")
    return "\n".join(lines) + "\n"


def write(results, md_path, png_path, paths_pct=None):
    write_text(md_path, markdown(results, paths_pct))
    tt = {f"{c} {k}": r[1] for (c, k), r in results.items() if c.startswith("tt")}
    compare.histogram(tt or {f"{c} {k}": r[1] for (c, k), r in results.items()}, png_path,
                      "vewire char vs kit Liberty (delay + transition tables)")
