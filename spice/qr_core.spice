* qr_core
.subckt qr_core vbat vss vptat ib
xigen vbat vss pg pc e1 en dn qr_igen
xmir  vbat pg pc i1 i2 i3 i4 bot ib qr_mirror
xscm  dn i1 i2 i3 i4 bot vptat qr_scm
xpnp  bot e1 en vss qr_pnp
.ends qr_core
