* model bench: the whole reference against temperature, an operating point every 2.5 C
.include header.spice
.include cells.spice
.include ../live.inc

vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include ../load.inc

.control
set num_threads=1
set wr_singlescale
save i(vsup) i(vmib)
option temp=0
.include ../live_start.ctl
set sweep_temp
set sweep_from = 0
set sweep_step = 2.5
set sweep_count = 29
.include ../live_sweep.ctl
wrdata whole_temp.txt vref_points isup_points i0_points vsg_points
.endc
.end
