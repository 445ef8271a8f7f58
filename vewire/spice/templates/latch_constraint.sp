* vewire char: {{cell}} {{kind}} of {{data_pin}} ({{d_edge}}) against {{enable_pin}} falling (latch closes)
* One deck per (kind, data edge): for every (enable transition, data transition) point, a bisection on
* dt = t(data crosses 50 %) - t(enable crosses 50 %), run by ngspice's control language.
* Pass criterion ({{criterion_text}}):
*   setup: Q reaches the new data value and the data-to-Q delay is at most (1 + degrade) x the delay
*          with the data far earlier (degrade = the kit's violation_delay_degrade_pct / 100);
*   hold:  Q keeps the stored value (it is on the old side of 50 % at the end of the window).
* Per point, vewire lists the ramps (full swing), the centre time tc and the bisection bounds (they widen
* with the ramps: the slow corners' boundaries lie nanoseconds from dt = 0).
* Window: the reference run (data early by `early`) is rerun with the time after the data edge doubled
* until Q ends within {{settle_tol}} V of the new value (more than {{max_grow}} doublings fail); every
* bisection run then ends that time x 2 after the latest data edge of its bracket.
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
let dend = 0
let after = 0
let reruns = 0
let settled = 0
let qend = 0
let x = 0
let tref = 0
let pend = 0
let fend = 0
compose lates values {{lates}}
compose earlys values {{earlys}}
compose los values {{los}}
compose his values {{his}}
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
  let lo = los[k]
  let hi = his[k]
  let pend = lo
  let fend = hi
  * reference: the data edge early (captured by construction); its window grows until Q settles
  let x = earlys[k]
  alterparam dt = $&x
  reset
  let dend = xc + x + xb / 2
{{settle}}
  meas tran tref trig v(d) val={{v_mid}} {{d_edge}}=1 targ v(q) val={{v_mid}} {{q_edge}}=LAST
  let tr0 = tref
  let lim = tref * (1 + {{degrade}})
  destroy all
  let st = lates[k] + 2 * after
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
  echo "@@ tre=$&xa trd=$&xb tref=$&tr0 after=$&after reruns=$&reruns dt_pass=$&lo dt_fail=$&hi pass_end=$&pend fail_end=$&fend steps=$&n"
  let k = k + 1
end
.endc
.end
