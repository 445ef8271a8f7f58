* vewire captx: capacitive transmitter (Mensink et al. Fig. 11) on a distributed RC net, single-ended.
*  in --[driver buffer]--> d --[C_S: nfet MOS cap, gate on the line]--> near ==RC ladder==> far
*  G_M : narrow nfet near->0, gate = data inverted (ginv), so data 1 releases the line to V_DD
*  R_L : long pfet VPWR->far, gate at 0 (line high level V_DD, low level V_DD - G_M*R_L*V_DD)
*  receiver: 5-transistor amplifier (nfet pair far / vref, lvt pfet mirror: the pair sits near V_DD)
*            -> inverter skewed to the amplifier's output range (ob) -> lpflow inverter -> out
*  vref: replica of R_L with two G_M replicas in series (half the current) (about half the swing below V_DD)
* Data: bits with bit time tb, edges of time tr. Every supply's charge is integrated.
* tmax is not a divisor of tb (see vewire/captx/link.py TMAX_BITS).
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
{{rx}}
.control
let tstop = {{nbits}} * {{tb}}
let tstep = {{tb}} / 50
tran $&tstep $&tstop 0 {{tmax}}
foreach s {{supplies_on}}
  meas tran q_$s integ i(v$s) from={{t_from}} to=$&tstop
end
echo "@@ tb={{tb}} {{q_rows}}"
write {{raw}}.raw v(in) v(d) v(near) v(far) v(vref) v(ota) v(out) v(ob)
op
{{op_lets}}
echo "@@ op=1 {{op_rows}}"
.endc
.end
