* generator with its mirror load: the core, and the buffer's bias diode through the ammeter vmib
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xnb ib ib 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear: the trapezoidal rule makes the ammeter current ring from step to step
.option method=gear
.save i(vmib)
