magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 -14 249972 14
rect 249944 14 249972 42
rect -14 42 249972 70
rect -14 70 14 98
rect -14 98 249972 126
rect 249944 126 249972 154
rect 0 154 249972 182
<< labels >>
flabel metal2 s 0 -14 28 14 0 FreeSans 100 0 0 0 drv
port 1 nsew signal input
flabel metal2 s 0 154 28 182 0 FreeSans 100 0 0 0 rcv
port 2 nsew signal output
<< end >>
