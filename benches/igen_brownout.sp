* igen_brownout: self-biased generator restart after a brown-out to 1.2 V
.include ../spice/qr_core.spice

vsup vs 0 PWL(0 0 10u {vdd} 1m {vdd} 1.01m 1.2 2.01m 1.2 2.02m {vdd})
rsrc vs vbat 10
.include igen_load.inc

.control
set num_threads=1
tran 5u 12m
meas tran i0 avg i(vmib) from=11.5m to=12m
let i0_na = i0 * 1e9
print i0_na
wrdata igen_brownout.txt i(vmib)
.endc
.end
