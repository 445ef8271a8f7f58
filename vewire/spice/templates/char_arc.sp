* vewire char: {{cell}} {{related_pin}}->{{pin}}, input {{in_edge}}, output {{out_edge}}
* one deck per cell-arc-edge: every (input transition, load) point in one control loop.
* Input: ideal ramp whose full-swing time `tr` = table transition / (slew_upper - slew_lower).
* Per point, vewire lists the ramp, the load, the stop time and the largest time step; a trailing 0
* ends each list (ngspice indexes no one-element vector, and a peer check is one point).
{{prologue}}
{{supplies}}
.param cl={{load}} tr={{ramp}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} '{{t0}}+tr' {{v_to}})
{{side}}
{{dut}}
Cl out 0 'cl'
.control
set noaskquit
compose ramps values {{ramps}} 0
compose loads values {{loads}} 0
compose stops values {{stops}} 0
compose steps values {{steps}} 0
let k = 0
while k < length(ramps) - 1
  let r = ramps[k]
  let c = loads[k]
  let st = stops[k]
  let mx = steps[k]
  alterparam tr = $&r
  alterparam cl = $&c
  reset
  tran 1p $&st 0 $&mx
  meas tran tpd trig v(in) val={{v_in}} {{in_edge}}=1 targ v(out) val={{v_out}} {{out_edge}}=1
  meas tran ttr trig v(out) val={{v_first}} {{out_edge}}=1 targ v(out) val={{v_second}} {{out_edge}}=1
  meas tran qin integ i(Vin) from=0 to=$&st
  meas tran qsup integ i({{supply_source}}) from=0 to=$&st
  let isup0 = i({{supply_source}})[0]
  let isup = i({{supply_source}})[length(time) - 1]
  echo "@@ ramp=$&r load=$&c stop=$&st tpd=$&tpd ttr=$&ttr qin=$&qin qsup=$&qsup isup0=$&isup0 isup=$&isup"
  let k = k + 1
end
.endc
.end
