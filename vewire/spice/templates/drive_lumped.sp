* vewire drive: driver cell into a lumped load C (swept), both input edges. Output delay and slew
* (ta: delay to the first slew threshold) for fitting the driver model and for the delay-matched
* effective capacitance.
* Window: first stop per load from `stops` (the load's time constant at R_FIRST); the run repeats with the window after the ramp doubled
* until the driver pin ends within {{settle_tol}} V of its final rail (`grow` carries over to the next,
* larger load of the same edge); more than {{max_grow}} doublings fail.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} cl={{c0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' {{t1}} 'v1')
{{driver}}
Cl d 0 'cl'
.control
set noaskquit
compose loads values {{loads}} 0
compose stops values {{stops}} 0
compose steps values {{steps}} 0
let r = {{ramp}}
foreach up {{edges}}
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
    let vfin = {{rise_final}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
    let vfin = {{fall_final}}
  end
  let grow = 1
  let k = 0
  foreach cl_ {{loads}}
    let c = loads[k]
    let mx = steps[k]
    alterparam cl = $cl_
    reset
{{window}}
    if $up = 1
      meas tran tdrv trig v(in) val={{rise_in_mid}} rise=1 targ v(d) val={{rise_drv_mid}} {{rise_drv_edge}}=1
      meas tran sdrv trig v(d) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(d) val={{rise_drv_b}} {{rise_drv_edge}}=1
      meas tran ta trig v(in) val={{rise_in_mid}} rise=1 targ v(d) val={{rise_drv_a}} {{rise_drv_edge}}=1
    else
      meas tran tdrv trig v(in) val={{fall_in_mid}} fall=1 targ v(d) val={{fall_drv_mid}} {{fall_drv_edge}}=1
      meas tran sdrv trig v(d) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(d) val={{fall_drv_b}} {{fall_drv_edge}}=1
      meas tran ta trig v(in) val={{fall_in_mid}} fall=1 targ v(d) val={{fall_drv_a}} {{fall_drv_edge}}=1
    end
    echo "@@ _up=$up c=$cl_ stop=$&st grow=$&grow tdrv=$&tdrv sdrv=$&sdrv ta=$&ta"
    destroy all
    let k = k + 1
  end
end
.endc
.end
