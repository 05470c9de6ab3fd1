* ripple_sweep: VREF's mean shift and ripple against the amplitude and frequency of supply ripple, 20 pF load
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

save vref vbat xcore.xigen_ub i(vmib)
alterparam ramp=0
* peak to peak in mV
foreach ripple_mvpp 25 50 100
  let ripple_peak = $ripple_mvpp / 2000
  alterparam ripple = $&ripple_peak
  foreach ripple_freq 100e3 200e3 500e3 1e6
    set ripple_label = "{$ripple_mvpp}mvpp_{$ripple_freq}"
    .include ripple_run.ctl
  end
end

echo "injector_vsg_v = $&ripple_vsg_max"
if ripple_live and (ripple_vsg_max lt 0.5)
  echo "shift_mv = $&ripple_shift_worst"
  echo "pp_mv = $&ripple_pp_worst"
else
  echo "note: not the live state through the ripple (injectors' VSG up to $&ripple_vsg_max V, I0 as printed): no figure"
end
.endc
.end
