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

*D_NET route 0.779711

*CONN
*I drv:X O
*I rcv:A I

*CAP
1 drv:X 0.019492775
2 route:1 0.03898555
3 route:2 0.03898555
4 route:3 0.03898555
5 route:4 0.03898555
6 route:5 0.03898555
7 route:6 0.03898555
8 route:7 0.03898555
9 route:8 0.03898555
10 route:9 0.03898555
11 route:10 0.03898555
12 route:11 0.03898555
13 route:12 0.03898555
14 route:13 0.03898555
15 route:14 0.03898555
16 route:15 0.03898555
17 route:16 0.03898555
18 route:17 0.03898555
19 route:18 0.03898555
20 route:19 0.03898555
21 rcv:A 0.019492775

*RES
1 drv:X route:1 446.428571
2 route:1 route:2 446.428571
3 route:2 route:3 446.428571
4 route:3 route:4 446.428571
5 route:4 route:5 446.428571
6 route:5 route:6 446.428571
7 route:6 route:7 446.428571
8 route:7 route:8 446.428571
9 route:8 route:9 446.428571
10 route:9 route:10 446.428571
11 route:10 route:11 446.428571
12 route:11 route:12 446.428571
13 route:12 route:13 446.428571
14 route:13 route:14 446.428571
15 route:14 route:15 446.428571
16 route:15 route:16 446.428571
17 route:16 route:17 446.428571
18 route:17 route:18 446.428571
19 route:18 route:19 446.428571
20 route:19 rcv:A 446.428571
*END
