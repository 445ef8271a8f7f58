magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 -14 500014 14
rect 499986 14 500014 42
rect 0 42 499888 70
rect 500112 -14 1000000 14
rect 499986 42 1000000 70
rect 0 98 250014 126
rect 249986 126 250014 154
rect 0 154 249888 182
rect 250112 98 750014 126
rect 749986 126 750014 154
rect 249986 154 749888 182
rect 750112 98 1000000 126
rect 749986 154 1000000 182
rect 0 210 500014 238
rect 499986 238 500014 266
rect 0 266 499888 294
rect 500112 210 1000000 238
rect 499986 266 1000000 294
<< metal3 >>
rect 499830 26 500030 86
rect 499970 -30 500030 86
rect 499970 -30 500170 30
rect 249830 138 250030 198
rect 249970 82 250030 198
rect 249970 82 250170 142
rect 749830 138 750030 198
rect 749970 82 750030 198
rect 749970 82 750170 142
rect 499830 250 500030 310
rect 499970 194 500030 310
rect 499970 194 500170 254
<< via2 >>
rect 499832 28 499888 84
rect 500112 -28 500168 28
rect 249832 140 249888 196
rect 250112 84 250168 140
rect 749832 140 749888 196
rect 750112 84 750168 140
rect 499832 252 499888 308
rect 500112 196 500168 252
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
