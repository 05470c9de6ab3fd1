* startup: VREF after a 10 us supply ramp into 20 pF
.include ../spice/qr_top.spice

vsup vs 0 pwl(0 0 10u {vdd})
rsrc vs vbat 10
xtop vbat 0 vref qr_top
.include load.inc

.control
set num_threads=1
set wr_singlescale
save v(vref)
tran 3u 6m 0 3u
wrdata startup.txt v(vref)
.endc
.end
