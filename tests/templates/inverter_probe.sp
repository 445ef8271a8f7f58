* vewire: one cell driving a lumped load, rising input ramp; delay and output slew per load
{{prologue}}
{{supplies}}
.param cl={{load}} tr={{ramp}}
Vin in 0 PWL(0 0 {{t0}} 0 '{{t0}}+tr' {{vdd}})
{{side}}
{{dut}}
Cl out 0 'cl'
.control
foreach c {{loads}}
  alterparam cl = $c
  reset
  tran {{step}} {{stop}}
  meas tran tpd trig v(in) val={{vmid}} rise=1 targ v(out) val={{vmid}} {{edge}}=1
  meas tran tout trig v(out) val={{vlo}} {{edge}}=1 targ v(out) val={{vhi}} {{edge}}=1
  echo "@@ _load=$c tpd=$&tpd tout=$&tout"
end
.endc
.end
