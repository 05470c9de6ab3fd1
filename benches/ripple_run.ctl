* one ripple run at ripple_freq, its figures named by ripple_label
alterparam freq = $ripple_freq
reset
* 50 points a period and reltol 1e-5: with reltol 1e-4 the mean shift at 1 MHz and tt scattered
* from -0.95 to +0.33 mV over 20 to 100 points a period
option reltol=1e-5
let tmax = 1 / $ripple_freq / 50
tran $&tmax 1.25m 0 $&tmax

* held supply before the ripple, then its last 100 us in whole periods
* The mean settles with a time constant near 200 us, so the ripple runs for 1.2 ms.
meas tran before_max max vref from=0 to=50u
meas tran before_min min vref from=0 to=50u
meas tran before avg vref from=0 to=50u
meas tran after avg vref from=1.15m to=1.25m
meas tran after_max max vref from=1.15m to=1.25m
meas tran after_min min vref from=1.15m to=1.25m
meas tran i0_avg avg i(vmib) from=50u to=1.25m
let vsg = v(vbat) - v(xcore.xigen_ub)
meas tran vsg_run max vsg from=0 to=1.25m

let drift_mv = (before_max - before_min) * 1e3
let shift_mv = (after - before) * 1e3
let pp_mv = (after_max - after_min) * 1e3
let i0_run_na = i0_avg * 1e9
echo "drift_{$ripple_label}_mv = $&drift_mv"
echo "shift_{$ripple_label}_mv = $&shift_mv"
echo "pp_{$ripple_label}_mv = $&pp_mv"
echo "i0_{$ripple_label}_na = $&i0_run_na"

if vsg_run > ripple_vsg_max
  let const.ripple_vsg_max = vsg_run
end
if (i0_run_na lt 5) or (i0_run_na gt 20)
  let const.ripple_live = 0
end
if abs(shift_mv) > ripple_shift_worst
  let const.ripple_shift_worst = abs(shift_mv)
end
if pp_mv > ripple_pp_worst
  let const.ripple_pp_worst = pp_mv
end
