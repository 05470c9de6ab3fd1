* ripple_sweep: VREF's mean shift and ripple against the amplitude and frequency of supply ripple, 20 pF load
.include ../spice/qr_core.spice
.include live.inc
.include pw2dn.inc

.include ripple.inc

.control
set num_threads=1
.include ripple_live.ctl
* peak to peak in mV
foreach ripple_mvpp 25 50 100
  let ripple_peak = $ripple_mvpp / 2000
  alterparam ripple = $&ripple_peak
  foreach ripple_freq 100e3 200e3 500e3 1e6
    set ripple_label = "{$ripple_mvpp}mvpp_{$ripple_freq}"
    .include ripple_run.ctl
  end
end
.include ripple_worst.ctl
.endc
.end
