* ripple: VREF under 50 mV peak to peak of supply ripple at 200 kHz and 1 MHz, 20 pF load
.include ../spice/qr_core.spice
.include live.inc
.include pw2dn.inc

.include ripple.inc

.control
set num_threads=1
.include ripple_live.ctl
alterparam ripple=25m
set ripple_freq = 200e3
set ripple_label = "200khz"
.include ripple_run.ctl
set ripple_freq = 1e6
set ripple_label = "1mhz"
.include ripple_run.ctl
.include ripple_worst.ctl
.endc
.end
