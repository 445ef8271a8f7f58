* vewire CCS receiver capacitances: the receiver's input pin driven by an ideal ramp through a 0 V
* sense source (output loaded by cout); C1 = charge from the slew lower threshold to the delay
* threshold / that step, C2 = delay threshold to slew upper threshold / that step, per input edge and
* input transition (Liberty receiver_capacitance1/2_rise/fall, index_1 input_net_transition).
* Gear integration, ngspice's default abstol/chgtol, largest step ramp/200: with trapezoidal, abstol=1e-15,
* chgtol=1e-18 or ramp/2000 runs on clkbufkapwr_4/8 A and isobufsrc_16 A stopped with "timestep too small"
* at their start (ngspice 45); the charges agree with the runs that passed to 6 digits.
{{prologue}}
{{supplies}}
.param v0=0 v1={{vdd}} ramp={{ramp0}}
Vin in 0 PWL(0 'v0' {{t0}} 'v0' '{{t0}}+ramp' 'v1')
Vs in p 0
{{receiver}}
Co o 0 {{cout}}
.options reltol=1e-4 method=gear
.control
foreach up 1 0
  if $up = 1
    alterparam v0 = 0
    alterparam v1 = {{vdd}}
  else
    alterparam v0 = {{vdd}}
    alterparam v1 = 0
  end
  foreach r {{ramps}}
    alterparam ramp = $r
    reset
    let tstop = {{t0}} + 1.2 * $r
    let tmax = $r / 200
    tran $&tmax $&tstop 0 $&tmax
    if $up = 1
      meas tran ta when v(p)={{lo}} rise=1
      meas tran tm when v(p)={{mid}} rise=1
      meas tran tb when v(p)={{hi}} rise=1
    else
      meas tran ta when v(p)={{hi}} fall=1
      meas tran tm when v(p)={{mid}} fall=1
      meas tran tb when v(p)={{lo}} fall=1
    end
    meas tran q1 integ i(vs) from=$&ta to=$&tm
    meas tran q2 integ i(vs) from=$&tm to=$&tb
    echo "@@ _up=$up ramp=$r q1=$&q1 q2=$&q2"
  end
end
.endc
.end
