* model block: the buffer in unity gain on its bias leg at the generator's law
.include header.spice
.include cells.spice
.include law.inc
.include ../load.inc

vsup vs 0 {vdd}
rsrc vs vbat 10
vin inp 0 dc 1.25 ac 1
bib 0 ib i = {ib_0} * law(temper)
xbuf vbat 0 inp vref vref ib qr_buf

.control
set num_threads=1
set wr_singlescale
dc temp 0 70 5
let vos = v(vref) - v(inp)
wrdata buffer_temp.txt vos i(vsup)
dc vsup 2.5 3.6 0.1
let vos = v(vref) - v(inp)
wrdata buffer_vbat.txt vos
ac dec 20 1 1e6
let gain = mag(v(vref))
wrdata buffer_ac.txt gain
.endc
.end
