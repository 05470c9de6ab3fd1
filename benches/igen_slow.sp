* igen_slow: self-biased generator start-up on a 10 ms supply ramp
.include ../spice/qr_core.spice

vsup vs 0 PWL(0 0 10m {vdd})
rsrc vs vbat 10
.include igen_load.inc

.control
set num_threads=1
tran 10u 13m
meas tran i0 avg i(vmib) from=12.5m to=13m
let i0_na = i0 * 1e9
print i0_na
wrdata igen_slow.txt i(vmib)
.endc
.end
