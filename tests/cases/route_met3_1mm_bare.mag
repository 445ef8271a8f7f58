magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 -30 200000 30
<< labels >>
flabel metal3 s 0 -30 60 30 0 FreeSans 100 0 0 0 drv
port 1 nsew signal input
flabel metal3 s 199940 -30 200000 30 0 FreeSans 100 0 0 0 rcv
port 2 nsew signal output
<< end >>
