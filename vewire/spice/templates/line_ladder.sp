* vewire line --verify: a terminated RC line as {{segments}} pi-sections, driven by a 0 -> 1 V ramp
* Z_S = {{zs}}, Z_L = {{zl}}; R'l = {{rtotal}} ohm, C'l = {{ctotal}} F; node n<k> sits at z = k/{{segments}}
* uic: the circuit starts from rest (all nodes 0 V, V_S(0) = 0); a series-capacitor source has no DC operating point
Vs in 0 PWL(0 0 {{rise}} 1)
{{ladder}}
.options reltol=1e-4
.control
tran {{step}} {{stop}} 0 {{step}} uic
write out.raw {{probes}}
.endc
.end
