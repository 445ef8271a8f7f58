* vewire CCS: the driver cell into a lumped load C through a 0 V sense source, every input
* transition x load x input edge; writes v(in), v(d) and the current into the load i(vs) per run
* (c_<up>_<k>.raw). The load's voltage is v(d) (the sense source carries no voltage), so the charge the
* load received is cl * (v(d) at the end - v(d) at the start): the check of each CCS vector.
* Times: the ramp starts at t0; its 0-100 % time is 'ramp'; tstop and tmax scale with the run.
* abstol = 1e-12 A (ngspice's default), not 1e-15: Newton's branch-current test |di| <= reltol*|i| + abstol
* cannot be met below the rounding floor of the capacitors' companion currents, ~ (C/dt) * (a few ulp of
* 1.8 V). At ngspice's first step (tmax/100: 5.7 fs here) a quiet output's load current is already 1e-16
* to 6e-16 A of pure rounding (clkinvkapwr_16 A rise, 66.7 ps, 3.0 fF, extracted); on the input's branch,
* loaded by 40 gates and the extracted junction and wiring caps, it passed 1e-15 A, the step was rejected
* and cut by 8, which raises the floor (i(vs) 6.4e-15 A at dt = 0.7 fs, 8.8e-7 A at 6e-24 s) until
* "Timestep too small" at t = 0.8 fs; the same at the last step before tstop (clkbufkapwr_16 A fall: tran
* takes $&tstop to 6 digits, so the stop is no whole number of steps and the remainder is a sub-fs step).
* Which deck fails is chaotic: Magic writes the C lines in a different order per run, and the same cell
* with its C lines permuted passed or failed at 1e-15. Every extracted deck of the 17 mission cells runs at
* 1e-12 (charge check worst 0.11 %); abstol x the run is < 1e-20 C, < 1e-5 of the smallest vector's charge.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} cl={{c0}} ramp={{ramp0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' '{{t0}}+ramp' 'v1')
{{driver}}
Vs d dl 0
Cl dl 0 'cl'
.options reltol=1e-4 abstol=1e-12 chgtol=1e-18
.control
set k = 0
foreach up {{edges}}
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
  end
  foreach r {{ramps}}
    foreach c {{loads}}
      alterparam cl = $c
      alterparam ramp = $r
      reset
      let tstop = {{t0}} + 2 * $r + {{stop_per_farad}} * ($c + {{c_floor}}) + {{stop_floor}}
      let tmax = ($r + {{tau_per_farad}} * ($c + {{c_floor}})) / {{points_per_edge}}
      tran $&tmax $&tstop 0 $&tmax
      write c_{$up}_{$r}_{$c}.raw v(in) v(d) i(vs)
    end
  end
end
.endc
.end
