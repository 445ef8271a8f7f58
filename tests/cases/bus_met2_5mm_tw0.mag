magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 -14 1000000 14
rect 0 42 1000000 70
rect 0 98 1000000 126
rect 0 154 1000000 182
rect 0 210 1000000 238
rect 0 266 1000000 294
<< labels >>
flabel metal2 s 0 -14 28 14 0 FreeSans 100 0 0 0 p0
port 1 nsew signal input
flabel metal2 s 0 42 28 70 0 FreeSans 100 0 0 0 n0
port 2 nsew signal input
flabel metal2 s 0 98 28 126 0 FreeSans 100 0 0 0 p1
port 3 nsew signal input
flabel metal2 s 0 154 28 182 0 FreeSans 100 0 0 0 n1
port 4 nsew signal input
flabel metal2 s 0 210 28 238 0 FreeSans 100 0 0 0 p2
port 5 nsew signal input
flabel metal2 s 0 266 28 294 0 FreeSans 100 0 0 0 n2
port 6 nsew signal input
<< end >>
