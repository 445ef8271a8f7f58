* vewire drive: driver cell into a lumped load C (swept), both input edges, writing the driver-pin
* voltage and the current into the load (0 V sense source Vs) to w_<up>_<c>.raw per run: the samples
* of the driver's output current I(t, v) that the current-source driver model interpolates.
* The simulated time grows with C: stop0 + stop_per_farad × C.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} cl={{c0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' {{t1}} 'v1')
{{driver}}
Vs d dl 0
Cl dl 0 'cl'
.control
foreach up {{edges}}
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
  end
  foreach c {{loads}}
    alterparam cl = $c
    reset
    let tstop = {{stop0}} + {{stop_per_farad}} * $c
    let tmax = tstop / {{points}}
    tran {{step}} $&tstop 0 $&tmax
    write w_{$up}_{$c}.raw v(d) i(vs)
  end
end
.endc
.end
