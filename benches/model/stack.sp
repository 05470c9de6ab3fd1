* model block: the four SCM stages on ideal legs at the generator's law
.include header.spice
.include cells.spice
.include law.inc

vsup vbat 0 {vdd}
vbot bot 0 0.6
xscm vbat i1 i2 i3 i4 bot vptat qr_scm
bi1 0 i1 i = {i1_0} * law(temper)
bi2 0 i2 i = {i2_0} * law(temper)
bi3 0 i3 i = {i3_0} * law(temper)
bi4 0 i4 i = {i4_0} * law(temper)

.control
set num_threads=1
set wr_singlescale
dc temp 0 70 5
let vx1 = v(xscm.x1) - v(bot)
let vx2 = v(xscm.x2) - v(xscm.x1)
let vx3 = v(xscm.x3) - v(xscm.x2)
let vx4 = v(vptat) - v(xscm.x3)
wrdata stack_temp.txt vx1 vx2 vx3 vx4
.endc
.end
