*SPEF "IEEE 1481-1998"
*DESIGN "vewire"
*DATE "vewire"
*VENDOR "vewire"
*PROGRAM "vewire"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET route 0.389861

*CONN
*I drv:X O
*I rcv:A I

*CAP
1 drv:X 0.009746525
2 route:1 0.01949305
3 route:2 0.01949305
4 route:3 0.01949305
5 route:4 0.01949305
6 route:5 0.01949305
7 route:6 0.01949305
8 route:7 0.01949305
9 route:8 0.01949305
10 route:9 0.01949305
11 route:10 0.01949305
12 route:11 0.01949305
13 route:12 0.01949305
14 route:13 0.01949305
15 route:14 0.01949305
16 route:15 0.01949305
17 route:16 0.01949305
18 route:17 0.01949305
19 route:18 0.01949305
20 route:19 0.01949305
21 rcv:A 0.009746525

*RES
1 drv:X route:1 223.214286
2 route:1 route:2 223.214286
3 route:2 route:3 223.214286
4 route:3 route:4 223.214286
5 route:4 route:5 223.214286
6 route:5 route:6 223.214286
7 route:6 route:7 223.214286
8 route:7 route:8 223.214286
9 route:8 route:9 223.214286
10 route:9 route:10 223.214286
11 route:10 route:11 223.214286
12 route:11 route:12 223.214286
13 route:12 route:13 223.214286
14 route:13 route:14 223.214286
15 route:14 route:15 223.214286
16 route:15 route:16 223.214286
17 route:16 route:17 223.214286
18 route:17 route:18 223.214286
19 route:18 route:19 223.214286
20 route:19 rcv:A 223.214286
*END
