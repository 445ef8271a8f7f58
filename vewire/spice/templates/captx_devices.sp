* vewire captx: G_M and R_L measured alone over channel length (sky130_fd_pr, widths/lengths in um),
* both with the drain at the line's low level vlo = VDD - swing (data 0, the state that sets the swing).
* G_M: nfet_01v8 W={{w_gm}} gate at VDD, source 0: on-current per length.
* R_L: pfet_01v8 W={{w_rl}} gate at 0, source VDD: current per length (R_L = swing / I).
{{prologue}}
.param lgm=1 lrl=1
Vdd vdd 0 {{vdd}}
Vlo lo 0 {{vlo}}
Vgm lo gmd 0
XMgm gmd vdd 0 0 sky130_fd_pr__nfet_01v8 w={{w_gm}} l='lgm'
Vrl lo rld 0
XMrl rld 0 vdd vdd sky130_fd_pr__pfet_01v8 w={{w_rl}} l='lrl'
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
.endc
.end
