.param v_{{pin}}=0
Vin_{{pin}} in_{{pin}} 0 'v_{{pin}}'