"""The kit comparison behind reports/kit_compare.md (+ kit_compare.png): vewire char vs the kit's
Liberty of the same corner, per cell set of the catalogue and netlist kind (models per kitcompare.MODELS).

Stages (each rewrites the report, so a long run shows its progress; decks are cached, a rerun is quick):
issue 7's 17 cells (catalogue.MISSION): full 7×7 tables at tt (plain, extracted); the 3×3 sample
(first/middle/last of each kit axis) at every one of the 16 kit corners, extracted then plain; full tables
at ss_100C_1v60 and ff_n40C_1v95. Issue 16's 17 cells (catalogue.ADDED): full 7×7 tables at tt, plain
and extracted, with the latch's constraint tables. Then the CPU seconds to characterise one cell on a
cold cache. `python bench/char.py -j 3 [--no-full] [--cells mission|added]` (--cells: run one set and
keep the other set's section of the existing report as it was measured).
"""
import argparse
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def one_cell(name):
    """(CPU s, wall s, decks) to characterise one cell at tt with an empty cache."""
    from vewire.char import arcs, cells, delay
    from vewire.kit import catalogue, corner
    with tempfile.TemporaryDirectory() as d:
        old = os.environ.get("VEWIRE_CACHE")
        os.environ["VEWIRE_CACHE"] = d
        try:
            tt = corner.of("tt_025C_1v80")
            c0, t0 = cpu_children(), time.time()
            cells.characterise(delay.Setup(tt), [name], jobs=1)
            n = sum(len(arcs.pieces(s)) for s in arcs.sweeps(catalogue.entry(name, tt))) + 1
            return cpu_children() - c0, time.time() - t0, n
        finally:
            if old is None:
                del os.environ["VEWIRE_CACHE"]
            else:
                os.environ["VEWIRE_CACHE"] = old


def stages(full=True, sets=("mission", "added")):
    """(corner, kind, index, cell set) in the order they run."""
    from vewire.kit import corner as kcorner
    every = kcorner.kit_corners()
    out = []
    if "mission" in sets:
        out += [("tt_025C_1v80", k, "kit", "mission") for k in ("plain", "extracted")]
        out += [(c, k, "sample", "mission") for k in ("extracted", "plain") for c in every]
        if full:
            out += [(c, k, "kit", "mission") for c in ("ss_100C_1v60", "ff_n40C_1v95") for k in ("plain", "extracted")]
    if "added" in sets:
        out += [("tt_025C_1v80", k, "kit", "added") for k in ("plain", "extracted")]
        if "mission" not in sets:       # the mission cells' full tt tables, pooled with them (whole family)
            out += [("tt_025C_1v80", k, "kit", "mission") for k in ("plain", "extracted")]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--no-full", action="store_true", help="skip the full tables at ss/ff and the cold-cache timing")
    ap.add_argument("--cells", choices=("mission", "added"), help="run one cell set; keep the other's section")
    args = ap.parse_args(argv)
    from vewire.char import kitcompare
    from vewire.kit import catalogue, corner as kcorner
    from vewire.report import kit_compare
    out = ROOT / "out" / "char"
    md, png = ROOT / "reports" / "kit_compare.md", ROOT / "reports" / "kit_compare.png"
    sets = (args.cells,) if args.cells else ("mission", "added")
    kept = kit_compare.kept_sections(md.read_text()) if args.cells and md.exists() else {}
    among = {"mission": catalogue.MISSION, "added": catalogue.ADDED}
    results, sta = {}, None
    for key in stages(not args.no_full, sets):
        c, kind, index, cset = key
        t0 = time.time()
        results[key] = kitcompare.run(kcorner.of(c), kind, out, args.jobs, index, among[cset], cset)
        sys.stderr.write(f"bench/char: {c} {kind} {index} {cset} in {time.time() - t0:.0f} s\n")
        if sta is None and ("tt_025C_1v80", "extracted", "kit", "mission") in results:
            tt = kcorner.of("tt_025C_1v80")
            sta = {k: kitcompare.sta_paths(results[(tt.name, k, "kit", "mission")][0], tt, out / f"sta_{k}")
                   for k in ("plain", "extracted")}
        for kind in ("plain", "extracted"):          # the whole family at tt: the two sets pooled
            both = [results.get(("tt_025C_1v80", kind, "kit", k)) for k in ("mission", "added")]
            if all(both):
                results[("tt_025C_1v80", kind, "kit", "all")] = (tuple(r[0] for r in both), both[0][1] + both[1][1],
                                                                 both[0][2] + both[1][2])
        shown = {k: r for k, r in results.items() if k[3] in sets or k[3] == "all"}     # a kept set stays as measured
        cons = {k: kitcompare.constraints(r[0], kcorner.of(k[0])) for k, r in shown.items() if k[3] != "all"}
        kit_compare.write(shown, md, png, sta, cons, kept)
    print(md.read_text())
    if not args.no_full:
        small, large = one_cell("clkbufkapwr_1"), one_cell("isobufsrc_16")
        print(f"char one cell, cold cache, -j 1: clkbufkapwr_1 {small[0]:.1f} CPU s ({small[2]} decks), "
              f"isobufsrc_16 {large[0]:.1f} CPU s ({large[2]} decks), ratio {large[0] / small[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
