* vewire captx: the conventional full-swing repeaterless wire for comparison: the same lpflow driver
* directly on the RC ladder, an lpflow buffer as receiver. Same data source and supply integration
* as captx_link.sp.
{{prologue}}
{{supplies}}
.param tb={{tb}} tr={{tr}}
Vin in 0 PWL({{pwl}})
{{driver}}
{{ladder}}
{{receiver}}
Cout out 0 {{cout}}
.control
let tstop = {{nbits}} * {{tb}}
let tstep = {{tb}} / 50
tran $&tstep $&tstop 0 {{tmax}}
foreach s {{supplies_on}}
  meas tran q_$s integ i(v$s) from={{t_from}} to=$&tstop
end
echo "@@ tb={{tb}} {{q_rows}}"
write {{raw}}.raw v(in) v(near) v(far) v(out)
.endc
.end
