* model record: the whole reference at a few points of the grid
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
set appendwrite
save v(vref) i(vsup) i(vmib)
foreach vb 2.5 3.0 3.6
  alter vsup dc=$vb
  dc temp 0 70 35
  wrdata grid_check.txt v(vref) i(vsup) i(vmib)
end
.endc
.end
