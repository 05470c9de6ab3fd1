* brownout: VREF after a dip of the supply to 0.3 V for 1 ms
.include ../spice/qr_top.spice

* up at 0, down to 0.3 V at 3 ms, back to {vdd} at 4.02 ms
vsup vs 0 pwl(0 0 10u {vdd} 3m {vdd} 3.01m 0.3 4.01m 0.3 4.02m {vdd})
rsrc vs vbat 10
xtop vbat 0 vref qr_top
.include load.inc

.control
set num_threads=1
set wr_singlescale
save v(vref)
tran 3u 8m 0 3u
wrdata brownout.txt v(vref)
.endc
.end
