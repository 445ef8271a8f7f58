# Energy per bit of the capacitive link vs transition probability (issue 10)

All numbers from vewire's own ngspice runs (tt_025C_1v80, 1.8 V), `energy.sweep` (the code behind
`vewire captx energy`). Markov source, numpy Generator seed 10, first bit equiprobable (here it drew 1 for
every p = 0 sequence), 1000 bits at 1 Gb/s; VPWR, KAPWR and VPB integrated over the whole sequence.
Conventional = the same lpflow_clkbufkapwr_4 driving the net full swing into lpflow_clkinvkapwr_1.
`bench/captx.py` regenerates this file for both nets at every p (it was not run to completion in this
session: ~1 h of ngspice at 2 jobs on the shared machine); the 10 mm row below has p = 0, 0.5, 1 only.

![E_b vs p_trans](captx_energy.png)

E_b in fJ/bit:

| net | circuit | p=0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1 | static (LS intercept) | slope (LS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | capacitive | 27.1 | 62.4 | 79.0 | 89.5 | 100.3 | 114.1 | 125.1 | 132.5 | 141.5 | 149.7 | 161.5 | 47.5 | 120.0 per unit p |
| met2 5 mm | conventional | 0.0 | 63.3 | 105.8 | 139.3 | 171.8 | 199.1 | 225.2 | 255.4 | 268.4 | 291.6 | 308.6 | 37.6 | 293.6 per unit p |
| met2 10 mm | capacitive | 27.1 | | | | | 144.1 | | | | | 209.9 | 35.6 | 182.9 per unit p |
| met2 10 mm | conventional | 0.0 | | | | | 212.2 | | | | | 298.9 | 20.9 | 298.9 per unit p |

Reading it:
- **Static part.** The p = 0 sequences are all ones. With data 1 the link draws 15 µA (27.1 fJ/b at 1 ns);
  with data 0 the op current is 30.7 µA (55.3 fJ/b; `test_static_energy_matches_op` checks E_b(p=0)
  against the op power × T_b within 1 %, measured 0.0003 %). Almost all of it is the receiver (the
  5-transistor amplifier's tail, the vref replica and the skewed inverter, which sits at mid-rail in one
  state); the transmitter's own static path is G_M·V_DD = 3.6 µA at data 0. Unlike the paper's Fig. 9
  (zero static) this receiver is static, not clocked; a clocked sense amplifier would remove it.
- **Dynamic slope.** 5 mm: 120 fJ/b per unit p capacitive vs 294 conventional (0.41×); 10 mm: 183 vs 299.
  E_b(p) is not a straight line (the LS intercept is above the p = 0 point): the level-dependent
  static current is averaged in only once transitions occur.
- **Conventional at 1 Gb/s** does not swing fully: R·C = 1.74 ns (5 mm) and 6.96 ns (10 mm) exceed the
  bit time, so its energy is below C·V²/2 per transition (632 fJ at 5 mm) and its eye is closed —
  this is the paper's point, and its Fig. 9 runs the conventional scheme at 0.5 Gb/s for that reason.

## Sequence length
E_b of the capacitive link at p = 0.5, 5 mm, same seed: 117.9 / 112.4 / 114.1 fJ at 250 / 500 / 1000 bits
(+1.5 % from 500 to 1000). 1000 bits is the default; 2000 was not run (time).
