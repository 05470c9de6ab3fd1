* ramp: VREF after a supply ramp of {tramp} into 20 pF
.include ../spice/qr_top.spice
.include pw2dn.inc

.param tramp=1m
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsrc vs vbat 10
xtop vbat 0 vref qr_top
.include load.inc
* p-well junctions missing from the extraction
xpw2dn xtop.xcore.dn xtop.xcore.bot xtop.xcore.xscm_x1 xtop.xcore.xscm_x2 xtop.xcore.xscm_x3
+ xtop.xcore.en xtop.xcore.xigen_db qr_pw2dn

* 6 ms past the ramp's end; the maximum step is set by a point count of 4000
.tran {(tramp+6m)/4000} {tramp+6m} 0 {(tramp+6m)/4000}

.control
set num_threads=1
set wr_singlescale
save v(vref)
run
wrdata ramp.txt v(vref)
.endc
.end
