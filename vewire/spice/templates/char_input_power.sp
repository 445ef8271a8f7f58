* vewire char: {{cell}} input {{pin}} {{in_edge}}, side inputs {{side_text}}: input-pin internal power
* Input: ideal ramp whose full-swing time `tr` = table transition / (slew_upper - slew_lower).
* Per point, vewire lists the ramp, the stop time and the largest time step; the log echoes the
* charge each supply delivers, the input source's charge and each supply's current at start and end.
{{prologue}}
{{supplies}}
.param tr={{ramp}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} '{{t0}}+tr' {{v_to}})
{{side}}
{{dut}}
.control
set noaskquit
compose ramps values {{ramps}}
compose stops values {{stops}}
compose steps values {{steps}}
let k = 0
while k < length(ramps)
  let r = ramps[k]
  let st = stops[k]
  let mx = steps[k]
  alterparam tr = $&r
  reset
  tran 1p $&st 0 $&mx
  meas tran qin integ i(Vin) from=0 to=$&st
{{measures}}
  echo "@@ ramp=$&r stop=$&st qin=$&qin {{echoes}}"
  let k = k + 1
end
.endc
.end
