* independent leakage check: {{cell}}, the kit's six states in one .op, one cell instance per state
* on supplies of its own (s<k>: D, SLEEP_B, stored Q). The stored value is set by .nodeset of Q and of
* the storage pair (a_476_47# = !Q drives the output stage, a_629_21# = Q the feedback), nothing else.
* Leakage of a state = VDD x (current delivered by its VPWR and VPB sources); VGND and VNB are at 0 V.
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option gmin={{gmin}}
.param vdd={{vdd}}
* state 0: !D & !SLEEP_B & !Q      state 1: !D & !SLEEP_B & Q      state 2: D & !SLEEP_B & !Q
* state 3: D & !SLEEP_B & Q        state 4: !D & SLEEP_B & !Q      state 5: D & SLEEP_B & Q
Vd0 d0 0 0
Ve0 e0 0 0
Vd1 d1 0 0
Ve1 e1 0 0
Vd2 d2 0 'vdd'
Ve2 e2 0 0
Vd3 d3 0 'vdd'
Ve3 e3 0 0
Vd4 d4 0 0
Ve4 e4 0 'vdd'
Vd5 d5 0 'vdd'
Ve5 e5 0 'vdd'
Vp0 p0 0 'vdd'
Vb0 b0 0 'vdd'
Vp1 p1 0 'vdd'
Vb1 b1 0 'vdd'
Vp2 p2 0 'vdd'
Vb2 b2 0 'vdd'
Vp3 p3 0 'vdd'
Vb3 b3 0 'vdd'
Vp4 p4 0 'vdd'
Vb4 b4 0 'vdd'
Vp5 p5 0 'vdd'
Vb5 b5 0 'vdd'
* pins: D SLEEP_B VGND VNB VPB VPWR Q
X0 d0 e0 0 0 b0 p0 q0 {{cell}}
X1 d1 e1 0 0 b1 p1 q1 {{cell}}
X2 d2 e2 0 0 b2 p2 q2 {{cell}}
X3 d3 e3 0 0 b3 p3 q3 {{cell}}
X4 d4 e4 0 0 b4 p4 q4 {{cell}}
X5 d5 e5 0 0 b5 p5 q5 {{cell}}
.nodeset v(q0)=0 v(x0.a_476_47#)={{vdd}} v(x0.a_629_21#)=0
.nodeset v(q1)={{vdd}} v(x1.a_476_47#)=0 v(x1.a_629_21#)={{vdd}}
.nodeset v(q2)=0 v(x2.a_476_47#)={{vdd}} v(x2.a_629_21#)=0
.nodeset v(q3)={{vdd}} v(x3.a_476_47#)=0 v(x3.a_629_21#)={{vdd}}
.nodeset v(q4)=0 v(x4.a_476_47#)={{vdd}} v(x4.a_629_21#)=0
.nodeset v(q5)={{vdd}} v(x5.a_476_47#)=0 v(x5.a_629_21#)={{vdd}}
.control
op
echo "@@ q0=$&v(q0) q1=$&v(q1) q2=$&v(q2) q3=$&v(q3) q4=$&v(q4) q5=$&v(q5)"
echo "@@ p0=$&i(Vp0) b0=$&i(Vb0) p1=$&i(Vp1) b1=$&i(Vb1) p2=$&i(Vp2) b2=$&i(Vb2)"
echo "@@ p3=$&i(Vp3) b3=$&i(Vb3) p4=$&i(Vp4) b4=$&i(Vb4) p5=$&i(Vp5) b5=$&i(Vb5)"
.endc
.end
