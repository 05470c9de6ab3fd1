* model record: the whole reference at a few points of the grid
.include header.spice
.include cells.spice
.include ../live.inc

.param vgrid={vdd}
vsup vs 0 dc {vgrid} pwl(0 0 10u {vgrid})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include ../load.inc

.control
set num_threads=1
set wr_singlescale
set appendwrite
save i(vsup) i(vmib)
set sweep_temp
set sweep_from = 0
set sweep_step = 35
set sweep_count = 3

* the supply as a parameter, since every reset drops an alter; each supply starts up at 0 C
foreach vb 2.5 3.0 3.6
  alterparam vgrid=$vb
  reset
  option temp=0
  .include ../live_start.ctl
  .include ../live_sweep.ctl
  wrdata grid_check.txt vref_points isup_points i0_points vsg_points
end
.endc
.end
