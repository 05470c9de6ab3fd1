* step: VREF after a 10 us supply step from {vfrom} to {vdd}
.include ../spice/qr_top.spice

.param vfrom=2.0
vsup vs 0 pwl(0 0 10u {vfrom} 3m {vfrom} 3.01m {vdd})
rsrc vs vbat 10
xtop vbat 0 vref qr_top
.include load.inc

.control
set num_threads=1
set wr_singlescale
save v(vref)
tran 3u 6m 0 3u
wrdata step.txt v(vref)
.endc
.end
