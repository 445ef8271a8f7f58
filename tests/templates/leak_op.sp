* independent leakage check: {{cell}}, one .op at A={{va}} V, every supply's current
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option gmin={{gmin}}
VKAPWR KAPWR 0 {{vdd}}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
VA A 0 {{va}}
X1 A KAPWR VGND VNB VPB VPWR X {{cell}}
.control
op
echo "@@ kapwr=$&i(VKAPWR) vpwr=$&i(VVPWR) vpb=$&i(VVPB)"
.endc
.end
