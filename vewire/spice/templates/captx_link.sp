* vewire captx: capacitive transmitter (Mensink et al. Fig. 11) on a distributed RC net, single-ended.
*  in --[driver buffer]--> d --[C_S: nfet MOS cap, gate on the line]--> near ==RC ladder==> far
*  G_M : narrow nfet near->0, gate = data inverted (ginv), so data 1 releases the line to V_DD
*  R_L : long pfet VPWR->far, gate at 0 (line high level V_DD, low level V_DD - G_M*R_L*V_DD)
*  receiver: 5-transistor amplifier (nfet pair far / vref, lvt pfet mirror: the pair sits near V_DD)
*            -> inverter skewed to the amplifier's output range (ob) -> lpflow inverter -> out
*  vref: replica of R_L with two G_M replicas in series (half the current) (about half the swing below V_DD)
* Data: bits with bit time tb, edges of time tr. Every supply's charge is integrated.
{{prologue}}
{{supplies}}
.param tb={{tb}} tr={{tr}}
Vin in 0 PWL({{pwl}})
{{driver}}
{{inverter}}
XMcs d near d VGND sky130_fd_pr__nfet_01v8 w={{w_cs}} l={{l_cs}} m={{m_cs}}
XMgm near ginv VGND VGND sky130_fd_pr__nfet_01v8 w={{w_gm}} l={{l_gm}}
{{ladder}}
XMrl far VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w={{w_rl}} l={{l_rl}}
XMrr vref VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w={{w_rl}} l={{l_rl}}
XMgr1 vref VPWR gmid VGND sky130_fd_pr__nfet_01v8 w={{w_gm}} l={{l_gm}}
XMgr2 gmid VPWR VGND VGND sky130_fd_pr__nfet_01v8 w={{w_gm}} l={{l_gm}}
Cref vref VGND 100f
XMa1 x1 far tail VGND sky130_fd_pr__nfet_01v8 w={{w_in}} l={{l_in}}
XMa2 ota vref tail VGND sky130_fd_pr__nfet_01v8 w={{w_in}} l={{l_in}}
XMa3 x1 x1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w={{w_ld}} l={{l_ld}}
XMa4 ota x1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w={{w_ld}} l={{l_ld}}
XMa5 tail VPWR VGND VGND sky130_fd_pr__nfet_01v8 w={{w_tail}} l={{l_tail}}
XMb1 ob ota VPWR VPWR sky130_fd_pr__pfet_01v8 w={{w_bp}} l=0.15
XMb2 ob ota VGND VGND sky130_fd_pr__nfet_01v8 w={{w_bn}} l=0.15
{{receiver}}
Cout out 0 {{cout}}
.control
let tstop = {{nbits}} * {{tb}}
let tstep = {{tb}} / 50
tran $&tstep $&tstop
foreach s {{supplies_on}}
  meas tran q_$s integ i(v$s) from={{t_from}} to=$&tstop
end
echo "@@ tb={{tb}} {{q_rows}}"
write {{raw}}.raw v(in) v(d) v(near) v(far) v(vref) v(ota) v(out) v(ob)
.endc
.end
