# Unmet figures

One row per figure the project set itself and has not met. A row's `measured` value is asserted by the
test named in `where` (tests/unmet.py reads this table), so a row cannot go stale silently: when the
figure moves, the test fails until the row is updated — or removed, once the target is met.
`make release` refuses while this table has a row; `.ci/run` prints it after every run.

| id | figure | target | measured | where measured | measured reason |
|---|---|---|---|---|---|
| char-extracted-ss | median \|error\| of all 17 cells' delay/transition tables vs the kit, Magic C-extracted netlists, combined models, ss_100C_1v60 | ≤ 10 % | 13.6 ± 0.1 % | tests/test_char_full.py::test_all_cells_against_kit (slow, `make slow`); reports/kit_compare.md; re-run 2026-12-16: 13.59 % | vewire faster on every table at ss, more with drive strength (signed median _1 −7.7 % … _16 −25.5 %); the RC-extracted netlists with the binned models meet the target here (7.0 %, docs/char.md "Model set") |
| char-extracted-ff | median \|error\| of all 17 cells' delay/transition tables vs the kit, Magic C-extracted netlists, combined models, ff_n40C_1v95 | ≤ 10 % | 11.8 ± 0.1 % | tests/test_char_full.py::test_all_cells_against_kit (slow, `make slow`); reports/kit_compare.md; re-run 2026-12-16: 11.77 % | the small drives slower than the kit (_1 +17 %, _2 +11 %); the kit's isobufsrc_16 tables are inconsistent with its own _8 (tests/test_char_accuracy.py); RC-extracted + binned meets it (8.0 %) |
| power-input-plain | median \|error\| of input-pin internal_power (rise_power/fall_power) vs the kit, plain netlists, tt, isobufsrc_1 + inputiso1p_1 | ≤ 25 % | 30.5 ± 0.1 % | tests/test_char_power.py::test_input_power_plain_against_kit (all 7 cells with input power: 26.5 %, docs/char.md) | ours below the kit at every point (isobufsrc_1 A rise 1.16 vs 2.19 fJ): plain netlists carry no wiring capacitance, the cause that puts their input capacitance up to 40 % below the kit's (tests/test_char.py) |
| power-input-extracted | median \|error\| of input-pin internal_power vs the kit, Magic C-extracted netlist, tt, isobufsrc_1 | ≤ 10 % | 13.1 ± 0.1 % | tests/test_char_power.py::test_input_power_extracted_against_kit (all 7 cells: 10.5 %, docs/char.md) | worst extracted tables isobufsrc_2/4 A rise_power +37 %, isobufsrc_8/16 SLEEP fall_power +34 %; the input capacitance of extracted netlists is within 1.25× of the kit's (tests/test_char.py), the energy is that charge |
