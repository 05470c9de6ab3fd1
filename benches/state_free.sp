* state_free: the operating point found with no nodesets, run with the supply nudged by 1 mV
.include ../spice/qr_core.spice

* ramp=1 for the start-up that gives the live value, 0 to hold the supply from the start
.param ramp=1
vsup vs 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd} 100u {vdd} 110u {vdd+1m})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save vref vbat xcore.xigen_ub i(vmib)
tran 5u 3m
.include state_live.ctl

alterparam ramp=0
reset
tran 5u 2.5m
.include state_run.ctl
echo "free_start_live = $&start_live"
echo "free_start_i0_na = $&start_i0"
echo "state_dev_pct = $&state_pct"
.endc
.end
