* vewire char: {{cell}} leakage per state, the stored value included (DC operating points)
* Per state, three operating points, each starting (.nodeset of every internal node, params ns_*) from
* the previous one, one input moving at a time as in a real sequence: write (enable open, data = stored
* value), close (enable at its final level), then the data at its final value: the state itself.
{{prologue}}
{{supplies}}
.param v_en=0 v_d=0 {{ns_params}}
Ven en 0 'v_en'
Vd d 0 'v_d'
{{dut}}
.nodeset {{nodesets}}
.control
set noaskquit
let k = 0
let x = 0
{{states}}
while k < {{count}}
  let x = w_en[k]
  alterparam v_en = $&x
  let x = w_d[k]
  alterparam v_d = $&x
  reset
  op
{{capture}}
  let x = s_en[k]
  alterparam v_en = $&x
  reset
  op
{{capture}}
  let x = s_d[k]
  alterparam v_d = $&x
  reset
  op
  let qend = v(q)
  echo "@@ state=$&k qend=$&qend {{currents}}"
  destroy all
  let k = k + 1
end
.endc
.end
