* vewire drive: driver cell -> distributed RC ladder -> receiver cell, one copy per ladder segment
* count (copy k: driver output d_k, sense source Vs_k, far end f_k, receiver output o_k).
* The input ramp on the arc's related pin runs rising (up=1) and falling (up=0); every level is a
* threshold of the Liberty header times the supply, given by the caller.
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
  foreach k {{counts}}
    if $up = 1
      meas tran tdrv trig v(in) val={{rise_in_mid}} rise=1 targ v(d_$k) val={{rise_drv_mid}} {{rise_drv_edge}}=1
      meas tran sdrv trig v(d_$k) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(d_$k) val={{rise_drv_b}} {{rise_drv_edge}}=1
      meas tran tfar trig v(in) val={{rise_in_mid}} rise=1 targ v(f_$k) val={{rise_far_mid}} {{rise_drv_edge}}=1
      meas tran sfar trig v(f_$k) val={{rise_drv_a}} {{rise_drv_edge}}=1 targ v(f_$k) val={{rise_drv_b}} {{rise_drv_edge}}=1
      meas tran trcv trig v(in) val={{rise_in_mid}} rise=1 targ v(o_$k) val={{rise_rcv_mid}} {{rise_rcv_edge}}=1
      meas tran t50 when v(d_$k)={{rise_drv_mid}} {{rise_drv_edge}}=1
    else
      meas tran tdrv trig v(in) val={{fall_in_mid}} fall=1 targ v(d_$k) val={{fall_drv_mid}} {{fall_drv_edge}}=1
      meas tran sdrv trig v(d_$k) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(d_$k) val={{fall_drv_b}} {{fall_drv_edge}}=1
      meas tran tfar trig v(in) val={{fall_in_mid}} fall=1 targ v(f_$k) val={{fall_far_mid}} {{fall_drv_edge}}=1
      meas tran sfar trig v(f_$k) val={{fall_drv_a}} {{fall_drv_edge}}=1 targ v(f_$k) val={{fall_drv_b}} {{fall_drv_edge}}=1
      meas tran trcv trig v(in) val={{fall_in_mid}} fall=1 targ v(o_$k) val={{fall_rcv_mid}} {{fall_rcv_edge}}=1
      meas tran t50 when v(d_$k)={{fall_drv_mid}} {{fall_drv_edge}}=1
    end
    meas tran q integ i(vs_$k) from={{t0}} to=$&t50
    echo "@@ _up=$up n=$k tdrv=$&tdrv sdrv=$&sdrv tfar=$&tfar sfar=$&sfar trcv=$&trcv q=$&q"
  end
end
.endc
.end
