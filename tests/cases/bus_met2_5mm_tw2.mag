magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 -14 250014 14
rect 249986 14 250014 42
rect 0 42 249888 70
rect 250112 -14 750014 14
rect 749986 14 750014 42
rect 249986 42 749888 70
rect 750112 -14 1000000 14
rect 749986 42 1000000 70
rect 0 98 500014 126
rect 499986 126 500014 154
rect 0 154 499888 182
rect 500112 98 1000000 126
rect 499986 154 1000000 182
rect 0 210 250014 238
rect 249986 238 250014 266
rect 0 266 249888 294
rect 250112 210 750014 238
rect 749986 238 750014 266
rect 249986 266 749888 294
rect 750112 210 1000000 238
rect 749986 266 1000000 294
<< metal3 >>
rect 249830 26 250030 86
rect 249970 -30 250030 86
rect 249970 -30 250170 30
rect 749830 26 750030 86
rect 749970 -30 750030 86
rect 749970 -30 750170 30
rect 499830 138 500030 198
rect 499970 82 500030 198
rect 499970 82 500170 142
rect 249830 250 250030 310
rect 249970 194 250030 310
rect 249970 194 250170 254
rect 749830 250 750030 310
rect 749970 194 750030 310
rect 749970 194 750170 254
<< via2 >>
rect 249832 28 249888 84
rect 250112 -28 250168 28
rect 749832 28 749888 84
rect 750112 -28 750168 28
rect 499832 140 499888 196
rect 500112 84 500168 140
rect 249832 252 249888 308
rect 250112 196 250168 252
rect 749832 252 749888 308
rect 750112 196 750168 252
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
