* igen_start: self-biased generator start-up on a 10 us supply ramp
.include ../spice/qr_core.spice

vsup vs 0 PWL(0 0 10u {vdd})
rsrc vs vbat 10
.include igen_load.inc

.control
set num_threads=1
tran 2u 3m
meas tran i0 avg i(vmib) from=2.5m to=3m
let i0_na = i0 * 1e9
print i0_na
wrdata igen_start.txt i(vmib)
.endc
.end
