* vewire reduce --verify, net {{net}}: one ideal 0->1 V ramp drives, each through its own R_S,
*   (ref) {{reference_note}}
*   (net) the network as written in the SPEF (coupling C grounded x Miller factor)
*   (pi)  the O'Brien-Savarino pi at the driver pin (C_near, R, C_far), one per C_L (the pi of the
*         loaded net); the row of a C_L reads the pi made for it
* every load pin carries C_L; the control loop sweeps R_S and C_L
.param rs={{rs0}} cl={{cl0}} tr={{slew}}
Vin in 0 PWL(0 0 {{t0}} 0 '{{t0}}+tr' 1)
Rs_ref in {{ref_driver}} 'rs'
{{reference}}
Rs_net in {{net_driver}} 'rs'
{{network}}
{{pis}}
{{load_caps}}
.control
foreach r {{rs_list}}
  alterparam rs = $r
  foreach c {{cl_list}}
    alterparam cl = $c
    reset
    tran {{step}} {{stop}} 0 {{step}}
{{probes}}
    echo "@@ _rs=$r _cl=$c {{echo}}"
  end
end
.endc
.end
