magic
tech sky130A
magscale 1 2
<< metal2 >>
rect 200000 14 0 -14
<< labels >>
flabel metal2 s 0 -14 28 14 0 FreeSans 100 0 0 0 drv
port 1 nsew signal input
flabel metal2 s 199972 -14 200000 14 0 FreeSans 100 0 0 0 rcv
port 2 nsew signal output
<< end >>
