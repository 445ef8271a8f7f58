# Capacitive transmitter in sky130 (issue 10)

Mensink et al., section V.A, Fig. 11, built at transistor level and run in ngspice through the runner.
Circuit, sizing (C_S matched at the line's operating point), swing, energy per bit vs p_trans (capacitive
and conventional), PRBS-7 eye vs rate against the receiver's measured input offset, per-stage TX→RX
delays, the `vewire captx` CLI, and the link as a Liberty cell OpenSTA times
([docs/captx_model.md](captx_model.md)). Single-ended only; no DFE.

```
vewire captx design --net net.spef [--gm 2u --rl 40k] [--rate 1g] [--driver CELL] [--json F]
vewire captx energy --net net.spef --rate 1g --ptrans 0:1:0.1 [--bits 1000 --seed 10] [--plots DIR] [--json F]
vewire captx model  --net net.spef -o LIB
```
`--ptrans` takes start:stop:step when the step has a decimal point (`0:1:0.1`), otherwise the usual
start:stop:count or a comma list. `python bench/captx.py` (`make bench`) runs the full sweep on both nets
and writes reports/captx_energy.md + .png (≈25 min at 3 jobs on the shared 8-core machine with the conventional decks cached; the sequence-length check runs on 5 mm only).

## Module map
- `link.py`: decks (`captx_link.sp` with the receiver fragment `captx_rx.sp`; `captx_conventional.sp`;
  `captx_offset.sp`), supply-charge energy. `link.capacitive(..., amp=...)` overrides receiver sizes.
- `sizing.py`: G_M, R_L from `captx_devices.sp`, C_S from the charges of `captx_coupling.sp`. `design.py`: sized link on a SPEF net, step run (swing,
  stage delays, static current), what `design` reports. `energy.py`: Markov source, sweep, fits, plot.
  `eye.py`: PRBS-7 eye, receiver offset, highest rate. `model.py`: the Liberty cell (uses `design.setup`).

## ngspice: "timestep too small" at 1 Gb/s (fixed)
Cause, measured: with tmax = tstep = tb/50 the steps through a flat stretch of data are exactly tmax and
land on the bit grid; their float sum ended 2 ulp (2.5e-23 s) short of the next PWL corner (printed time
points 75.90, 75.92 … 76.00 ns, abort at 7.6e-8 s with step 2.5e-23 s on vin#branch). Series source
resistance, 1 fF on d/near, trtol=1, gear all still failed; a tmax that does not divide tb passes.
The decks now use tmax = tb/53 (`link.TMAX_BITS`); the four failing 1000-bit decks (p 0.1/0.3, 5/10 mm) pass.

## Energy, eye, offset, delay: method
- Markov source: first bit equiprobable, each next bit flips with probability p_trans (numpy Generator,
  seed 10). E_b = Σ_s V_s·(−∫i_s dt) / bits over VPWR, KAPWR, VPB; static = least-squares intercept,
  dynamic = slope. Conventional: same driver, same net, full swing, lpflow_clkinvkapwr_1 receiver.
- Receiver offset: `captx_offset.sp` sweeps the far node as a DC source ±50 mV around V_DD − swing/2 in
  50 µV steps, up and down; offset = mean flip input − vref (systematic: the receiver has no mismatch
  model here; the paper's 11 mV is a 1-σ random offset).
- Eye: two PRBS-7 periods; the second is sampled on v(far) − v(vref) at every phase over 4 bit times;
  eye = max over phase of min(lowest '1', −highest '0'). Highest rate: eye > |offset| at it and all
  lower grid rates, linearly interpolated to the first failing rate.
- Stage delays: 0^20 1^20 0^20 at 2 ns bits; times after the input's 50 %: d, ob, out at V_DD/2, far
  where it crosses vref, ota at the middle of its range.

## Circuit (`vewire/spice/templates/captx_link.sp`, `vewire/captx/link.py`)
- Driver: `sky130_fd_sc_hd__lpflow_clkbufkapwr_4` (default) drives node d full swing.
- C_S: `sky130_fd_pr__nfet_01v8` MOS capacitor, gate on the line, source+drain on d, body VGND (an nfet
  has its body in the grounded substrate; with the gate on the line, which sits near V_DD, the channel is
  inverted while d is below ≈ V_line − V_T, which is most of the driver's swing; gate on d would need d
  above V_line + V_T and never invert). m fingers of 1 µm × 1 µm.
- G_M: nfet W = 0.42 µm, gate driven by `lpflow_clkinvkapwr_1` (data inverted: data 1 releases the line
  to V_DD, as the coupling through C_S pushes it up). G_M = I/V_DD with the drain at V_DD − swing.
- R_L: pfet W = 0.42 µm, gate at 0, source VPWR; R_L = swing/I with the drain at V_DD − swing.
- Both lengths are interpolated (log–log) from one ngspice sweep L = 0.5…20 µm (the models stop at 20 µm),
  `captx_devices.sp`, at the line's data-0 level, where together they set the swing.

## Sizing C_S (the matching condition in the circuit)
C_S/G_M = R_L·C_T means the line's coupled step equals its DC swing: no slow R_L·C_T tail. So per data edge
the charge C_T·swing must reach the line at once. `captx_coupling.sp` moves one C_S finger, the sized G_M
and R_L through a data edge at the line's operating point (d 0 → V_DD, line V_DD − swing → V_DD, G_M gate
V_DD → 0, and back; 20 ps ramps, each edge integrated for 1 ns minus the new state's DC current). Measured
(tt): one finger couples 7.87 fC per edge (4.75 fF over its 1.656 V step); G_M's gate feedthrough takes
−19.4 fC (its 0.42 × 16 µm gate releases channel charge into the line as the data rises), R_L −0.2 fC.
Fingers m = (C_T·swing − q_G_M − q_R_L)/q_finger: 5 mm (56.1 fC) 9.63 → 10; 10 mm (112.3 fC) 16.8 → 17.
Left out: the receiver's input pair, −1.3 fC per edge (measured in the link).

Verified in the link (`design.step`: far's change 2·R·C_T after the input edge / its DC swing): 5 mm
0.984 rise / 0.985 fall (tests/test_captx.py). The earlier sizing (C_S = G_M·R_L·C_T with the finger's
C = ΔQ/V_DD measured with the gate held at V_DD: 5.03 fF, 6 fingers on 5 mm) gave 0.52 and 5–7 ns
delays: with the gate at V_DD the finger couples more than on the line, and G_M's feedthrough was ignored.
Likewise R_L was sized at half the swing; at the full swing (its real data-0 operating point) its V/I is
5 % larger, and the DC swing was 151.9 mV, not 144 mV (the earlier 143.8 mV reading was taken before the
unmatched tail had settled). Now 143.5 mV.

- Receiver (my choice): a 5-transistor amplifier, nfet pair (far vs vref, W/L 4/1 µm), lvt pfet mirror
  (2/0.5 µm; a regular pfet's |V_T| ≈ 1 V put the pair in triode with the inputs at ≈ 1.7 V), tail nfet
  0.42/4 µm gate at V_DD; an inverter skewed to the amplifier's output range (pfet 8 µm, nfet 0.42 µm);
  then `lpflow_clkinvkapwr_1` to the output. vref from a replica of R_L with two G_M replicas in series.
- Sizing targets: G_M = 2 µS, R_L = 40 kΩ (G_M·R_L = 0.08 as the paper's 0.08·V_DD; the paper's
  5 µS / 16 kΩ cannot be met with a minimum-width sky130 pfet, which is above 16 kΩ already at L = 0.5 µm:
  21.5 kΩ measured). C_S as above.

## Energy
Every powered supply (VPWR, KAPWR, VPB) is integrated with `meas integ` in the deck; E_b = Σ V·Q / bits.

## Measured
tt, 25 °C, 1.8 V on `tests/cases/captx_met2_{5,10}mm.spef`: reports/captx.md and reports/captx_energy.md.
