* ripple: VREF under 50 mV peak to peak of supply ripple at 200 kHz and 1 MHz, 20 pF load
.include ../spice/qr_core.spice
.include live.inc
.include pw2dn.inc

.include ripple.inc

.control
set num_threads=1
save i(vmib)
.include live_start.ctl
.include live_point.ctl
setplot const
let ripple_vsg_max = op1.injector_vsg_v
let ripple_live = op1.live
let ripple_shift_worst = 0
let ripple_pp_worst = 0

* Each run starts from the seeded operating point, not from a settled start-up, because the
* core then holds still to numerical noise before the ripple while a start-up still drifts.
save vref vbat xcore.xigen_ub i(vmib)
alterparam ramp=0
alterparam ripple=25m
set ripple_freq = 200e3
set ripple_label = "200khz"
.include ripple_run.ctl
set ripple_freq = 1e6
set ripple_label = "1mhz"
.include ripple_run.ctl

echo "injector_vsg_v = $&ripple_vsg_max"
if ripple_live and (ripple_vsg_max lt 0.5)
  echo "shift_mv = $&ripple_shift_worst"
  echo "pp_mv = $&ripple_pp_worst"
else
  echo "note: not the live state through the ripple (injectors' VSG up to $&ripple_vsg_max V, I0 as printed): no figure"
end
.endc
.end
