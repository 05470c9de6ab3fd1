* ramp=1 for the start-up that seeds the live state, 0 to hold the supply from the start
.param ramp=1 ripple=0 freq=200e3
vsup vs vr dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd})
vrip vr 0 dc 0 sin(0 {ripple} {freq} 50u)
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc
* p-well junctions missing from the extraction
xpw2dn xcore.dn xcore.bot xcore.xscm_x1 xcore.xscm_x2 xcore.xscm_x3 xcore.en xcore.xigen_db
+ qr_pw2dn
