* vewire peer check: {{cell}} {{related_pin}}->{{pin}}, input {{in_edge}}, output {{out_edge}},
* one (input transition, load) point: full-swing linear ramp of {{ramp}} s, lumped load {{load}} F.
{{prologue}}
{{supplies}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} {{t1}} {{v_to}})
{{side}}
{{dut}}
Cl out 0 {{load}}
.control
tran {{step}} {{stop}}
meas tran tpd trig v(in) val={{v_in}} {{in_edge}}=1 targ v(out) val={{v_out}} {{out_edge}}=1
meas tran ttr trig v(out) val={{v_first}} {{out_edge}}=1 targ v(out) val={{v_second}} {{out_edge}}=1
echo "@@ tpd=$&tpd ttr=$&ttr"
.endc
.end
