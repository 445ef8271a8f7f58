* vewire: AWE-2 of net {{net}} at load {{pin}} played back in ngspice against the line it reduces.
*   H(s) = k1/(s - p1) + k2/(s - p2): each term is a VCCS (gain k*Cn) into Cn || 1/(-p*Cn), so that
*   v(term) = k/(s - p) * v(in); the far-end waveform is their sum (E source).
*   Both are driven by the same ideal 0->1 V ramp; the ladder is driven through R_S and loaded by C_L.
.param tr={{slew}}
Vin in 0 PWL(0 0 {{t0}} 0 '{{t0}}+tr' 1)
Rs in ref0 {{rs}}
{{reference}}
Cl ref{{ladder}} 0 {{cl}}
Ga 0 ta in 0 {{ga}}
Ca ta 0 {{cn}}
Ra ta 0 {{ra}}
Gb 0 tb in 0 {{gb}}
Cb tb 0 {{cn}}
Rb tb 0 {{rb}}
Eawe awe 0 VOL='v(ta)+v(tb)'
.control
tran {{step}} {{stop}} 0 {{step}}
meas tran d_ref trig v(in) val=0.5 rise=1 targ v(ref{{ladder}}) val=0.5 rise=1
meas tran d_awe trig v(in) val=0.5 rise=1 targ v(awe) val=0.5 rise=1
meas tran s_ref trig v(ref{{ladder}}) val=0.1 rise=1 targ v(ref{{ladder}}) val=0.9 rise=1
meas tran s_awe trig v(awe) val=0.1 rise=1 targ v(awe) val=0.9 rise=1
echo "@@ d_ref=$&d_ref d_awe=$&d_awe s_ref=$&s_ref s_awe=$&s_awe"
.endc
.end
