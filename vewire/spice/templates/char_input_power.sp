* vewire char: {{cell}} input {{pin}} {{in_edge}}, side inputs {{side_text}}: input-pin internal power
* Input: ideal ramp whose full-swing time = table transition / (slew_upper - slew_lower).
* Per point, vewire lists the ramp, the stop time and the largest time step; the loop sets the ramp's
* end in Vin's PWL in place (`alter`, no netlist reset). The log echoes the charge each supply delivers
* and the input source's charge (trapezoid `integ` over the run) and each supply's current at start and end.
{{prologue}}
{{supplies}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} {{t1}} {{v_to}})
{{side}}
{{dut}}
.control
set noaskquit
compose ramps values {{ramps}}
compose stops values {{stops}}
compose steps values {{steps}}
let pwl = vector(6)
let pwl[0] = 0
let pwl[1] = {{v_from}}
let pwl[2] = {{t0}}
let pwl[3] = {{v_from}}
let pwl[5] = {{v_to}}
let k = 0
while k < length(ramps)
  let r = ramps[k]
  let st = stops[k]
  let mx = steps[k]
  let pwl[4] = {{t0}} + r
  alter @Vin[pwl] = pwl
  tran 1p $&st 0 $&mx
  let qin_t = integ(i(Vin))
  let qin = qin_t[length(time) - 1]
{{measures}}
  echo "@@ ramp=$&r stop=$&st qin=$&qin {{echoes}}"
  let k = k + 1
end
.endc
.end
