* vewire char: {{cell}} leakage per state, the stored value included
* Per state, the sequence a latch sees: written with the enable open (data = the stored value), the enable
* closes (t_close) and the data takes its final value (t_data), both in t_fast; then the latch holds.
* The hold runs with Gear integration until the state's leakage (sum of V x current delivered over every
* supply) at the end of the window is within {{hold_tol}} (relative) of its value at a tenth of it; else the
* window grows 10x, at most {{max_grow}} times. A DC operating point from the written state is no substitute:
* at ff_n40C_1v95 Newton does not converge on the held Q=0 state and ngspice's gmin stepping flips it.
{{prologue}}
{{supplies}}
.option method=gear
{{gmin_option}}
.param w_en=0 w_d=0 s_en=0 s_d=0
Ven en 0 PWL(0 'w_en' {{t_close}} 'w_en' '{{t_close}}+{{t_fast}}' 's_en')
Vd d 0 PWL(0 'w_d' {{t_data}} 'w_d' '{{t_data}}+{{t_fast}}' 's_d')
{{dut}}
.control
set noaskquit
let k = 0
let x = 0
let grow = 0
let settled = 0
let hold = 0
let p0 = 0
let p1 = 0
{{states}}
while k < {{count}}
  let x = w_en[k]
  alterparam w_en = $&x
  let x = w_d[k]
  alterparam w_d = $&x
  let x = s_en[k]
  alterparam s_en = $&x
  let x = s_d[k]
  alterparam s_d = $&x
  reset
  let hold = {{hold}}
  let grow = 0
  let settled = 0
  while settled = 0
    let x = hold / {{steps}}
    tran 10p $&hold 0 $&x
    let x = hold / 10
{{finds}}
    let p0 = {{power_at}}
{{ends}}
    let p1 = {{power_end}}
    if abs(p1 - p0) <= {{hold_tol}} * abs(p1)
      let settled = 1
    else
      let grow = grow + 1
      if grow > {{max_grow}}
        echo "@@ error=not_settled state=$&k hold=$&hold p0=$&p0 p1=$&p1"
        quit 1
      end
      let hold = hold * 10
    end
  end
  let qend = v(q)[length(time) - 1]
  echo "@@ state=$&k hold=$&hold grow=$&grow qend=$&qend {{currents}}"
  destroy all
  let k = k + 1
end
.endc
.end
