* vewire crosstalk: a bus of wires from a multi-net SPEF (ladders, ground and coupling capacitors),
* every wire driven by an lpflow cell from its own PWL input and received by an lpflow cell.
* vd is the victim's differential voltage v(vp) - v(vn) at the receiver inputs, vc its common mode;
* for a single-ended victim vn is ground. vd0/vc0 are the held levels when the aggressors start
* switching at t_on; the noise is the excursion from them up to t_end. The run stops a third of a
* step after t_end: ending on a multiple of the step failed (timestep too small at the last point).
{{prologue}}
{{supplies}}
{{sources}}
{{drivers}}
{{network}}
{{receivers}}
Bvd vd 0 V=v({{vp}})-v({{vn}})
Bvc vc 0 V=(v({{vp}})+v({{vn}}))/2
.tran {{step}} {{stop}} 0 {{step}}
.meas tran vd0 FIND v(vd) AT={{t_on}}
.meas tran vc0 FIND v(vc) AT={{t_on}}
.meas tran vd_max MAX v(vd) FROM={{t_on}} TO={{t_end}}
.meas tran vd_min MIN v(vd) FROM={{t_on}} TO={{t_end}}
.meas tran vc_max MAX v(vc) FROM={{t_on}} TO={{t_end}}
.meas tran vc_min MIN v(vc) FROM={{t_on}} TO={{t_end}}
.control
run
write out.raw v(vd) v(vc)
.endc
.end
