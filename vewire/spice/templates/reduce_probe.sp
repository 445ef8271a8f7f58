    meas tran d_{{tag}} trig v(in) val=0.5 rise=1 targ v({{node}}) val=0.5 rise=1
    meas tran s19_{{tag}} trig v({{node}}) val=0.1 rise=1 targ v({{node}}) val=0.9 rise=1
    meas tran s28_{{tag}} trig v({{node}}) val=0.2 rise=1 targ v({{node}}) val=0.8 rise=1
