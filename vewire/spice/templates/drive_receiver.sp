* vewire drive: the receiver cell driven by an ideal ramp (transition swept) through a 0 V sense
* source, its output loaded by cout. Delay and output slew per input transition, and the charge
* drawn by the input pin over the whole swing (input capacitance = charge / swing).
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} tr={{ramp0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' '{{t0}}+tr' 'v1')
Vs in f 0
{{receiver}}
Co o 0 {{cout}}
.control
foreach up {{edges}}
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
  end
  foreach r {{ramps}}
    alterparam tr = $r
    reset
    let tstop = {{stop0}} + $r
    let tmax = tstop / {{points}}
    tran {{step}} $&tstop 0 $&tmax
    if $up = 1
      meas tran trcv trig v(f) val={{rise_in_mid}} rise=1 targ v(o) val={{rise_rcv_mid}} {{rise_rcv_edge}}=1
      meas tran srcv trig v(o) val={{rise_rcv_a}} {{rise_rcv_edge}}=1 targ v(o) val={{rise_rcv_b}} {{rise_rcv_edge}}=1
    else
      meas tran trcv trig v(f) val={{fall_in_mid}} fall=1 targ v(o) val={{fall_rcv_mid}} {{fall_rcv_edge}}=1
      meas tran srcv trig v(o) val={{fall_rcv_a}} {{fall_rcv_edge}}=1 targ v(o) val={{fall_rcv_b}} {{fall_rcv_edge}}=1
    end
    meas tran q integ i(vs) from=0 to=$&tstop
    echo "@@ _up=$up ramp=$r trcv=$&trcv srcv=$&srcv q=$&q"
  end
end
.endc
.end
