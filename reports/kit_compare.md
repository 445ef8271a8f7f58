# vewire char vs the kit's Liberty

All 17 lpflow cells, every arc, the four delay/transition tables on the kit's own axes (7×7 points each), compared point by point with the kit's Liberty of the same corner. Regenerate with `make bench` (bench/char.py). |e| is the absolute % error; ps beside it because % blows up where a delay is near zero.

Netlists: plain (the kit's spice), extracted (Magic, parasitic C), rcx (Magic, parasitic R and C); models: combined (continuous) or ngspice (binned), see docs/char.md "Model set".

| corner | netlist | models | median abs % | median abs ps | worst % | worst ps | points | target | met |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | plain | combined | 15.6 | 19.6 | -244 | -711 | 4704 | ≤ 25 | yes |
| tt_025C_1v80 | extracted | combined | 7.1 | 9.7 | +11493 | -698 | 4704 | ≤ 10 | yes |
| tt_025C_1v80 | rcx | ngspice | 7.4 | 8.9 | +16663 | -649 | 4704 | ≤ 10 | yes |
| ss_100C_1v60 | plain | combined | 23.8 | 72.8 | -252 | -2380 | 4704 | ≤ 25 | yes |
| ss_100C_1v60 | extracted | combined | 13.6 | 43.2 | +218 | -2360 | 4704 | ≤ 10 | no |
| ss_100C_1v60 | rcx | ngspice | 7.0 | 21.3 | +244 | -1857 | 4704 | ≤ 10 | yes |
| ff_n40C_1v95 | plain | combined | 13.3 | 11.0 | +1838 | -666 | 4704 | ≤ 25 | yes |
| ff_n40C_1v95 | extracted | combined | 11.8 | 12.7 | +4881 | -656 | 4704 | ≤ 10 | no |
| ff_n40C_1v95 | rcx | ngspice | 8.0 | 6.7 | +3571 | -707 | 4704 | ≤ 10 | yes |

## Per cell (median |e| %, plain / extracted / rcx)

| cell | ff_n40C_1v95 | ss_100C_1v60 | tt_025C_1v80 |
|---|---|---|---|
| lpflow_clkbufkapwr_1 | 11.3 / 19.7 / 11.9 | 21.4 / 7.1 / 10.5 | 12.5 / 9.5 / 11.1 |
| lpflow_clkbufkapwr_2 | 8.9 / 11.2 / 8.1 | 17.6 / 11.4 / 6.1 | 11.2 / 2.8 / 7.3 |
| lpflow_clkbufkapwr_4 | 8.2 / 7.8 / 4.8 | 20.9 / 12.0 / 2.8 | 13.8 / 5.6 / 3.9 |
| lpflow_clkbufkapwr_8 | 10.4 / 5.1 / 3.8 | 25.8 / 14.1 / 3.4 | 17.3 / 5.3 / 3.7 |
| lpflow_clkbufkapwr_16 | 17.0 / 7.8 / 4.6 | 29.1 / 19.2 / 4.9 | 23.7 / 10.5 / 5.1 |
| lpflow_clkinvkapwr_1 | 12.3 / 8.3 / 9.8 | 17.1 / 6.8 / 12.5 | 11.9 / 9.9 / 10.1 |
| lpflow_clkinvkapwr_2 | 9.4 / 7.4 / 7.9 | 15.2 / 9.0 / 8.0 | 8.8 / 4.5 / 7.9 |
| lpflow_clkinvkapwr_4 | 10.5 / 7.2 / 3.7 | 16.9 / 12.0 / 3.2 | 10.8 / 4.3 / 3.7 |
| lpflow_clkinvkapwr_8 | 15.3 / 6.5 / 6.0 | 21.2 / 15.0 / 4.5 | 17.1 / 7.7 / 5.0 |
| lpflow_clkinvkapwr_16 | 23.5 / 13.0 / 9.4 | 27.5 / 21.9 / 7.2 | 26.2 / 14.7 / 7.2 |
| lpflow_isobufsrc_1 | 12.1 / 19.3 / 10.2 | 18.6 / 5.7 / 8.2 | 11.6 / 8.1 / 9.3 |
| lpflow_isobufsrc_2 | 8.3 / 13.4 / 5.4 | 18.9 / 9.8 / 4.8 | 6.5 / 3.0 / 5.6 |
| lpflow_isobufsrc_4 | 8.7 / 7.0 / 6.8 | 22.5 / 17.0 / 5.4 | 11.6 / 6.6 / 6.3 |
| lpflow_isobufsrc_8 | 19.0 / 13.1 / 11.7 | 31.4 / 24.1 / 9.1 | 24.6 / 12.4 / 9.4 |
| lpflow_isobufsrc_16 | 40.9 / 33.2 / 26.2 | 46.4 / 38.5 / 18.0 | 43.7 / 33.1 / 22.6 |
| lpflow_inputiso0n_1 | 14.8 / 13.9 / 5.7 | 24.9 / 10.8 / 6.2 | 13.3 / 4.3 / 5.3 |
| lpflow_inputiso1p_1 | 12.2 / 19.8 / 8.6 | 24.9 / 9.3 / 8.5 | 14.2 / 8.6 / 8.1 |

## OpenSTA path delays (tt): driver → synthetic line → clkbufkapwr_1, vewire's vs the kit's Liberty on the same SPEF

Line R' = 125 Ω/mm, C' = 200 fF/mm, 4 π segments; rise and fall input edges, input transition 50 ps, 5 fF at the output. Target: median |e| ≤ 25 % for synthetic lines.

| netlist | length mm | median abs % | worst % |
|---|---|---|---|
| plain | 1 | 9.8 | -39.4 |
| plain | 5 | 9.1 | -42.9 |
| extracted | 1 | 5.0 | -30.6 |
| extracted | 5 | 6.1 | -38.8 |
