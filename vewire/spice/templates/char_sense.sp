* vewire char: {{cell}} {{related_pin}}->{{pin}} timing_sense: output with the related pin low, then high
* (side inputs held at the values that sensitise the arc)
{{prologue}}
{{supplies}}
Vin in 0 0
{{side}}
{{dut}}
.control
set noaskquit
dc Vin 0 {{vdd}} {{vdd}}
let v_low = v(out)[0]
let v_high = v(out)[1]
echo "@@ v_low=$&v_low v_high=$&v_high"
.endc
.end
