* vewire captx: input offset of the capacitive link's receiver. The far node is a DC source swept
* across vref upward and downward; the output's V_DD/2 crossing gives the input at which it flips.
{{prologue}}
{{supplies}}
Vfar far 0 {{v0}}
{{rx}}
.control
op
let vr = v(vref)
echo "@@ vref=$&vr"
dc vfar {{v0}} {{v1}} {{step}}
meas dc vup when v(out)={{vhalf}} cross=1
echo "@@ vup=$&vup"
dc vfar {{v1}} {{v0}} -{{step}}
meas dc vdown when v(out)={{vhalf}} cross=1
echo "@@ vdown=$&vdown"
.endc
.end
