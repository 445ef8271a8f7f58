* vewire char: {{cell}} {{related_pin}}->{{pin}}, input {{in_edge}}, output {{out_edge}}
* one deck per cell-arc-edge, or per group of its index_1 rows: every (input transition, load) point
* in one control loop. Input: ideal ramp whose full-swing time = table transition / (slew_upper - slew_lower).
* Per point, vewire lists the ramp, the load, a first estimate of the stop time and the largest time
* step; a trailing 0 ends each list (ngspice indexes no one-element vector, and a peer check is one point).
* The loop sets the ramp's end in Vin's PWL and the load Cl in place (`alter`, full double precision, no
* netlist reset); charges are the trapezoid integral (`integ`) of the source currents over the whole run.
* Window: the point reruns with the window after the ramp doubled until the output ends within
* {{settle_tol}} V of its final rail; the factor `grow` carries over to the next point of the same input
* transition (index_1 row), so the deck learns its own driver strength (no weakest driver assumed) and a
* row gives the same numbers in a deck of its own; more than {{max_grow}} doublings fail.
* Pin charge: qwin integrates the input current between the input's slew-threshold crossings.
{{prologue}}
{{supplies}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} {{t1}} {{v_to}})
{{side}}
{{dut}}
Cl out 0 {{load}}
.control
set noaskquit
compose ramps values {{ramps}} 0
compose loads values {{loads}} 0
compose stops values {{stops}} 0
compose steps values {{steps}} 0
let pwl = vector(6)
let pwl[0] = 0
let pwl[1] = {{v_from}}
let pwl[2] = {{t0}}
let pwl[3] = {{v_from}}
let pwl[5] = {{v_to}}
let rprev = -1
let grow = 1
let k = 0
while k < length(ramps) - 1
  let r = ramps[k]
  let c = loads[k]
  let mx = steps[k]
{{window_row}}
  let pwl[4] = {{t0}} + r
  alter @Vin[pwl] = pwl
  alter Cl = c
{{window}}
  meas tran tpd trig v(in) val={{v_in}} {{in_edge}}=1 targ v(out) val={{v_out}} {{out_edge}}=1
  meas tran ttr trig v(out) val={{v_first}} {{out_edge}}=1 targ v(out) val={{v_second}} {{out_edge}}=1
  let qin_t = integ(i(Vin))
  let qin = qin_t[length(time) - 1]
  meas tran tw1 when v(in)={{v_in_first}} {{in_edge}}=1
  meas tran tw2 when v(in)={{v_in_second}} {{in_edge}}=1
  meas tran qwin integ i(Vin) from=$&tw1 to=$&tw2
  let qsup_t = integ(i({{supply_source}}))
  let qsup = qsup_t[length(time) - 1]
  let isup0 = i({{supply_source}})[0]
  let isup = i({{supply_source}})[length(time) - 1]
  echo "@@ ramp=$&r load=$&c stop=$&st grow=$&grow reruns=$&reruns tpd=$&tpd ttr=$&ttr qin=$&qin qwin=$&qwin qsup=$&qsup isup0=$&isup0 isup=$&isup"
  let k = k + 1
end
.endc
.end
