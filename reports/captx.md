# Capacitive transmitter on sky130 met2 (partial, issue 10)

All numbers from vewire's own ngspice runs (tt_025C_1v80), nets from `vewire route --layer met2` +
`vewire extract` (892.9 Ω/mm, 77.97 fF/mm). Stimulus: 20 zeros, 20 ones, one PRBS-7 period, bit time 2 ns.
G_M = 2 µS, R_L = 40 kΩ targets; driver lpflow_clkbufkapwr_4.

| net | R_T | C_T | C_S (matching) | C_S built | paper C_S | swing G_M R_L V_DD | swing ngspice | delay in→out (first rise) | E_b captx (PRBS-7 run) | E_b conventional (same driver, same data) |
|---|---|---|---|---|---|---|---|---|---|---|
| met2 5 mm | 4464 Ω | 389.9 fF | 31.2 fF | 6 × 5.03 = 30.2 fF | 311 fF | 144 mV | 143.8 mV | 5.25 ns | 147.1 fJ/b | 218.0 fJ/b |
| met2 10 mm | 8929 Ω | 779.7 fF | 62.4 fF | 12 × 5.03 = 60.3 fF | 311 fF | 144 mV | 130.7 mV | 4.29 ns | 166.1 fJ/b | 254.8 fJ/b |

The paper's 311 fF is for its own line (R' = 0.2 kΩ/mm, C' = 0.28 pF/mm, 10 mm, A = 0.1); sky130 met2 at
minimum width has 4.5× the resistance and 0.28× the capacitance per mm, so C_S is 5× smaller here.

Not measured yet (not done in the time): the energy at p_trans = 0, 0.5, 1 (the rows above are one
PRBS-7-containing sequence, not a Markov sweep), the PRBS-7 eye-vs-rate search against the receiver's
input offset, and the Liberty/OpenSTA model. The delay of the first rise after 20 zeros is several ns;
why it is this long (receiver tail current vs. the line) has not been analysed. At 1 Gb/s some decks
stop with ngspice "timestep too small" (raised as an error naming the deck), depending on the skewed
inverter's width; not resolved.
