* vewire drive: driver cell into a lumped load C (swept), both input edges. Output delay and slew
* (ta: delay to the first slew threshold) for fitting the driver model and for the delay-matched
* effective capacitance. The simulated time grows with C: stop0 + stop_per_farad × C.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} cl={{c0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' {{t1}} 'v1')
{{driver}}
Cl d 0 'cl'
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
    if $up = 1
      meas tran tdrv trig v(in) val={{rise_in_mid}} rise=1 targ v(d) val={{rise_drv_mid}} {{rise_drv_edge}}=1
      meas tran sdrv trig v(d) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(d) val={{rise_drv_b}} {{rise_drv_edge}}=1
      meas tran ta trig v(in) val={{rise_in_mid}} rise=1 targ v(d) val={{rise_drv_a}} {{rise_drv_edge}}=1
    else
      meas tran tdrv trig v(in) val={{fall_in_mid}} fall=1 targ v(d) val={{fall_drv_mid}} {{fall_drv_edge}}=1
      meas tran sdrv trig v(d) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(d) val={{fall_drv_b}} {{fall_drv_edge}}=1
      meas tran ta trig v(in) val={{fall_in_mid}} fall=1 targ v(d) val={{fall_drv_a}} {{fall_drv_edge}}=1
    end
    echo "@@ _up=$up c=$c tdrv=$&tdrv sdrv=$&sdrv ta=$&ta"
  end
end
.endc
.end
