* igen_start: self-biased generator start-up on a 10 us supply ramp
.include ../spice/qr_core.spice

vsup vs 0 PWL(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0

* buffer bias diode
xnb ib ib 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear: the trapezoidal rule makes the ammeter current ring from step to step
.option method=gear
.save i(vmib)
.control
set num_threads=1
tran 2u 3m
meas tran i0 avg i(vmib) from=2.5m to=3m
let i0_na = i0 * 1e9
print i0_na
wrdata igen_start.txt i(vmib)
.endc
.end
