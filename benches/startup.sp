* startup: VREF after a 10 us supply ramp into 20 pF (architecture.md, "Benches"; design
* review R5). Hand-written. VBAT rises from 0 to {vdd} in 10 us through 10 ohm; qr_top
* (spice/qr_top.spice) with 20 pF of the kit's MIM capacitors on vref (load.inc); run to 6 ms, well past the
* 2 ms limit; v(vref) is written for meas.settle (the [[bench]] post), which takes the final
* from 5..6 ms, requires it settled and within 1.12..1.28 V, and prints t_settle_ms, the last
* exit from +-1 % of final (or the stop time when v(vref) never stays in the band).
* Time step: 6 ms / 3 us = 2000 points, the maximum step 3 us (a count, not a clock limit).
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
