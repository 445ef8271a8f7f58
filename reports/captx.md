# Capacitive transmitter on sky130 met2 (issue 10)

All numbers from vewire's own ngspice runs (tt_025C_1v80, 1.8 V), nets from `vewire route --layer met2` +
`vewire extract` (892.9 Ω/mm, 77.97 fF/mm). G_M = 2 µS, R_L = 40 kΩ targets; driver lpflow_clkbufkapwr_4.
Reproduce: `vewire captx design --net tests/cases/captx_met2_5mm.spef` (and 10 mm), `vewire captx energy ...`,
`python bench/captx.py`. Energy details: [captx_energy.md](captx_energy.md).

| net | R_T | C_T | C_S (matching) | C_S built | paper C_S | swing G_M R_L V_DD | swing ngspice | delay in→out rise / fall | E_b p=0 / 0.5 / 1 (1 Gb/s) | conventional p=0 / 0.5 / 1 | receiver offset | PRBS-7 eye at 1 Gb/s | highest rate eye > abs(offset) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | 4464 Ω | 389.9 fF | 31.2 fF | 6 × 5.03 = 30.2 fF | 311 fF | 144 mV | 143.8 mV | 5.25 / 6.66 ns | 27.1 / 114.1 / 161.5 fJ/b | 0.0 / 199.1 / 308.6 fJ/b | −8.89 mV | 13.3 mV | 1.62 Gb/s |
| met2 10 mm | 8929 Ω | 779.7 fF | 62.4 fF | 12 × 5.03 = 60.3 fF | 311 fF | 144 mV | 130.7 mV | 4.29 / 4.69 ns | 27.1 / 144.1 / 209.9 fJ/b | 0.0 / 212.2 / 298.9 fJ/b | −8.89 mV | −2.7 mV | 0.71 Gb/s |

E_b at p = 0 is the all-ones sequence (15 µA static); all zeros draws 30.7 µA (55.3 fJ/b), see captx_energy.md.
The paper's 311 fF is for its own line (R' = 0.2 kΩ/mm, C' = 0.28 pF/mm, 10 mm, A = 0.1); sky130 met2 at
minimum width has 4.5× the resistance and 0.28× the capacitance per mm, so C_S is 5× smaller here.

## Eye vs rate (PRBS-7, two periods, half-eye of v(far) − v(vref) at the best phase)

| net | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 4 Gb/s |
|---|---|---|---|---|---|---|---|
| met2 5 mm | 10.7 | 13.3 | 10.4 | 4.4 | −2.2 | −8.9 | −20.0 mV |
| met2 10 mm | 17.1 | −2.7 | −16.9 | −26.9 | −33.9 | −38.6 | −44.8 mV |

Receiver offset (DC sweep of far, up and down, 50 µV steps): out flips at 1.7187 V both ways (no hysteresis),
vref = 1.7276 V → −8.89 mV systematic. The eye stays above |offset| up to 1.62 Gb/s (5 mm) and 0.71 Gb/s
(10 mm), linear interpolation between grid rates. The eye is small (≤ 17 mV of a ±72 mV half swing) for
the same reason the delay is long (below).

## Why TX→RX takes 4–7 ns
Stage times after the input's 50 % (5 mm, rise): d 0.16 ns, far crosses vref 5.83 ns, ob 4.61 ns, out 5.25 ns
(fall: d 0.12, far 0.95, ob 6.48, out 6.66 ns). Far − vref after the rising edge: −79.5 mV before,
−21.6 mV at +1 ns, −8.2 mV at +4 ns, +0.6 mV at +6 ns, +63.5 mV at +39 ns. The driver and the receiver
are fast; the time goes in the far node: **C_S delivers only ~40 % of the swing as the fast coupled step**
(far jumps ≈ 58 mV of 144 mV), the rest arrives with the slow R_L·C_T ≈ 16 ns tail, and the receiver
(threshold vref − 8.9 mV) waits for it. Cause: C_S is sized by its charge-equivalent capacitance measured
with the gate at V_DD (`captx_devices.sp`, vhi = V_DD), but on the line the gate sits at 1.63–1.79 V, so
the nfet MOS capacitor is inverted over a smaller part of d's 0→V_DD swing and couples less charge; the
matching condition C_S/G_M = R_L·C_T is therefore not met in the circuit.

Sizing check (5 mm, measured; E_b at p = 0.5, 1 Gb/s, 500 bits, seed 1; tail current via tail length):

| C_S fingers | tail L | delay rise / fall | far crosses vref (rise) | static I (data 0) | E_b p=0.5 |
|---|---|---|---|---|---|
| 6 (built) | 4 µm | 5.25 / 6.66 ns | 5.83 ns | 30.7 µA | 118.8 fJ |
| 6 | 1 µm | 10.62 / 2.14 ns | 5.61 ns | 59.4 µA | 199.7 fJ |
| 9 | 4 µm | 1.43 / 2.73 ns | 0.56 ns | 30.7 µA | 131.5 fJ |
| 12 | 4 µm | 1.19 / 2.10 ns | 0.50 ns | 30.7 µA | 141.9 fJ |
| 12 | 1 µm | 1.42 / 1.24 ns | 0.51 ns | 59.4 µA | 213.8 fJ |

More tail current alone does not fix it (it moves the amplifier's balance and costs +68 % energy);
1.5× C_S (9 fingers) cuts the delay to 1.4 / 2.7 ns for +11 % energy. The proper fix is to size C_S with the
MOS cap's gate at the line's level (V_DD − swing/2) in `sizing.size` — not made here because the Liberty
model (`vewire.captx.model`, another engineer's) is characterised on the current sizes.
