* vewire captx model: input pin capacitance of the link cell. The data source drives what its input
* drives in captx_link.sp: the driver buffer (loaded by C_S) and the data inverter (loaded by the G_M
* gate); the line node is held at V_DD, its data-1 level. Charge delivered by Vin over each edge.
{{prologue}}
{{supplies}}
Vin in 0 PWL({{pwl}})
{{driver}}
{{inverter}}
XMcs d VPWR d VGND sky130_fd_pr__nfet_01v8 w={{w_cs}} l={{l_cs}} m={{m_cs}}
XMgm VPWR ginv VGND VGND sky130_fd_pr__nfet_01v8 w={{w_gm}} l={{l_gm}}
.control
tran {{step}} {{stop}}
meas tran q_rise integ i(vin) from=0 to={{t_fall}}
meas tran q_fall integ i(vin) from={{t_fall}} to={{stop}}
echo "@@ q_rise=$&q_rise q_fall=$&q_fall"
.endc
.end
