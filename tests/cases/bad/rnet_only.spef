*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET wire 0.2
*DRIVER drv:X
*C2_R1_C1 0.0529411765 57.8 0.147058824
*LOADS
*RC rcv:A 0.01
*Q 2 -117.157288 -682.842712
*K 2 141.421356 -141.421356
*END
