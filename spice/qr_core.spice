* qr_core
.subckt qr_core vbat vss vptat ib
xigen vbat vss pg pc e1 en qr_igen
xmir  vbat pg pc i1 i2 i3 i4 bot ib qr_mirror
xscm  vbat i1 i2 i3 i4 bot x1 x2 x3 vptat qr_scm
xpnp  bot e1 en vss qr_pnp

* estimated wire loads until the core is extracted
cwire_pg    pg    vss 30f
cwire_pc    pc    vss 30f
cwire_i1    i1    vss 15f
cwire_i2    i2    vss 15f
cwire_i3    i3    vss 15f
cwire_i4    i4    vss 15f
cwire_bot   bot   vss 10f
cwire_e1    e1    vss 10f
cwire_en    en    vss 10f
cwire_vptat vptat vss 20f

* p-well to deep n-well junctions of the four stages, estimated from the drawn wells
cwell_1 vbat bot 185f
cwell_2 vbat x1 210f
cwell_3 vbat x2 260f
cwell_4 vbat x3 361f
.ends qr_core
