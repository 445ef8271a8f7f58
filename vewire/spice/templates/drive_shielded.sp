* vewire drive: the driver cell into resistively shielded π loads (C1 at the pin, R, C2), one copy
* per load k (driver output d_k, far node e_k), both input edges. Driver-output delay, far-node
* delay and slew train the current-source driver model's own output capacitance.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' {{t1}} 'v1')
{{copies}}
.control
foreach up {{edges}}
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
  end
  reset
  tran {{step}} {{stop}} 0 {{tmax}}
  foreach k {{ks}}
    if $up = 1
      meas tran tdrv trig v(in) val={{rise_in_mid}} rise=1 targ v(d_$k) val={{rise_drv_mid}} {{rise_drv_edge}}=1
      meas tran sdrv trig v(d_$k) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(d_$k) val={{rise_drv_b}} {{rise_drv_edge}}=1
      meas tran tfar trig v(in) val={{rise_in_mid}} rise=1 targ v(e_$k) val={{rise_drv_mid}} {{rise_drv_edge}}=1
      meas tran sfar trig v(e_$k) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(e_$k) val={{rise_drv_b}} {{rise_drv_edge}}=1
    else
      meas tran tdrv trig v(in) val={{fall_in_mid}} fall=1 targ v(d_$k) val={{fall_drv_mid}} {{fall_drv_edge}}=1
      meas tran sdrv trig v(d_$k) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(d_$k) val={{fall_drv_b}} {{fall_drv_edge}}=1
      meas tran tfar trig v(in) val={{fall_in_mid}} fall=1 targ v(e_$k) val={{fall_drv_mid}} {{fall_drv_edge}}=1
      meas tran sfar trig v(e_$k) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(e_$k) val={{fall_drv_b}} {{fall_drv_edge}}=1
    end
    echo "@@ _up=$up k=$k tdrv=$&tdrv sdrv=$&sdrv tfar=$&tfar sfar=$&sfar"
  end
end
.endc
.end
