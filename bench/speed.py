"""Benchmark (issue 19 item 6): speed side by side in one run, written to reports/speed.md.

1. vewire vs CharLib per cell on the same (kit 7×7) tables, cold: wall, CPU, peak memory of the whole
   process tree (Σ RSS, sampled every 20 ms), vewire at `-j J`; the ngspice share of vewire's wall time
   (fraction of it with ≥ 1 ngspice running, and mean ngspice processes / J). CharLib is one process per cell.
2. `char --cells isobufsrc_16 -j J_EFF`: CPU / (wall × J_EFF), the issue's efficiency (target ≥ 0.75).
3. The whole family (every catalogue cell) at tt, then at every corner of CORNERS (default: the kit's 16), cold, `-j J`.
4. `vewire reduce LINE --elmore` end to end on 10³…10⁶-node lines, against `python -c "import numpy"`.

Environment: CELLS (comma list), J (3), J_EFF (8), CORNERS ("all" or a comma list; a smaller sample is
named in the report), SKIP (comma list of sections 1–4 to leave out). Needs CharLib (`make peer`).
The machine may be shared: the load average is printed beside the figures; compare ratios.
"""
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from vewire import spef
from vewire.fileio import write_text
from vewire.kit import catalogue, corner
from vewire.peer import charlib, resources

ROOT = Path(__file__).resolve().parent.parent
CELLS = os.environ.get("CELLS", "clkbufkapwr_1,isobufsrc_1,clkbufkapwr_8").split(",")
J, J_EFF = int(os.environ.get("J", 3)), int(os.environ.get("J_EFF", 8))
CORNERS = os.environ.get("CORNERS", "all")
SKIP = set(os.environ.get("SKIP", "").split(","))
VEWIRE = str(Path(sys.executable).with_name("vewire"))
TARGET_WALL, TARGET_EFF, TARGET_REDUCE = 0.2, 0.75, 1.5     # issue 19 (reduce: s, 10⁵ nodes)


def say(text):
    sys.stderr.write(f"bench speed: {text}\n")
    sys.stderr.flush()


def load():
    return "load average " + " ".join(f"{x:.1f}" for x in os.getloadavg())


def mb(u):
    return f"{u.peak_rss / 2**20:.0f}"


def per_cell(work, tt):
    lines = ["## vewire vs CharLib per cell (kit 7×7 tables, tt, cold)", "",
             f"vewire `char -j {J}`; CharLib one process per cell. Peak memory: Σ RSS of the whole process tree.",
             "ngspice share: fraction of vewire's wall time with at least one ngspice running / mean ngspice "
             f"processes per worker slot (-j {J}).", "",
             "| cell | CharLib wall s | CPU s | peak MB | vewire wall s | CPU s | peak MB | ngspice share | "
             "wall ratio | CPU ratio | memory ratio |", "|---|" + "---|" * 10]
    worst = 0.0
    for name in CELLS:
        say(f"{name}: CharLib … ({load()})")
        c = charlib.run_charlib([catalogue.full_name(name)], tt, work / name, None, tt.header, tree=True)
        c = next(iter(c.values()))
        say(f"{name}: vewire -j {J} …")
        v = charlib.run_vewire([catalogue.full_name(name)], tt, work / name, jobs=J, tree=True)
        if c.error or v.error:
            lines.append(f"| {name} | failed: {c.error or v.error} |" + " |" * 9)
            continue
        cu, vu = c.usage, v.usage
        r = resources.ratio(vu, cu)
        worst = max(worst, r["wall"])
        lines.append(f"| {name} | {cu.wall:.1f} | {cu.cpu:.1f} | {mb(cu)} | {vu.wall:.1f} | {vu.cpu:.1f} | {mb(vu)} | "
                     f"{vu.any_busy:.2f} / {vu.busy / J:.2f} | {r['wall']:.2f}× | {r['cpu']:.2f}× | {r['peak_rss']:.2f}× |")
    lines += ["", f"Worst wall ratio {worst:.2f}× (target ≤ {TARGET_WALL}×): "
              + ("met." if worst <= TARGET_WALL else "NOT met at this -j."), ""]
    return lines


def efficiency(work, tt):
    name = "isobufsrc_16"
    say(f"{name}: vewire -j {J_EFF} ({load()})")
    v = charlib.run_vewire([catalogue.full_name(name)], tt, work / "eff", jobs=J_EFF, tree=True).usage
    eff = v.cpu / (v.wall * J_EFF)
    return [f"## `vewire char --cells {name} -j {J_EFF}` (cold)", "",
            f"wall {v.wall:.1f} s, CPU {v.cpu:.1f} s, efficiency CPU / (wall × {J_EFF}) = **{eff:.2f}** "
            f"(target ≥ {TARGET_EFF}); mean ngspice processes {v.busy:.2f} of {J_EFF}, "
            f"≥ 1 running {v.any_busy:.0%} of the wall time; peak memory {mb(v)} MB; {load()} at the end.", ""]


def family(work):
    names = corner.kit_corners() if CORNERS == "all" else CORNERS.split(",")
    runs, failed = {}, {}
    for c in ["tt_025C_1v80"] + [n for n in names if n != "tt_025C_1v80"]:
        say(f"family at {c} … ({load()})")
        d = work / "family" / c
        d.mkdir(parents=True, exist_ok=True)
        env = {**os.environ, "VEWIRE_CACHE": str(d / "cache")}
        u = resources.run([VEWIRE, "char", "--cells", "all", "--corner", c, "-j", str(J), "-o", str(d / "lib.lib")],
                          ROOT, d / "char.log", env)
        if u.returncode:
            failed[c] = (d / "char.log").read_text().strip().splitlines()[-1]
            say(f"family at {c} FAILED: {failed[c]}")
        else:
            runs[c] = u
    chosen = [runs[c] for c in names if c in runs]
    sample = "all the kit's corners" if CORNERS == "all" else f"a sample of {len(names)} corners ({', '.join(names)})"
    tt = runs.get("tt_025C_1v80")
    lines = [f"## The whole family ({len(catalogue.select('all'))} cells), cold, `-j {J}`", "",
             f"tt_025C_1v80: {tt.wall:.0f} s wall, {tt.cpu:.0f} s CPU." if tt else "tt_025C_1v80: failed.",
             f"{sample}: {sum(u.wall for u in chosen):.0f} s wall, {sum(u.cpu for u in chosen):.0f} s CPU "
             f"({len(chosen)} corners ran, {sum(u.wall for u in chosen) / max(len(chosen), 1):.0f} s per corner)."]
    lines += [f"- {c}: vewire char FAILED: {why}" for c, why in failed.items()]
    return lines + [""]


def wall(cmd):
    t = time.perf_counter()
    subprocess.run(cmd, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return time.perf_counter() - t


def reduce_scaling(work):
    numpy = statistics.median(wall([sys.executable, "-c", "import numpy"]) for _ in range(5))
    lines = ["## `vewire reduce LINE --elmore`, end to end (uniform 10 mm line, N segments)", "",
             f"`python -c \"import numpy\"`: {numpy:.2f} s (median of 5). Reduce: best of 3 (10⁶: one run).", "",
             "| nodes | wall s | × numpy import |", "|---|---|---|"]
    at_1e5 = None
    for n in (10 ** 3, 10 ** 4, 10 ** 5, 10 ** 6):
        f = work / f"line_{n}.spef"
        spef.write(spef.uniform_line("line", 200e3, 0.2e-9, 10e-3, n), f)
        t = min(wall([VEWIRE, "reduce", str(f), "--elmore"]) for _ in range(1 if n > 10 ** 5 else 3))
        at_1e5 = t if n == 10 ** 5 else at_1e5
        lines.append(f"| {n:,} | {t:.2f} | {t / numpy:.1f} |")
        say(f"reduce {n}: {t:.2f} s")
    lines += ["", f"10⁵ nodes: {at_1e5:.2f} s (target ≤ {TARGET_REDUCE} s, i.e. ≤ {TARGET_REDUCE / 0.195:.1f}× the "
              f"issue's 0.195 s numpy import; here {at_1e5 / numpy:.1f}×).", ""]
    return lines


def main():
    tt = corner.of("tt_025C_1v80")
    md = ["# Speed (issue 19): `python bench/speed.py` (`make bench`)", "",
          f"Machine: {os.cpu_count()} cores, shared; {load()} at the start. Wall seconds depend on the load: "
          "compare the ratios, which were taken under the same load.", ""]
    with tempfile.TemporaryDirectory(prefix="vewire_speed_") as d:
        work = Path(d)
        for k, section in (("1", lambda: per_cell(work / "cells", tt)), ("2", lambda: efficiency(work, tt)),
                           ("3", lambda: family(work)), ("4", lambda: reduce_scaling(work))):
            if k not in SKIP:
                md += section()
                say("so far:\n" + "\n".join(md))
    md.append(f"{load()} at the end.")
    write_text(ROOT / "reports/speed.md", "\n".join(md) + "\n")
    print("\n".join(md))
    return 0


if __name__ == "__main__":
    sys.exit(main())
