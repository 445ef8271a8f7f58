# Capacitive transmitter in sky130 (issue 10)

Mensink et al., section V.A, Fig. 11, built at transistor level and run in ngspice through the runner.
Done: circuit, sizing, swing, energy per bit vs p_trans (capacitive and conventional), PRBS-7 eye vs rate
against the receiver's measured input offset, per-stage TX→RX delays, the `vewire captx` CLI; the Liberty
model is `vewire.captx.model` (docs/captx_model.md if present). Single-ended only; no DFE.

```
vewire captx design --net net.spef [--gm 2u --rl 40k] [--rate 1g] [--driver CELL] [--json F]
vewire captx energy --net net.spef --rate 1g --ptrans 0:1:0.1 [--bits 1000 --seed 10] [--plots DIR] [--json F]
vewire captx model  --net net.spef -o LIB
```
`--ptrans` takes start:stop:step when the step has a decimal point (`0:1:0.1`), otherwise the usual
start:stop:count or a comma list. `python bench/captx.py` (`make bench`) runs the full sweep on both nets
and writes reports/captx_energy.md + .png (≈1 h of ngspice at 2 jobs on a loaded 8-core machine).

## Module map
- `link.py`: decks (`captx_link.sp` with the receiver fragment `captx_rx.sp`; `captx_conventional.sp`;
  `captx_offset.sp`), supply-charge energy. `link.capacitive(..., amp=...)` overrides receiver sizes.
- `sizing.py`: G_M, R_L, C_S from one device deck. `design.py`: sized link on a SPEF net, step run (swing,
  stage delays, static current), what `design` reports. `energy.py`: Markov source, sweep, fits, plot.
  `eye.py`: PRBS-7 eye, receiver offset, highest rate.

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
  above V_line + V_T and never invert). m fingers of 1 µm × 1 µm; sized by its charge-equivalent
  capacitance ΔQ/V_DD for a 0→V_DD step of d with the gate at V_DD (`captx_devices.sp`): 5.03 fF/finger.
- G_M: nfet W = 0.42 µm, gate driven by `lpflow_clkinvkapwr_1` (data inverted: data 1 releases the line
  to V_DD, as the coupling through C_S pushes it up). G_M = I_on/V_DD at V_DS = V_DD.
- R_L: pfet W = 0.42 µm, gate at 0, source VPWR; R_L = (swing/2)/I at V_SD = swing/2.
- Both lengths are interpolated (log–log) from one ngspice sweep L = 0.5…20 µm (the models stop at 20 µm).
- Receiver (my choice): a 5-transistor amplifier, nfet pair (far vs vref, W/L 4/1 µm), lvt pfet mirror
  (2/0.5 µm; a regular pfet's |V_T| ≈ 1 V put the pair in triode with the inputs at ≈ 1.7 V), tail nfet
  0.42/4 µm gate at V_DD; an inverter skewed to the amplifier's output range (pfet 8 µm, nfet 0.42 µm);
  then `lpflow_clkinvkapwr_1` to the output. vref from a replica of R_L with two G_M replicas in series.
- Sizing targets: G_M = 2 µS, R_L = 40 kΩ (G_M·R_L = 0.08 as the paper's 0.08·V_DD; the paper's
  5 µS / 16 kΩ cannot be met with a minimum-width sky130 pfet, which is above 16 kΩ already at L = 0.5 µm:
  21.5 kΩ measured). C_S = G_M·R_L·C_T.

## Energy
Every powered supply (VPWR, KAPWR, VPB) is integrated with `meas integ` in the deck; E_b = Σ V·Q / bits.

## Measured
tt, 25 °C, 1.8 V on `tests/cases/captx_met2_{5,10}mm.spef`: reports/captx.md and reports/captx_energy.md.
