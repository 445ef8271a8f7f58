* reference for tests/test_char_noreset.py: the table loop as vewire ran it before issue 19 —
* the ramp and the load are .params set by `alterparam` and the netlist is re-expanded (`reset`)
* at every point. Charges use the same trapezoid `integ` (see docs/char.md for `.meas integ`).
{{circuit}}
.param cl={{load}} tr={{ramp}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} '{{t0}}+tr' {{v_to}})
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
{{measures}}
  let qin_t = integ(i(Vin))
  let qin = qin_t[length(time) - 1]
  let qsup_t = integ(i({{supply_source}}))
  let qsup = qsup_t[length(time) - 1]
  let isup0 = i({{supply_source}})[0]
  let isup = i({{supply_source}})[length(time) - 1]
  echo "@@ ramp=$&r load=$&c stop=$&st tpd=$&tpd ttr=$&ttr qin=$&qin qsup=$&qsup isup0=$&isup0 isup=$&isup"
  let k = k + 1
end
.endc
.end
