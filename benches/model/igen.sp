* model block: generator with its mirror, leg currents against temperature and supply
.include header.spice
.include cells.spice

vsup vs 0 {vdd}
rsrc vs vbat 10
xigen vbat 0 pg pc e1 en qr_igen
xpnp 0 e1 en 0 qr_pnp
xmir vbat pg pc i1 i2 i3 i4 iq ib qr_mirror

* legs held at their running voltages
v1 i1 0 1.50
v2 i2 0 1.65
v3 i3 0 1.80
v4 i4 0 1.96
vq iq 0 0.60
vb ib 0 0.72

.nodeset v(pg)={vdd-1.2} v(pc)={vdd-1.2} v(xigen.ub)={vdd} v(xigen.st)={vdd} v(xigen.u)=0
.nodeset v(xigen.ng)=1.48 v(xigen.ns)=1.34 v(xigen.x)=0.6 v(e1)=0.6 v(en)=0.5
.nodeset v(xigen.da)=0.85 v(xigen.db)=0.85

.control
set num_threads=1
set wr_singlescale
dc temp 0 70 5
wrdata igen_temp.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup)
dc vsup 2.5 3.6 0.1
wrdata igen_vbat.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup)

* turn-on: the supply swept down from 2.5 V on the live state
dc vsup 2.5 1.7 -0.02
wrdata igen_low.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup)
.endc
.end
