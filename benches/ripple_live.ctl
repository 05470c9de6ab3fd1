* start-up and its seeded operating point, then every run from that point with the supply held
* Each run starts from the seeded operating point, not from a settled start-up, because the
* core then holds still to numerical noise before the ripple while a start-up still drifts.
save i(vmib)
.include live_start.ctl
.include live_point.ctl
setplot const
let ripple_vsg_max = op1.injector_vsg_v
let ripple_live = op1.live
let ripple_shift_worst = 0
let ripple_pp_worst = 0
save vref vbat xcore.xigen_ub i(vmib)
alterparam ramp=0
