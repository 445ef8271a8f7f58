* vewire char: {{cell}} min_pulse_width of {{enable_pin}} ({{level}} pulse), related_output_pin {{out_pin}}
* The latch stores the opposite of the data, then the enable pulses open for a width w (50 % to 50 %,
* ramps of the table transition); bisection on w in one control loop per enable transition.
* Pass: Q reaches and keeps the new value and its enable-to-Q delay is at most (1 + degrade) x the delay
* with a wide pulse (criterion "degrade") or Q keeps the new value only (criterion "value").
* A pulse narrower than its full ramp time never reaches the rail: the bracket starts at that width.
* Per transition, vewire lists the widest pulse (passes) and its centre tp. Window: the widest pulse's run
* is rerun with the time after the pulse doubled until Q ends within {{settle_tol}} V of the new value
* (more than {{max_grow}} doublings fail); the bisection runs use that window.
{{prologue}}
{{supplies}}
.param tr={{tr0}} w={{w0}} tp={{tp0}}
Ven en 0 PWL(0 {{vdd}} {{t_close}} {{vdd}} '{{t_close}}+{{t_fast}}' 0 'tp-w/2-tr/2' 0 'tp-w/2+tr/2' {{vdd}} 'tp+w/2-tr/2' {{vdd}} 'tp+w/2+tr/2' 0)
Vd d 0 PWL(0 {{v_old}} {{t_data}} {{v_old}} '{{t_data}}+{{t_fast}}' {{v_new}})
{{dut}}
Cl q 0 {{load}}
.control
set noaskquit
let k = 0
let xa = 0
let st = 0
let lo = 0
let hi = 0
let lim = 0
let tr0 = 0
let n = 0
let x = 0
let xp = 0
let dend = 0
let after = 0
let reruns = 0
let settled = 0
let qend = 0
let tref = 0
compose trs values {{trs}}
compose tps values {{tps}}
compose wmaxs values {{wmaxs}}
while k < length(trs)
  let xa = trs[k]
  alterparam tr = $&xa
  let xp = tps[k]
  alterparam tp = $&xp
  let hi = wmaxs[k]
  alterparam w = $&hi
  reset
  let dend = xp + hi / 2 + xa / 2
{{settle}}
  meas tran tref trig v(en) val={{v_mid}} rise=1 targ v(q) val={{v_mid}} {{q_edge}}=LAST
  let tr0 = tref
  let lim = tref * (1 + {{degrade}})
  destroy all
  let lo = xa
  let n = 0
  while abs(hi - lo) > {{resolution}}
    let x = (lo + hi) / 2
    if n = 0
      let x = lo
    end
    alterparam w = $&x
    reset
    tran 1p $&st 0 {{max_step}}
    let tdq = 1
    meas tran tdq trig v(en) val={{v_mid}} rise=1 targ v(q) val={{v_mid}} {{q_edge}}=LAST
    let qend = v(q)[length(time) - 1]
    if {{pass}}
      let hi = x
    else
      let lo = x
    end
    if n = 0
      if {{pass}}
        let lo = x
      end
    end
    let n = n + 1
    destroy all
  end
  echo "@@ tr=$&xa tref=$&tr0 after=$&after reruns=$&reruns w_fail=$&lo w_pass=$&hi steps=$&n"
  let k = k + 1
end
.endc
.end
