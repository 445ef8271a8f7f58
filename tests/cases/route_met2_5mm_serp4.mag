magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 -14 248493 14
rect 248465 14 248493 2014
rect -14 2014 248493 2042
rect -14 2042 14 4042
rect -14 4042 248493 4070
rect 248465 4070 248493 6070
rect 0 6070 248493 6098
<< labels >>
flabel metal2 s 0 -14 28 14 0 FreeSans 100 0 0 0 drv
port 1 nsew signal input
flabel metal2 s 0 6070 28 6098 0 FreeSans 100 0 0 0 rcv
port 2 nsew signal output
<< end >>
