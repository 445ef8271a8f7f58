* vewire captx: charge each device on the line couples into it per data edge, at the line's operating
* point (sky130_fd_pr, um). A data 1 edge: d 0 -> VDD, the G_M gate (data inverted) VDD -> 0, the line
* vlo -> vhi (= its DC swing); a data 0 edge reverses all three (ramps {{tr}} s). Each edge's current is
* integrated until the next edge ({{tw}} s: the models' gate resistance spreads the charge past the ramp)
* minus the new state's DC current over that window (G_M and R_L conduct a few uA).
*  C_S: one nfet_01v8 MOS-capacitor finger W={{w_cs}} L={{l_cs}}, gate on the line, source+drain on d
*  G_M: nfet_01v8 W={{w_gm}} L={{l_gm}}, drain on the line;  R_L: pfet_01v8 W={{w_rl}} L={{l_rl}}, drain on the line
* q_<dev>_<edge> = charge the device delivers INTO the line over that edge (C).
{{prologue}}
Vdd vdd 0 {{vdd}}
Vline line 0 PWL(0 {{vlo}} {{t0}} {{vlo}} {{t1}} {{vhi}} {{t2}} {{vhi}} {{t3}} {{vlo}})
Vd d 0 PWL(0 0 {{t0}} 0 {{t1}} {{vdd}} {{t2}} {{vdd}} {{t3}} 0)
Vg g 0 PWL(0 {{vdd}} {{t0}} {{vdd}} {{t1}} 0 {{t2}} 0 {{t3}} {{vdd}})
Vcs line lcs 0
XMcs d lcs d 0 sky130_fd_pr__nfet_01v8 w={{w_cs}} l={{l_cs}}
Vgm line lgm 0
XMgm lgm g 0 0 sky130_fd_pr__nfet_01v8 w={{w_gm}} l={{l_gm}}
Vrl line lrl 0
XMrl lrl 0 vdd vdd sky130_fd_pr__pfet_01v8 w={{w_rl}} l={{l_rl}}
.control
tran {{step}} {{stop}} 0 {{step}}
foreach dev cs gm rl
  meas tran q_rise integ i(v$dev) from={{t0}} to={{t2}}
  meas tran q_fall integ i(v$dev) from={{t2}} to={{stop}}
  meas tran i_rise find i(v$dev) at={{t2}}
  meas tran i_fall find i(v$dev) at={{stop}}
  let qr = i_rise * {{tw}} - q_rise
  let qf = i_fall * {{tw}} - q_fall
  echo "@@ _dev=$dev q_rise=$&qr q_fall=$&qf"
end
.endc
.end
