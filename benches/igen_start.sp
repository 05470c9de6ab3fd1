* igen_start: start-up of the self-biased current generator qr_igen with its mirror load
* VBAT ramps 0 -> {vdd} in 10 us through 10 ohm; qr_igen feeds qr_mirror, whose legs drive the
* SCM stack qr_scm on the pnp qr_pnp (iq into the stack bottom) and an NMOS diode W2 L8 standing
* in for the buffer's bias input. vm4 is a 0 V ammeter in the i4 leg (mirror i4 -> stack i4):
* i(vm4) > 0 is the copy of I0 delivered to the top stage. Written to igen_start.txt in the run's folder ($SIGNOFF_DIR, where ngspice runs)
* for meas.settle (t_start_ms: within 5 % of the final taken at 2.5..3 ms); i0_na is that final.
* The cells' netlists are supplied by signoff (no definitions here). Hand-written.

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vbat 10
XG vbat 0 pg pc qr_igen
XM vbat pg pc i1 i2 i3 i4m iq ib qr_mirror
XS vbat i1 i2 i3 i4 bot vptat qr_scm
XP bot 0 qr_pnp
vm4 i4m i4 0
* iq straight into the pnp emitter (the stack bottom)
viq iq bot 0
* buffer bias input stand-in: NMOS diode W2 L8
XNB ib ib 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration: with the default trapezoidal rule the ammeter current rings step to step
* (10.05 / 11.65 nA alternating at tt with a steady pg), which no settling window survives.
.option method=gear
.save i(vm4)
.control
set num_threads=1
tran 2u 3m
meas tran i0 avg i(vm4) from=2.5m to=3m
let i0_na = i0 * 1e9
print i0_na
wrdata igen_start.txt i(vm4)
.endc
.end
