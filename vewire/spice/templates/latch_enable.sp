* vewire char: {{cell}} {{enable_pin}}->{{pin}} ({{timing_type}}), {{enable_pin}} {{en_edge}}, {{pin}} {{out_edge}}
* The latch first stores the opposite of the data: enable open with data = old, enable closes (t_close),
* data moves to the new value (t_data), then the enable opens with the table ramp `tr` (t_open).
* One deck per edge: every (enable transition, load) point in one control loop; Q at t_open (qopen) shows
* the stored value held until the enable opens.
* Window (as char_arc.sp): the point reruns with the window after the ramp doubled until the output ends
* within {{settle_tol}} V of its final rail; the factor `grow` carries over to the next point of the same
* enable transition; more than {{max_grow}} doublings fail. Charges integrate from t_open to the end.
{{prologue}}
{{supplies}}
.param cl={{load}} tr={{ramp}}
Ven in 0 PWL(0 {{v_en_on}} {{t_close}} {{v_en_on}} '{{t_close}}+{{t_fast}}' {{v_en_off}} {{t_open}} {{v_en_off}} '{{t_open}}+tr' {{v_en_on}})
Vd d 0 PWL(0 {{v_old}} {{t_data}} {{v_old}} '{{t_data}}+{{t_fast}}' {{v_new}})
{{dut}}
Cl out 0 'cl'
.control
set noaskquit
compose ramps values {{ramps}}
compose loads values {{loads}}
compose stops values {{stops}}
compose steps values {{steps}}
let rprev = -1
let grow = 1
let k = 0
while k < length(ramps)
  let r = ramps[k]
  let c = loads[k]
  let mx = steps[k]
{{window_row}}
  alterparam tr = $&r
  alterparam cl = $&c
  reset
{{window}}
  meas tran tpd trig v(in) val={{v_in}} {{en_edge}}=1 targ v(out) val={{v_out}} {{out_edge}}=1
  meas tran ttr trig v(out) val={{v_first}} {{out_edge}}=1 targ v(out) val={{v_second}} {{out_edge}}=1
  meas tran qopen find v(out) at={{t_open}}
  meas tran qsup integ i({{supply_source}}) from={{t_open}} to=$&st
  meas tran isup0 find i({{supply_source}}) at={{t_open}}
  let isup = i({{supply_source}})[length(time) - 1]
  echo "@@ ramp=$&r load=$&c stop=$&st grow=$&grow reruns=$&reruns tpd=$&tpd ttr=$&ttr qopen=$&qopen qsup=$&qsup isup0=$&isup0 isup=$&isup"
  let k = k + 1
end
.endc
.end
