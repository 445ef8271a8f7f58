# Capacitive transmitter on sky130 met2 (issue 10)

All numbers from vewire's own ngspice runs (tt_025C_1v80, 1.8 V), nets from `vewire route --layer met2` +
`vewire extract` (892.9 Ω/mm, 77.97 fF/mm). G_M = 2 µS, R_L = 40 kΩ targets; driver lpflow_clkbufkapwr_4.
Reproduce: `vewire captx design --net tests/cases/captx_met2_5mm.spef` (and 10 mm), `vewire captx energy ...`,
`python bench/captx.py` (writes [captx_energy.md](captx_energy.md), which has the stage delays and full sweeps).
Sizing method: [docs/captx.md](../docs/captx.md); Liberty model: [docs/captx_model.md](../docs/captx_model.md).

| net | R_T | C_T | C_S = G_M R_L C_T | C_S built (charge-matched) | paper C_S | swing G_M R_L V_DD | swing ngspice | coupled far step / swing rise / fall | delay in→out rise / fall | E_b p=0 / 0.5 / 1 (1 Gb/s) | conventional p=0 / 0.5 / 1 | receiver offset | PRBS-7 eye at 1 Gb/s | highest rate eye > abs(offset) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | 4464 Ω | 389.9 fF | 31.2 fF | 10 × 4.75 = 47.5 fF | 311 fF | 144 mV | 143.5 mV | 0.984 / 0.985 | 1.27 / 2.37 ns | 27.1 / 129.9 / 196.6 fJ/b | 0.0 / 199.1 / 308.6 fJ/b | −9.15 mV | 50.1 mV | 2.55 Gb/s |
| met2 10 mm | 8929 Ω | 779.7 fF | 62.4 fF | 17 × 4.75 = 80.8 fF | 311 fF | 144 mV | 139.9 mV | 0.966 / 0.980 | 2.41 / 3.87 ns | 27.1 / 157.4 / 243.6 fJ/b | 0.0 / 206.3 / 298.9 fJ/b | −9.15 mV | −0.1 mV | 0.86 Gb/s |

- C_S built: fingers × (charge one finger couples per data edge, 7.87 fC, / the 1.656 V step across it).
  It is above G_M·R_L·C_T because the line needs C_T·swing per edge at once, and the G_M nfet's gate
  feedthrough takes 19.4 fC of it back (sizing.py). The paper's 311 fF is for its own line (R' = 0.2 kΩ/mm,
  C' = 0.28 pF/mm, 10 mm, A = 0.1); sky130 met2 at minimum width has 4.5× the resistance and 0.28× the
  capacitance per mm, so C_S is ~4× smaller here.
- Coupled step: far's change 2·R·C_T after the input edge / its DC swing (1 = matched; the earlier sizing
  gave 0.52 on 5 mm). Swing on 10 mm: 2.8 % below the closed form: G_M's drain (near) sits I·R_T ≈ 30 mV
  below far at data 0, where G_M was sized.
- E_b at p = 0 is the all-ones sequence (15 µA static); all zeros draws 31.7 µA (57 fJ/b).
- Receiver offset: DC sweep of far, up and down, 50 µV steps; systematic (no mismatch model; the paper's
  11 mV is a 1-σ random offset). Highest rate: linear interpolation between grid rates of the eye table.

## Eye vs rate (PRBS-7, two periods, half-eye of v(far) − v(vref) at the best phase)

| net | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 4 Gb/s |
|---|---|---|---|---|---|---|---|
| met2 5 mm | 46.9 | 50.1 | 40.7 | 25.0 | 10.3 | −1.9 | −21.1 mV |
| met2 10 mm | 32.3 | −0.1 | −19.5 | −31.3 | −39.4 | −44.6 | −50.9 mV |

The 10 mm eye is limited by the line itself (R·C = 6.96 ns; far crosses vref 1.6 ns after the edge).

## TX→RX delay: what changed
Before (6 fingers on 5 mm, C_S sized with the MOS cap's gate held at V_DD): 5.25 / 6.66 ns, the far node
stepped only ~40 % of the swing and the rest came on the ~16 ns R_L·C_T tail. With C_S matched by the
charge coupled at the operating point: far crosses vref 0.50 ns after the input (rise), out at 1.27 ns;
fall 2.37 ns (far 0.54 ns, ota 1.44 ns, ob 2.23 ns: the time of the fall is in the receiver's amplifier and skewed inverter, not the line). Stage times per net
in captx_energy.md. Energy for it: +14 % at p = 0.5 on 5 mm (114.1 → 129.9 fJ/b).
