magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 -14 two 14
<< end >>
