# vewire char vs the kit's Liberty

All 17 lpflow cells, every arc, the four delay/transition tables on the kit's own axes (7×7 points each), compared point by point with the kit's Liberty of the same corner. Regenerate with `make bench` (bench/char.py). |e| is the absolute % error; ps beside it because % blows up where a delay is near zero.

| corner | netlist | median abs % | median abs ps | worst % | worst ps | points | target | met |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | plain | 15.6 | 19.6 | -244 | -711 | 4704 | ≤ 25 | yes |
| tt_025C_1v80 | extracted | 7.1 | 9.7 | +11493 | -698 | 4704 | ≤ 10 | yes |
| ss_100C_1v60 | plain | 23.8 | 72.8 | -252 | -2380 | 4704 | ≤ 25 | yes |
| ss_100C_1v60 | extracted | 13.6 | 43.2 | +218 | -2360 | 4704 | ≤ 10 | no |
| ff_n40C_1v95 | plain | 13.3 | 11.0 | +1838 | -666 | 4704 | ≤ 25 | yes |
| ff_n40C_1v95 | extracted | 11.8 | 12.7 | +4881 | -656 | 4704 | ≤ 10 | no |

## Per cell (median |e| %, plain / extracted)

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

Line R' = 125 Ω/mm, C' = 200 fF/mm, 4 π segments; input transition 50 ps, 5 fF at the output. Target: median |e| ≤ 25 % for synthetic lines.

| netlist | length mm | median abs % | worst % |
|---|---|---|---|
| plain | 1 | 10.5 | -39.2 |
| plain | 5 | 12.0 | -42.9 |
| extracted | 1 | 7.0 | -30.6 |
| extracted | 5 | 9.6 | -38.8 |
