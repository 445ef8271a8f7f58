"""Benchmark `vewire char`: CPU seconds (ngspice, single core) to characterise one cell on a cold
cache, small vs large drive side by side; then the full kit comparison (17 cells × tt/ss/ff ×
plain/extracted/rcx) written to reports/kit_compare.md + reports/kit_compare.png (cached decks reused).
"""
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


def main():
    from vewire.char import kitcompare
    from vewire.report import kit_compare
    from vewire.kit import corner as kcorner, paths
    small = one_cell("clkbufkapwr_1")
    large = one_cell("isobufsrc_16")
    print(f"char one cell, cold cache, -j 1: clkbufkapwr_1 {small[0]:.1f} CPU s ({small[2]} decks), "
          f"isobufsrc_16 {large[0]:.1f} CPU s ({large[2]} decks), ratio {large[0] / small[0]:.1f}")
    out = ROOT / "out" / "char"
    results = {}
    for corner in paths.CORNERS:
        for kind in kitcompare.KINDS:
            results[(corner, kind)] = kitcompare.run(kcorner.of(corner), kind, out)
    tt = paths.CORNERS[0]
    sta = {k: kitcompare.sta_paths(results[(tt, k)][0], kcorner.of(tt), out / f"sta_{k}") for k in ("plain", "extracted")}
    cons = {key: kitcompare.constraints(r[0], kcorner.of(key[0])) for key, r in results.items()}
    kit_compare.write(results, ROOT / "reports" / "kit_compare.md", ROOT / "reports" / "kit_compare.png", sta, cons)
    print((ROOT / "reports" / "kit_compare.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
