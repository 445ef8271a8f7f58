* vewire char: {{cell}} leakage, one DC operating point per input state
* Per state, vewire lists each input's voltage; the log echoes every supply's current.
{{prologue}}
{{supplies}}
{{inputs}}
{{dut}}
* GMIN (S) far below the devices' own leakage: ngspice's default 1e-12 S would dominate it
.option gmin={{gmin}}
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
