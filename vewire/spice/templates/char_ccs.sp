* vewire CCS: the driver cell into a lumped load C through a 0 V sense source, every input
* transition x load x input edge; writes v(in), v(d) and the current into the load i(vs) per run
* (c_<up>_<k>.raw). The load's voltage is v(d) (the sense source carries no voltage), so the charge the
* load received is cl * (v(d) at the end - v(d) at the start): the check of each CCS vector.
* Times: the ramp starts at t0; its 0-100 % time is 'ramp'; tstop and tmax scale with the run; tstop is
* a whole number of tmax (a stop 2 ulp off a step boundary ended clkinvkapwr_2's run in "Timestep too small").
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} cl={{c0}} ramp={{ramp0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' '{{t0}}+ramp' 'v1')
{{driver}}
Vs d dl 0
Cl dl 0 'cl'
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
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
      let tstop = tmax * ceil(tstop / tmax)
      tran $&tmax $&tstop 0 $&tmax
      write c_{$up}_{$r}_{$c}.raw v(in) v(d) i(vs)
    end
  end
end
.endc
.end
