* model block: the stack's pnp at the generator's law
.include header.spice
.include cells.spice
.include law.inc

* the stack's emitter fed with the five legs; the generator's units idle
* a braced sum in a B source expands without parentheses, so it is a parameter of its own
.param ie_0 = {i1_0 + i2_0 + i3_0 + i4_0 + iq_0}
xpnp e 0 0 0 qr_pnp
bie 0 e i = {ie_0} * law(temper)

.control
set num_threads=1
set wr_singlescale
dc temp 0 70 5
wrdata pnp_temp.txt v(e)
.endc
.end
