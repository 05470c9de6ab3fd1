* broken loop of the generator: I_f forced through the diode branch at pg, I_r returned by MBC into ret
.include header.spice
.include cells.spice
.include open.spice
.include point.inc

* gmin across a junction is a picoamp per volt, as large as the smallest forced current, so it
* is taken down with abstol
.option gmin=1e-15 abstol=1e-15

vsup vbat 0 {vdd}
xigen vbat 0 pg pc e1 en dn ret qr_igen_open
xpnp 0 e1 en 0 qr_pnp
xmir vbat pg pc i1 i2 i3 i4 iq ib qr_mirror

* legs held at their running voltages
v1 i1 0 1.50
v2 i2 0 1.65
v3 i3 0 1.80
v4 i4 0 1.96
vq iq 0 0.60
vb ib 0 0.72

* forced current out of pg, return into ret held at pg
iforce pg 0 {iforce}
eret retx 0 pg 0 1
vret retx ret 0

.control
set num_threads=1
op
echo "broken_loop values"
print all
.endc
.end
