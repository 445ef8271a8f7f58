# OpenSTA path delays on extracted routes: vewire's Liberty vs the kit's

Each of the 17 lpflow drivers (first arc) → one net → clkbufkapwr_1 (A) → output with 5 fF; input transition 50 ps, rise and fall input edges; OpenSTA 3.1 `report_checks -rise_from/-fall_from in_k -to out_k` (default delay calculator dmp_ceff_elmore), once with vewire's Liberty and once with the kit's, on the same SPEF, tt. Routes: minimum-width straight routes drawn by `vewire route`, extracted by Magic (`vewire extract`), written as 20 π-sections. Regenerate with `python bench/sta_paths.py` (part of `make bench`).

**SPEF used.** `*D_NET` (the detailed ladder): OpenSTA reduces it to a π itself, per edge, with the receiver's pin capacitance (docs/reduce.md shows its π equals vewire's `pi_model` to 6 digits). This is what times both edges. The `*R_NET` written by `vewire reduce` is run too (rows `R_NET`): OpenSTA 3.1 keeps it under the net's rise edge only, so those rows hold only the input edge that makes the net rise (input fall for the clkinvkapwr inverters); the other edge sees the pin load alone and is not counted.

Error = (vewire − kit) / kit of the whole path delay; |e| median over drivers × edges, ps beside.

| vewire netlists | wire | R' Ω/mm | C' fF/mm | SPEF | paths | median abs % (ps) | worst % (ps) | worst path | target | met |
|---|---|---|---|---|---|---|---|---|---|---|
| plain | met2 1 mm | 892.9 | 78.0 | D_NET | 34 | 11.2 (49.0) | -35.9 (-168.7) | lpflow_isobufsrc_16 rise | ≤ 10 | no |
| plain | met2 1 mm | 892.9 | 78.0 | R_NET | 17 | 9.7 (48.3) | -35.6 (-165.4) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| plain | met2 5 mm | 892.9 | 78.0 | D_NET | 34 | 5.1 (91.6) | -26.3 (-383.5) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| plain | met2 5 mm | 892.9 | 78.0 | R_NET | 17 | 8.8 (135.6) | -26.3 (-381.9) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| plain | met4 5 mm | 156.7 | 75.9 | D_NET | 34 | 9.4 (97.5) | -39.9 (-432.2) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| plain | met4 5 mm | 156.7 | 75.9 | R_NET | 17 | 11.7 (134.3) | -39.8 (-429.6) | lpflow_isobufsrc_16 rise | ≤ 10 | no |
| plain | synthetic 1 mm | 125.0 | 200.0 | D_NET | 34 | 9.8 (68.7) | -39.4 (-184.4) | lpflow_isobufsrc_16 fall | ≤ 25 | yes |
| plain | synthetic 1 mm | 125.0 | 200.0 | R_NET | 17 | 10.8 (79.6) | -39.1 (-268.5) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| plain | synthetic 5 mm | 125.0 | 200.0 | D_NET | 34 | 9.1 (173.8) | -43.1 (-976.8) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| plain | synthetic 5 mm | 125.0 | 200.0 | R_NET | 17 | 12.3 (275.4) | -43.0 (-974.2) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| extracted | met2 1 mm | 892.9 | 78.0 | D_NET | 34 | 4.0 (19.5) | -24.2 (-113.8) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | met2 1 mm | 892.9 | 78.0 | R_NET | 17 | 5.2 (23.4) | -24.0 (-111.4) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | met2 5 mm | 892.9 | 78.0 | D_NET | 34 | 3.4 (53.1) | -19.8 (-288.3) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | met2 5 mm | 892.9 | 78.0 | R_NET | 17 | 4.1 (76.9) | -19.9 (-289.1) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | met4 5 mm | 156.7 | 75.9 | D_NET | 34 | 4.7 (50.9) | -33.1 (-358.7) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | met4 5 mm | 156.7 | 75.9 | R_NET | 17 | 9.2 (79.5) | -33.1 (-357.0) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| extracted | synthetic 1 mm | 125.0 | 200.0 | D_NET | 34 | 5.0 (34.1) | -30.6 (-211.6) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| extracted | synthetic 1 mm | 125.0 | 200.0 | R_NET | 17 | 7.0 (46.5) | -30.5 (-209.8) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| extracted | synthetic 5 mm | 125.0 | 200.0 | D_NET | 34 | 6.1 (123.1) | -38.8 (-880.6) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| extracted | synthetic 5 mm | 125.0 | 200.0 | R_NET | 17 | 10.6 (193.7) | -38.8 (-878.7) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| rcx | met2 1 mm | 892.9 | 78.0 | D_NET | 34 | 4.8 (22.8) | -21.1 (-99.4) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | met2 1 mm | 892.9 | 78.0 | R_NET | 17 | 6.7 (29.8) | -21.1 (-98.1) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | met2 5 mm | 892.9 | 78.0 | D_NET | 34 | 4.0 (68.6) | -19.9 (-290.1) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | met2 5 mm | 892.9 | 78.0 | R_NET | 17 | 4.6 (93.2) | -20.1 (-292.0) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | met4 5 mm | 156.7 | 75.9 | D_NET | 34 | 3.5 (37.1) | -31.1 (-337.2) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | met4 5 mm | 156.7 | 75.9 | R_NET | 17 | 6.0 (102.3) | -31.1 (-336.0) | lpflow_isobufsrc_16 rise | ≤ 10 | yes |
| rcx | synthetic 1 mm | 125.0 | 200.0 | D_NET | 34 | 3.7 (29.7) | -28.4 (-196.6) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| rcx | synthetic 1 mm | 125.0 | 200.0 | R_NET | 17 | 6.7 (62.5) | -28.4 (-195.1) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| rcx | synthetic 5 mm | 125.0 | 200.0 | D_NET | 34 | 3.1 (65.5) | -37.8 (-856.6) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |
| rcx | synthetic 5 mm | 125.0 | 200.0 | R_NET | 17 | 6.0 (242.4) | -37.8 (-855.2) | lpflow_isobufsrc_16 rise | ≤ 25 | yes |

## Per driver (`*D_NET`, % error rise / fall, extracted netlists)

| driver | met2 1 mm | met2 5 mm | met4 5 mm |
|---|---|---|---|
| lpflow_clkbufkapwr_1 | +14.9 / +5.0 | +15.0 / +4.2 | +16.4 / +4.0 |
| lpflow_clkbufkapwr_2 | +3.0 / +2.5 | +1.2 / +1.9 | +2.0 / +0.5 |
| lpflow_clkbufkapwr_4 | -1.9 / +3.3 | -3.5 / +3.6 | -4.8 / +1.1 |
| lpflow_clkbufkapwr_8 | -3.5 / +0.5 | -4.1 / +3.2 | -9.1 / -1.1 |
| lpflow_clkbufkapwr_16 | -5.2 / -2.8 | -3.8 / +1.8 | -9.5 / -5.0 |
| lpflow_clkinvkapwr_1 | -4.2 / +12.7 | -4.4 / +10.2 | -5.4 / +12.3 |
| lpflow_clkinvkapwr_2 | -0.7 / +5.6 | +0.1 / +2.7 | -1.9 / +4.2 |
| lpflow_clkinvkapwr_4 | -0.2 / +2.1 | +2.6 / -0.7 | -1.1 / -1.2 |
| lpflow_clkinvkapwr_8 | -2.3 / +1.0 | +2.3 / -1.1 | -4.6 / -3.6 |
| lpflow_clkinvkapwr_16 | -5.9 / +0.9 | +0.9 / -1.1 | -9.1 / -2.9 |
| lpflow_isobufsrc_1 | +15.5 / +4.4 | +15.6 / +3.1 | +16.5 / +2.8 |
| lpflow_isobufsrc_2 | +2.8 / +10.2 | +2.2 / +6.7 | +2.5 / +6.8 |
| lpflow_isobufsrc_4 | -3.9 / +9.1 | -6.1 / +5.4 | -7.2 / +3.1 |
| lpflow_isobufsrc_8 | -11.2 / +0.4 | -12.9 / +2.1 | -17.7 / -6.2 |
| lpflow_isobufsrc_16 | -24.2 / -16.7 | -19.8 / -5.4 | -33.1 / -25.4 |
| lpflow_inputiso0n_1 | +9.8 / +2.8 | +9.5 / +2.0 | +10.4 / +1.0 |
| lpflow_inputiso1p_1 | +12.6 / +5.7 | +14.0 / +2.8 | +14.9 / +1.9 |

Synthetic lines: R' = 125 Ω/mm, C' = 200 fF/mm (the line of reports/kit_compare.md, here with 20 sections and both edges).
Wall time of the STA part: 18 s (Liberty characterisation cached).
