* vewire captx: the three sized devices measured alone (sky130_fd_pr, widths/lengths in um).
* G_M: nfet_01v8 W={{w_gm}} gate at VDD, drain at the line's high level vhi: on-current per length.
* R_L: pfet_01v8 W={{w_rl}} gate at 0, source VDD, drain at vhi - swing/2: V/I per length.
* C_S: nfet_01v8 MOS capacitor W={{w_cs}} L={{l_cs}}, gate held at the line level vhi, source+drain
*      stepped 0 -> VDD by a ramp; the charge into the gate over the step / VDD = charge-equivalent C.
{{prologue}}
.param lgm=1 lrl=1
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vhi}}
Vrd rd 0 {{vrd}}
Vgm hi gmd 0
XMgm gmd vdd 0 0 sky130_fd_pr__nfet_01v8 w={{w_gm}} l='lgm'
Vrl rd rld 0
XMrl rld 0 vdd vdd sky130_fd_pr__pfet_01v8 w={{w_rl}} l='lrl'
Vcg hi cg 0
Vsd sd 0 PWL(0 0 {{t0}} 0 {{t1}} {{vdd}})
XMcs sd cg sd 0 sky130_fd_pr__nfet_01v8 w={{w_cs}} l={{l_cs}}
.control
foreach l {{lengths}}
  alterparam lgm = $l
  alterparam lrl = $l
  reset
  op
  let igm = i(vgm)
  let irl = -i(vrl)
  echo "@@ l=$l igm=$&igm irl=$&irl"
end
tran {{step}} {{stop}}
meas tran qcs integ i(vcg) from=0 to={{stop}}
echo "@@ qcs=$&qcs"
.endc
.end
