* vewire drive: one input edge of a driver arc into passive loads, one copy per load k (driver pin
* d_k, far end f_k). The driver is either the transistor cell or the current-source
* driver model played back: its I(t, u) columns as PWL sources (nodes pu_j, pi_j: the j-th sorted
* sample's normalised voltage and current, A/V, against time), one B-source per copy interpolating
* linearly in u between them, and the model's output capacitance c_s. Same loads, levels and
* measurements for both; times are measured from the input's delay threshold.
{{prologue}}
{{supplies}}
Vin in 0 PWL(0 {{v0}} {{t0}} {{v0}} {{t1}} {{v1}})
{{sources}}
{{copies}}
.control
tran {{step}} {{stop}} 0 {{tmax}}
foreach k {{ks}}
  meas tran tdrv trig v(in) val={{in_mid}} {{in_edge}}=1 targ v(d_$k) val={{drv_mid}} {{drv_edge}}=1
  meas tran sdrv trig v(d_$k) val={{drv_a}} {{drv_edge}}=1 targ v(d_$k) val={{drv_b}} {{drv_edge}}=1
  meas tran tfar trig v(in) val={{in_mid}} {{in_edge}}=1 targ v(f_$k) val={{drv_mid}} {{drv_edge}}=1
  meas tran sfar trig v(f_$k) val={{drv_a}} {{drv_edge}}=1 targ v(f_$k) val={{drv_b}} {{drv_edge}}=1
  echo "@@ k=$k tdrv=$&tdrv sdrv=$&sdrv tfar=$&tfar sfar=$&sfar"
end
.endc
.end
