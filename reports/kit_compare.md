# vewire char vs the kit's Liberty

All 17 lpflow cells, every arc, the four delay/transition tables, compared point by point with the kit's Liberty of the same corner. Grid "7×7 (full)": every point of the kit's own axes; "3×3 sample": the first, middle and last point of each kit axis (`vewire char --index sample`), the stated sample run at all 16 kit corners. Regenerate with `make report-kit` (bench/char.py). |e| is the absolute % error; ps beside it because % blows up where a delay is near zero. Pin caps: median |e| of rise_capacitance / fall_capacitance over the 24 input pins (threshold-window method, docs/char.md), here read from each run's own netlist; `vewire char` reads them from RC-extracted decks by default (`--pincap-netlist rcx`: 4.0 / 3.3 % at tt, tests/test_char_pincap.py).

Netlists: plain (the kit's spice), extracted (Magic, parasitic C), rcx (Magic, parasitic R and C); models: combined (continuous) or ngspice (binned), see docs/char.md "Model set".

| corner | netlist | models | grid | median abs % | median abs ps | worst % | worst ps | points | pin cap rise / fall % | target | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v95 | extracted | combined | 7×7 (full) | 11.8 | 12.7 | +4881 | -656 | 4704 | 7.6 / 2.9 | ≤ 10 | no |
| ff_n40C_1v95 | plain | combined | 7×7 (full) | 13.3 | 11.0 | +1838 | -666 | 4704 | 23.0 / 17.9 | ≤ 25 | yes |
| ss_100C_1v60 | extracted | combined | 7×7 (full) | 13.6 | 43.2 | +218 | -2360 | 4704 | 13.1 / 9.8 | ≤ 10 | no |
| ss_100C_1v60 | plain | combined | 7×7 (full) | 23.8 | 72.8 | -252 | -2380 | 4704 | 33.5 / 28.3 | ≤ 25 | yes |
| tt_025C_1v80 | extracted | combined | 7×7 (full) | 7.1 | 9.7 | +11493 | -698 | 4704 | 10.9 / 5.9 | ≤ 10 | yes |
| tt_025C_1v80 | plain | combined | 7×7 (full) | 15.6 | 19.6 | -244 | -711 | 4704 | 26.1 / 22.5 | ≤ 25 | yes |
| ff_100C_1v65 | extracted | combined | 3×3 sample | 13.3 | 19.3 | +3260 | -621 | 864 | – | ≤ 10 | no |
| ff_100C_1v65 | plain | combined | 3×3 sample | 13.1 | 13.9 | +2696 | -634 | 864 | – | ≤ 25 | yes |
| ff_100C_1v95 | extracted | combined | 3×3 sample | 12.0 | 15.6 | +1443 | -673 | 864 | – | ≤ 10 | no |
| ff_100C_1v95 | plain | combined | 3×3 sample | 14.8 | 14.6 | -1328 | -682 | 864 | – | ≤ 25 | yes |
| ff_n40C_1v56 | extracted | combined | 3×3 sample | 12.4 | 20.9 | +9338 | -583 | 864 | – | ≤ 10 | no |
| ff_n40C_1v56 | plain | combined | 3×3 sample | 13.4 | 14.7 | +6415 | -600 | 864 | – | ≤ 25 | yes |
| ff_n40C_1v65 | extracted | combined | 3×3 sample | 12.0 | 18.8 | +4547 | -608 | 864 | – | ≤ 10 | no |
| ff_n40C_1v65 | plain | combined | 3×3 sample | 13.4 | 14.2 | +3765 | -623 | 864 | – | ≤ 25 | yes |
| ff_n40C_1v76 | extracted | combined | 3×3 sample | 12.2 | 16.8 | +32128 | -635 | 864 | – | ≤ 10 | no |
| ff_n40C_1v76 | plain | combined | 3×3 sample | 13.7 | 13.7 | +10907 | -648 | 864 | – | ≤ 25 | yes |
| ff_n40C_1v95 | extracted | combined | 3×3 sample | 12.6 | 15.7 | +1097 | -656 | 864 | – | ≤ 10 | no |
| ff_n40C_1v95 | plain | combined | 3×3 sample | 14.1 | 12.8 | +472 | -665 | 864 | – | ≤ 25 | yes |
| ss_100C_1v40 | extracted | combined | 3×3 sample | 14.8 | 74.4 | +130 | -4462 | 864 | – | ≤ 10 | no |
| ss_100C_1v40 | plain | combined | 3×3 sample | 23.7 | 124.6 | -118 | -4492 | 864 | – | ≤ 25 | yes |
| ss_100C_1v60 | extracted | combined | 3×3 sample | 13.5 | 46.9 | +218 | -2353 | 864 | – | ≤ 10 | no |
| ss_100C_1v60 | plain | combined | 3×3 sample | 23.7 | 75.4 | -252 | -2373 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v28 | extracted | combined | 3×3 sample | 14.6 | 87.4 | -47 | -2136 | 864 | – | ≤ 10 | no |
| ss_n40C_1v28 | plain | combined | 3×3 sample | 23.7 | 130.2 | -67 | -2365 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v35 | extracted | combined | 3×3 sample | 13.6 | 94.7 | -61 | -4322 | 864 | – | ≤ 10 | no |
| ss_n40C_1v35 | plain | combined | 3×3 sample | 22.0 | 153.5 | -67 | -4462 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v40 | extracted | combined | 3×3 sample | 12.9 | 85.7 | -64 | -4433 | 864 | – | ≤ 10 | no |
| ss_n40C_1v40 | plain | combined | 3×3 sample | 22.0 | 136.0 | -66 | -4490 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v44 | extracted | combined | 3×3 sample | 12.5 | 57.6 | -63 | -2261 | 864 | – | ≤ 10 | no |
| ss_n40C_1v44 | plain | combined | 3×3 sample | 22.9 | 101.4 | -66 | -2347 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v60 | extracted | combined | 3×3 sample | 11.1 | 46.0 | -69 | -2412 | 864 | – | ≤ 10 | no |
| ss_n40C_1v60 | plain | combined | 3×3 sample | 21.7 | 76.9 | -94 | -2438 | 864 | – | ≤ 25 | yes |
| ss_n40C_1v76 | extracted | combined | 3×3 sample | 10.3 | 21.2 | -69 | -744 | 864 | – | ≤ 10 | no |
| ss_n40C_1v76 | plain | combined | 3×3 sample | 23.2 | 43.8 | -100 | -765 | 864 | – | ≤ 25 | yes |
| tt_025C_1v80 | extracted | combined | 3×3 sample | 7.7 | 10.4 | +11493 | -695 | 864 | – | ≤ 10 | yes |
| tt_025C_1v80 | plain | combined | 3×3 sample | 16.4 | 23.2 | -244 | -709 | 864 | – | ≤ 25 | yes |
| tt_100C_1v80 | extracted | combined | 3×3 sample | 7.0 | 9.6 | +3399 | -710 | 864 | – | ≤ 10 | yes |
| tt_100C_1v80 | plain | combined | 3×3 sample | 16.5 | 22.7 | +794 | -723 | 864 | – | ≤ 25 | yes |

## Per cell, full tables (median |e| %, plain / extracted / rcx)

| cell | ff_n40C_1v95 | ss_100C_1v60 | tt_025C_1v80 |
|---|---|---|---|
| lpflow_clkbufkapwr_1 | 11.3 / 19.7 | 21.4 / 7.1 | 12.5 / 9.5 |
| lpflow_clkbufkapwr_2 | 8.9 / 11.2 | 17.6 / 11.4 | 11.2 / 2.8 |
| lpflow_clkbufkapwr_4 | 8.2 / 7.8 | 20.9 / 12.0 | 13.8 / 5.6 |
| lpflow_clkbufkapwr_8 | 10.4 / 5.1 | 25.8 / 14.1 | 17.3 / 5.3 |
| lpflow_clkbufkapwr_16 | 17.0 / 7.8 | 29.1 / 19.2 | 23.7 / 10.5 |
| lpflow_clkinvkapwr_1 | 12.3 / 8.3 | 17.1 / 6.8 | 11.9 / 9.9 |
| lpflow_clkinvkapwr_2 | 9.4 / 7.4 | 15.2 / 9.0 | 8.8 / 4.5 |
| lpflow_clkinvkapwr_4 | 10.5 / 7.2 | 16.9 / 12.0 | 10.8 / 4.3 |
| lpflow_clkinvkapwr_8 | 15.3 / 6.5 | 21.2 / 15.0 | 17.1 / 7.7 |
| lpflow_clkinvkapwr_16 | 23.5 / 13.0 | 27.5 / 21.9 | 26.2 / 14.7 |
| lpflow_isobufsrc_1 | 12.1 / 19.3 | 18.6 / 5.7 | 11.6 / 8.1 |
| lpflow_isobufsrc_2 | 8.3 / 13.4 | 18.9 / 9.8 | 6.5 / 3.0 |
| lpflow_isobufsrc_4 | 8.7 / 7.0 | 22.5 / 17.0 | 11.6 / 6.6 |
| lpflow_isobufsrc_8 | 19.0 / 13.1 | 31.4 / 24.1 | 24.6 / 12.4 |
| lpflow_isobufsrc_16 | 40.9 / 33.2 | 46.4 / 38.5 | 43.7 / 33.1 |
| lpflow_inputiso0n_1 | 14.8 / 13.9 | 24.9 / 10.8 | 13.3 / 4.3 |
| lpflow_inputiso1p_1 | 12.2 / 19.8 | 24.9 / 9.3 | 14.2 / 8.6 |

## OpenSTA path delays (tt): driver → synthetic line → clkbufkapwr_1, vewire's vs the kit's Liberty on the same SPEF

Line R' = 125 Ω/mm, C' = 200 fF/mm, 4 π segments; rise and fall input edges, input transition 50 ps, 5 fF at the output. Target: median |e| ≤ 25 % for synthetic lines.

| netlist | length mm | median abs % | worst % |
|---|---|---|---|
| plain | 1 | 9.8 | -39.4 |
| plain | 5 | 9.1 | -42.9 |
| extracted | 1 | 5.0 | -30.7 |
| extracted | 5 | 6.1 | -38.8 |
