* state_seeded: operating points seeded at the dead state and at fixed 27 C values, each run
* with the supply nudged by 1 mV
.include ../spice/qr_core.spice

* ramp=1 for the start-up that gives the live value, 0 to hold the supply from the start
.param ramp=1 fixed=1
vsup vs 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd} 100u {vdd} 110u {vdd+1m})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

* fixed=1: the live state's values at 27 C; fixed=0: the dead state
.nodeset v(xcore.pg)={vdd-1.2*fixed} v(xcore.pc)={vdd-1.2*fixed}
.nodeset v(xcore.xigen_ub)={vdd*fixed} v(xcore.xigen_st)={vdd*fixed} v(xcore.xigen_u)={vdd*(1-fixed)}
.nodeset v(ib)={0.72*fixed} v(xcore.xigen_ng)={1.48*fixed} v(xcore.xigen_ns)={1.34*fixed}
.nodeset v(xcore.xigen_x)={0.6*fixed} v(xcore.e1)={0.6*fixed} v(xcore.en)={0.5*fixed}
.nodeset v(xcore.xigen_da)={0.85*fixed} v(xcore.xigen_db)={0.85*fixed}
.nodeset v(xcore.bot)={0.6*fixed} v(xcore.xscm_x1)={0.76*fixed} v(xcore.xscm_x2)={0.92*fixed}
.nodeset v(xcore.xscm_x3)={1.08*fixed} v(vptat)={1.24*fixed} v(vref)={1.24*fixed}
.nodeset v(xcore.i1)={1.5*fixed} v(xcore.i2)={1.65*fixed} v(xcore.i3)={1.8*fixed} v(xcore.i4)={1.96*fixed}

.control
set num_threads=1
save vref vbat xcore.xigen_ub i(vmib)
tran 5u 3m
.include state_live.ctl

alterparam ramp=0
reset
tran 5u 2.5m
.include state_run.ctl
echo "fixed_start_live = $&start_live"
echo "fixed_start_i0_na = $&start_i0"
echo "fixed_dev_pct = $&state_pct"
set worst_pct = "$&state_pct"

alterparam fixed=0
reset
tran 5u 2.5m
.include state_run.ctl
echo "dead_start_live = $&start_live"
echo "dead_start_i0_na = $&start_i0"
echo "dead_dev_pct = $&state_pct"
if state_pct < $worst_pct
  let state_pct = $worst_pct
end
echo "state_dev_pct = $&state_pct"
.endc
.end
