* vewire char: {{cell}} {{kind}} of {{data_pin}} ({{d_edge}}) against {{enable_pin}} falling (latch closes)
* One deck per (kind, data edge): for every (enable transition, data transition) point, a bisection on
* dt = t(data crosses 50 %) - t(enable crosses 50 %), run by ngspice's control language.
* Pass criterion ({{criterion_text}}):
*   setup: Q reaches the new data value and the data-to-Q delay is at most (1 + degrade) x the delay
*          with the data far earlier (degrade = the kit's violation_delay_degrade_pct / 100);
*   hold:  Q keeps the stored value (it is on the old side of 50 % at the end of the window).
* Per point, vewire lists the ramps (full swing), the centre time tc and the bisection bounds.
{{prologue}}
{{supplies}}
.param tre={{tre0}} trd={{trd0}} tc={{tc0}} dt=0
Ven en 0 PWL(0 {{vdd}} 'tc-tre/2' {{vdd}} 'tc+tre/2' 0)
Vd d 0 PWL(0 {{v_old}} 'tc+dt-trd/2' {{v_old}} 'tc+dt+trd/2' {{v_new}})
{{dut}}
Cl q 0 {{load}}
.control
set noaskquit
* loop state lives in the const plot (created before any analysis); each tran's plot is destroyed
let k = 0
let xa = 0
let xb = 0
let xc = 0
let st = 0
let lo = 0
let hi = 0
let lim = 0
let tr0 = 0
let n = 0
compose tres values {{tres}}
compose trds values {{trds}}
compose tcs values {{tcs}}
let k = 0
while k < length(tres)
  let xa = tres[k]
  let xb = trds[k]
  let xc = tcs[k]
  alterparam tre = $&xa
  alterparam trd = $&xb
  alterparam tc = $&xc
  let st = xc + {{settle}}
  let lo = {{dt_pass}}
  let hi = {{dt_fail}}
  * reference: the data edge far from the enable edge (passes by construction)
  alterparam dt = $&lo
  reset
  tran 1p $&st 0 {{max_step}}
  let tref = 1
  meas tran tref trig v(d) val={{v_mid}} {{d_edge}}=1 targ v(q) val={{v_mid}} {{q_edge}}=LAST
  let tr0 = tref
  let lim = tref * (1 + {{degrade}})
  destroy all
  let n = 0
  while abs(hi - lo) > {{resolution}}
    let x = (lo + hi) / 2
    alterparam dt = $&x
    reset
    tran 1p $&st 0 {{max_step}}
    let tdq = 1
    meas tran tdq trig v(d) val={{v_mid}} {{d_edge}}=1 targ v(q) val={{v_mid}} {{q_edge}}=LAST
    let qend = v(q)[length(time) - 1]
    if {{pass}}
      let lo = x
    else
      let hi = x
    end
    let n = n + 1
    destroy all
  end
  echo "@@ tre=$&xa trd=$&xb tref=$&tr0 dt_pass=$&lo dt_fail=$&hi steps=$&n"
  let k = k + 1
end
.endc
.end
