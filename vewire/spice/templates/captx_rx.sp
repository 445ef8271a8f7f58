* receiver of the capacitive link (fragment, placed in captx_link.sp and captx_offset.sp): input node far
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
