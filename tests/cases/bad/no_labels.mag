magic
tech sky130A
magscale 1 2
<< metal2 >>
rect 0 -14 200000 14
<< end >>
