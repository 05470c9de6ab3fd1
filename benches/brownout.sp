* brownout: VREF after a dip of the supply to 0.3 V for 1 ms
.include ../spice/qr_top.spice
.include pw2dn.inc

* up at 0, down to 0.3 V at 3 ms, back to {vdd} at 4.02 ms
vsup vs 0 pwl(0 0 10u {vdd} 3m {vdd} 3.01m 0.3 4.01m 0.3 4.02m {vdd})
rsrc vs vbat 10
xtop vbat 0 vref qr_top
.include load.inc
* p-well junctions missing from the extraction
xpw2dn xtop.xcore.dn xtop.xcore.bot xtop.xcore.xscm_x1 xtop.xcore.xscm_x2 xtop.xcore.xscm_x3
+ xtop.xcore.en xtop.xcore.xigen_db qr_pw2dn

.control
set num_threads=1
set wr_singlescale
save v(vref)
.include dn_wells.ctl
* the event on
set dn_from = 3m
tran 3u 8m 0 3u
.include dn_margin.ctl
wrdata brownout.txt v(vref)
.endc
.end
