* model bench: the whole reference against temperature
.include header.spice
.include cells.spice
.include ../nodeset.inc
.nodeset v(vref)=1.24

vsup vs 0 {vdd}
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include ../load.inc

.control
set num_threads=1
set wr_singlescale
save v(vref) i(vsup) i(vmib)
dc temp 0 70 2.5
wrdata whole_temp.txt v(vref) i(vsup) i(vmib)
.endc
.end
