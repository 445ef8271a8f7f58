* vewire char: {{cell}} leakage, one DC operating point per input state
* Per state, vewire lists each input's voltage; the log echoes every supply's current.
{{prologue}}
{{supplies}}
{{inputs}}
{{dut}}
{{gmin_option}}
.control
set noaskquit
{{states}}
let k = 0
while k < {{count}}
{{alters}}
  reset
  op
  echo "@@ state=$&k {{currents}}"
  let k = k + 1
end
.endc
.end
