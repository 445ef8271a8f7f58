magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect 0 -30 200000 30
rect 0 -150 200000 -90
rect 0 90 200000 150
<< labels >>
flabel metal4 s 0 -30 60 30 0 FreeSans 100 0 0 0 drv
port 1 nsew signal input
flabel metal4 s 199940 -30 200000 30 0 FreeSans 100 0 0 0 rcv
port 2 nsew signal output
flabel metal4 s 0 -150 60 -90 0 FreeSans 100 0 0 0 nb1
port 3 nsew signal input
flabel metal4 s 0 90 60 150 0 FreeSans 100 0 0 0 nb2
port 4 nsew signal input
<< end >>
