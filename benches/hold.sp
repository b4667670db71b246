Comparator hold droop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Droop: sample at vdd, then hold 2 s with VSTORE 4.5 mV higher (the step
* between neighbouring codes), CMP_CLK idle. Simulated in full, not extrapolated.
vhold hold_src 0 pwl(0 {vdd} 3u {vdd} 3.1u {vdd+4.5m})
rhold hold_src vhold 100
chold vhold 0 1n
vholdsample hold_sample_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rholdsample hold_sample_src hold_sample_in 1k
choldsample hold_sample_in 0 20f
xbholdsample hold_sample hold_sample_in vhold 0 sg13g2_buf_1
xdroop vhold 0 hold_sample 0 0 droop_rose comparator

.control
set num_threads=1
save v(xdroop.hold)

* droop over 2 s
tran 10m 2.0035
meas tran vheld find v(xdroop.hold) at=3.5u
meas tran vheld_end find v(xdroop.hold) at=2.0035
let droop_mv = 1000*(vheld_end - vheld)
print droop_mv
.endc
.end
