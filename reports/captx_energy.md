# Energy per bit of the capacitive link vs transition probability (issue 10)

All numbers from vewire's own ngspice runs (tt_025C_1v80, 1.8 V), `python bench/captx.py` (`make bench`).
Markov source (numpy Generator seed 10, first bit equiprobable), 1000 bits at 1 Gb/s, supplies VPWR, KAPWR, VPB integrated over the whole sequence; conventional = the same lpflow_clkbufkapwr_4 driving the net full swing into lpflow_clkinvkapwr_1 (`captx_conventional.sp`).

![E_b vs p_trans](captx_energy.png)

| net | circuit | p=0 | p=0.1 | p=0.2 | p=0.3 | p=0.4 | p=0.5 | p=0.6 | p=0.7 | p=0.8 | p=0.9 | p=1 | static (fit) | slope (fit) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | captx | 27.1 | 62.3 | 81.3 | 95.1 | 112.2 | 129.9 | 145.9 | 162.9 | 173.1 | 185.9 | 196.6 | 43.5 fJ/b | 162.4 fJ/b per unit p |
| met2 5 mm | conventional | 0.0 | 63.3 | 105.8 | 139.3 | 171.8 | 199.1 | 225.2 | 255.4 | 268.4 | 291.6 | 308.6 | 37.6 fJ/b | 293.6 fJ/b per unit p |
| met2 10 mm | captx | 27.1 | 69.4 | 94.0 | 112.3 | 133.7 | 157.4 | 176.9 | 197.5 | 211.3 | 227.2 | 243.6 | 46.4 fJ/b | 207.2 fJ/b per unit p |
| met2 10 mm | conventional | 0.0 | 91.4 | 132.8 | 161.4 | 187.6 | 206.3 | 227.2 | 251.0 | 261.7 | 282.3 | 298.9 | 60.8 fJ/b | 260.3 fJ/b per unit p |

E_b in fJ/b. Ones in each sequence: met2 5 mm: [1000, 511, 477, 489, 490, 486, 491, 499, 487, 500, 500]; met2 10 mm: [1000, 511, 477, 489, 490, 486, 491, 499, 487, 500, 500]

## Sequence length

E_b of the capacitive link at p_trans = 0.5, same seed:

| net | 250 bits | 500 bits | 1000 bits | 2000 bits | change 1000→2000 |
|---|---|---|---|---|---|
| met2 5 mm | 138.6 | 130.9 | 132.5 | 133.4 | +0.72% |

## Eye (PRBS-7, two periods, second sampled) and receiver offset

| net | offset (DC sweep, V_in at out = V_DD/2 minus vref) | 0.5 Gb/s | 1 Gb/s | 1.5 Gb/s | 2 Gb/s | 2.5 Gb/s | 3 Gb/s | 4 Gb/s | highest rate with eye > abs(offset) |
|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | -9.15 mV | 46.9 mV | 50.1 mV | 40.7 mV | 25.0 mV | 10.3 mV | -1.9 mV | -21.1 mV | 2.55 Gb/s |
| met2 10 mm | -9.15 mV | 32.3 mV | -0.1 mV | -19.5 mV | -31.3 mV | -39.4 mV | -44.6 mV | -50.9 mV | 0.86 Gb/s |

Eye = half-opening of v(far) − v(vref) at the best sampling phase (lowest '1', minus highest '0').

## TX→RX stage delays (0^20 1^20 0^20 at 2 ns bits; time after the input's 50 %)

| net | edge | d | far | ota | ob | out | coupled step / swing | static supply current |
|---|---|---|---|---|---|---|---|---|
| met2 5 mm | rise | 0.20 ns | 0.50 ns | 1.82 ns | 1.11 ns | 1.27 ns | 0.984 | 31.7 µA |
| met2 5 mm | fall | 0.13 ns | 0.54 ns | 1.44 ns | 2.23 ns | 2.37 ns | 0.985 | 31.7 µA |
| met2 10 mm | rise | 0.27 ns | 1.61 ns | 3.45 ns | 2.18 ns | 2.41 ns | 0.966 | 31.7 µA |
| met2 10 mm | fall | 0.15 ns | 1.57 ns | 2.69 ns | 3.73 ns | 3.87 ns | 0.980 | 31.7 µA |

far: crossing of vref; ota: middle of its range; d, ob, out: V_DD/2 (ob falls when the data rises). Coupled step: far's change 2·R·C_T after the input edge / the DC swing (1 = matched C_S).

## Reading it (written by hand beside the generated tables)
- Sizes: G_M/R_L at the line's data-0 level, C_S matched by the coupled charge (docs/captx.md): 10 fingers
  on 5 mm, 17 on 10 mm. The earlier run of this file (6 / 12 fingers, C_S under-coupling) had E_b(p = 0.5)
  114.1 (5 mm) / 144.1 fJ (10 mm); the matched C_S costs +14 % / +9 % and cut the 5 mm delay from
  5.25 / 6.66 ns to 1.27 / 2.37 ns.
- Static part: p = 0 is all ones (the first bit drew 1): 15 µA, 27.1 fJ/b at 1 ns. With data 0 the op
  current is 31.7 µA (the receiver's tail, the vref replica, the skewed inverter; the transmitter's own
  path is G_M·V_DD = 3.6 µA). The least-squares intercept (43–46 fJ) lies above the p = 0 point because
  the level-dependent static current is averaged in only once transitions occur; E_b(p) is not a line.
- Dynamic slope: 162 (5 mm) and 207 (10 mm) fJ/b per unit p, against 294 and 260 for the conventional
  wire. At p = 0.5 the capacitive link uses 0.65× (5 mm) and 0.76× (10 mm) of the conventional energy.
- The conventional wire at 1 Gb/s does not swing fully (R·C = 1.74 / 6.96 ns), so its energy is below
  C·V²/2 per transition and its eye is closed; the paper's Fig. 9 runs it at 0.5 Gb/s for that reason.
- Sequence length: 1000 bits is within 0.72 % of 2000 bits (5 mm, p = 0.5).
