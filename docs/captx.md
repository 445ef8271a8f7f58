# Capacitive transmitter in sky130 (issue 10) — partial

Mensink et al., section V.A, Fig. 11, built at transistor level and run in ngspice through the runner.
State: the circuit, the device sizing and the energy integration work and are tested on one net; the
`vewire captx` CLI, the PRBS-7 eye/rate search, the energy-vs-p_trans sweep and the Liberty model are not done.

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

## Measured (tt, 25 °C, 1.8 V; `tests/cases/captx_met2_{5,10}mm.spef`, 20 segments, 2 Gb/s… see report)
See reports/captx.md.
