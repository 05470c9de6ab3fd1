* startup: VREF after a 10 us supply ramp into 20 pF
.include ../spice/qr_top.spice
.include pw2dn.inc

vsup vs 0 pwl(0 0 10u {vdd})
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
tran 3u 6m 0 3u
.include dn_margin.ctl
wrdata startup.txt v(vref)
.endc
.end
