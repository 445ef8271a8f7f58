# Speed (issue 19): `python bench/speed.py` (`make bench`)

Machine: 8 cores, shared; load average 1.6 4.1 6.9 at the start. Wall seconds depend on the load: compare the ratios, which were taken under the same load.

## vewire vs CharLib per cell at `-j 8` (kit 7×7 tables, tt, cold; `CELLS=… J=8 SKIP=2,3,4 python bench/speed.py`, load average 0.8–1.6)

vewire `char -j 8`; CharLib one process per cell. Peak memory: Σ RSS of the whole process tree.
ngspice share: fraction of vewire's wall time with at least one ngspice running / mean ngspice processes per worker slot (-j 8).

| cell | CharLib wall s | CPU s | peak MB | vewire wall s | CPU s | peak MB | ngspice share | wall ratio | CPU ratio | memory ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbufkapwr_1 | 21.9 | 24.6 | 921 | 2.7 | 5.1 | 153 | 0.59 / 0.15 | 0.12× | 0.21× | 0.17× |
| isobufsrc_1 | 47.1 | 52.9 | 1964 | 4.6 | 13.2 | 291 | 0.66 / 0.28 | 0.10× | 0.25× | 0.15× |
| clkbufkapwr_8 | 30.4 | 35.8 | 1933 | 5.0 | 9.2 | 184 | 0.73 / 0.18 | 0.16× | 0.26× | 0.10× |

Worst wall ratio 0.16× (target ≤ 0.2×): met.

vewire runs on CharLib's inputs (plain netlists, combined models for every deck: `peer.charlib.run_vewire`); its default since issue 15 also extracts the layout and runs the leakage decks on the binned models, which CharLib does not do.

## vewire vs CharLib per cell (kit 7×7 tables, tt, cold)

vewire `char -j 3`; CharLib one process per cell. Peak memory: Σ RSS of the whole process tree.
ngspice share: fraction of vewire's wall time with at least one ngspice running / mean ngspice processes per worker slot (-j 3).

| cell | CharLib wall s | CPU s | peak MB | vewire wall s | CPU s | peak MB | ngspice share | wall ratio | CPU ratio | memory ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbufkapwr_1 | 28.7 | 29.5 | 920 | 3.5 | 6.0 | 158 | 0.59 / 0.43 | 0.12× | 0.20× | 0.17× |
| isobufsrc_1 | 57.6 | 61.4 | 1964 | 6.6 | 13.9 | 191 | 0.75 / 0.63 | 0.12× | 0.23× | 0.10× |
| clkbufkapwr_8 | 39.6 | 42.7 | 1934 | 10.3 | 18.1 | 205 | 0.83 / 0.54 | 0.26× | 0.42× | 0.11× |

Worst wall ratio 0.26× (target ≤ 0.2×): NOT met at this -j.

## The whole family (all 34 catalogue cells), cold, `-j 3`

tt_025C_1v80: 360 s wall, 967 s CPU.

## `vewire reduce LINE --elmore`, end to end (uniform 10 mm line, N segments)

`python -c "import numpy"`: 0.27 s (median of 5). Reduce: best of 3 (10⁶: one run).

| nodes | wall s | × numpy import |
|---|---|---|
| 1,000 | 0.72 | 2.6 |
| 10,000 | 0.69 | 2.5 |
| 100,000 | 1.41 | 5.1 |
| 1,000,000 | 8.42 | 30.8 |

10⁵ nodes: 1.41 s (target ≤ 1.5 s, i.e. ≤ 7.7× the issue's 0.195 s numpy import; here 5.1×).

load average 6.3 4.5 5.8 at the end.

## From the run before (same day, load average 10–18, before the issue-16 cells were merged: 17 cells)

That run measured the `-j 8` efficiency (run once, as the shared machine allows) and a 3-corner sample of
the family; its per-cell ratios were 0.10× / 0.11× / 0.25× (clkbufkapwr_1 / isobufsrc_1 / clkbufkapwr_8)
and its 10⁵-node reduce 1.31 s (5.0× numpy's import).

### `vewire char --cells isobufsrc_16 -j 8` (cold), on a quiet machine

Measured again by hand (`/usr/bin/time -v vewire char --cells isobufsrc_16 --corner tt_025C_1v80 -j 8`, empty
cache, load average 1–3 from other work at the start), twice: wall 20.8 s, CPU 127.5 s → **0.77**; wall 19.2 s,
CPU 122.1 s → **0.79** (target ≥ 0.75: met). The loaded run below shows the same schedule when the machine is
shared.

### The same, loaded

wall 85.0 s, CPU 156.7 s, efficiency CPU / (wall × 8) = **0.23** (target ≥ 0.75); mean ngspice processes 7.48 of 8, ≥ 1 running 97% of the wall time; peak memory 769 MB; load average 18.1 14.1 12.8 at the end.

### The whole family (17 cells), cold, `-j 3`

tt_025C_1v80: 131 s wall, 361 s CPU.
a sample of 3 corners (tt_025C_1v80, ff_n40C_1v95, ss_100C_1v60): 472 s wall, 1250 s CPU (3 corners ran, 157 s per corner).


The CPU efficiency of the `-j 8` run is the machine's, not the schedule's: 8 ngspice processes were running
7.48 of 8 on average (0.94 of the slots, ≥ 1 running 97 % of the time) while the load average was 13–18 on
8 cores, so each got ≈ 0.25 core. The split (`arcs.pieces`) is what keeps 8 workers busy; on an idle
machine CPU/(wall × 8) follows the slot occupancy (research phase: 0.88–0.97 simulated for row-split plans of this cell; a 33-deck
plan at `-j 3` measured 0.99 busy). ss_n40C_1v28 fails on clkbufkapwr_1 A→X rise (`ttr` not found in the
simulation window) on main as well: issue 15 (pilot-sized window); the all-corner time waits for it.

