# Code structure

A folder per concern; the command line is a thin layer over them.

| package | holds |
|---|---|
| `vewire/cli/` | argparse and printing only: one module per subcommand with `add(subparsers)` and `run(args)`. A subcommand imports its science inside `run`, so `vewire --help` loads no numpy, scipy, matplotlib or Liberty parser (`tests/test_structure.py` checks it in a subprocess). |
| `vewire/wire/` | the line model (Mensink et al. 2010, `line`), its Talbot inversion (`invlap`), the exact ladder (`ladder`), eyes (`eye`), ideal terminations (`ideal`, incl. `ideal.evaluate` behind `vewire ideal`), `analysis.evaluate` behind `vewire line`, the paper's own figures once (`paper`), the hand R'/C' estimate (`hand`). |
| `vewire/reduce/` | moments (`mna`), Elmore 1948 (`elmore`), AWE (Pillage–Rohrer 1990, `awe`), O'Brien–Savarino 1989 π (`pi_obrien_savarino`), `*R_NET` (`rspef`), per-load delays behind `vewire reduce` (`loads`), `--verify` (`verify`), the Elmore study (`elmore_study`). |
| `vewire/spice/` | deck templates (`templates/*.sp`), `deck` (render, prologue, instances, supplies), `rc` (every RC network written into SPICE), `meas`, `runner`. |
| `vewire/report/` | report writers side by side: `reduce` (`--verify` table and PNG), `elmore` (+ `templates/elmore.md`), `crosstalk`, `accuracy` (study drive), `rctable`, `kit_compare`, `line` (PNGs of `line`/`ideal`). Science modules return numbers; these render them. |
| `drive/`, `char/`, `captx/`, `crosstalk/`, `extract/`, `kit/`, `peer/`, `sta/` | as before (see each doc). `char.kitcompare` runs the kit comparison that `report.kit_compare` writes. |

## RC networks into SPICE: `vewire.spice.rc`

One module writes every RC network a deck contains. A network is a list of element tuples
`(kind 'R'|'C', name, node_a, node_b, value Ω|F)` (ground `'0'`), so the same list feeds nodal matrices
(`wire.ladder.matrices`) and SPICE text:

| function | network |
|---|---|
| `ladder(nodes, r, c, rname, cname)` | uniform π-section ladder along `nodes`: r/n per section, c/n at inner nodes, c/2n at the ends |
| `chain(a, b, inner, n)` | the node list a, inner(1) … inner(n−1), b for `ladder` |
| `spef_net(net, node, rname, cname, miller=1.0, ccname=None, seen=None)` | a SPEF net's resistors and capacitors; coupling C to ground × Miller, or (with `ccname`) between its nodes, each pair once |
| `pi(near, far, c_near, r, c_far, tag)` | the O'Brien–Savarino π |
| `cards(el)` | element tuples → SPICE lines |

Names are patterns with `{k}`, so each deck keeps its readable names; the decks of `drive`, `captx`,
`reduce --verify`, `line --verify` and `crosstalk` are byte-for-byte those written before the writers
were merged (same cache keys). Control language (`.control`, `tran`, `.meas`, `alterparam`) stays in
the `.sp` templates.

## Start-up

`vewire --help` against a bare `python -c "import numpy"` on the shared 8-core machine, whole processes,
median of 10 alternating runs (`python bench/startup.py` prints the same ratio with `time.perf_counter`):

| | `vewire --help` | `import numpy` | ratio |
|---|---|---|---|
| before (every subcommand's science imported) | 12.4 s wall, 3.8 s CPU | 0.72 s wall, 0.30 s CPU | 15.2 (wall) |
| after (science imported in `run`) | 0.83 s wall, 0.20 s CPU | 0.95 s wall, 0.27 s CPU | 0.92 (wall), 0.72 (CPU) |

Target (issue 19): ≤ 3. The machine was loaded (load average ~18) during both runs: the ratio, not
the seconds, is the figure.

## Reports

`make report` regenerates every committed report from the command that made it, one target each
(`make report-line`, `report-elmore`, `report-rctable`, `report-crosstalk`, `report-captx`,
`report-sta`, `report-kit`, `report-accuracy`, `report-peer`); `J=3` sets the ngspice jobs.
`reports/captx.md` is a written summary of the `captx design` runs and `bench/captx.py` (the target
re-runs them; the text is not generated). `report-peer` needs CharLib (`make peer`). The slow tests
moved from `make report` to `make slow`.
