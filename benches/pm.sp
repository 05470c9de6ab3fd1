* pm: phase margin of the buffer's unity-gain loop (architecture.md, "Benches"). Hand-written.
* VBAT is {vdd} through 10 ohm. The real core (spice/qr_core.spice) drives the buffer: vptat into
* inp, and its ib leg into the buffer's bias diode through the ammeter vmib. The unity-gain
* feedback vref -> inn is broken by a Tian probe: vi (0 V, + at inn) in series from vref (the output) to inn
* and ii injecting into inn. Run 1 injects a voltage, run 2 a current; the loop gain is
*   T = -1 / (1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)),  V = v(inn), I = i(vi), 1/2 = run
* (checked in design runs against a bidirectional loop of known gain). pm_deg = 180 + phase(T)
* at |T| = 1, ugf_hz that frequency.
* Load {cload} on the output (benches/load.inc: 12 equal kit MIM capacitors, 1 to 20 pF).
* DC state: the core is self-biased and has a zero-current solution, so the live state is selected
* with .nodeset at the values of the live state read from design runs of this core (pg and pc
* 1.07..1.27 V below VBAT, the stack nodes, vptat and the output vref near 1.24 V; with the generator's nodes
* alone an earlier core was found with its stack off) and the
* current into ib is printed as i0_na beside the figure. Below half of its nominal 10 nA the
* bench prints neither pm_deg nor ugf_hz (a missing figure fails its row) and a note says why
* (design review R4).
.include ../spice/qr_core.spice

vsup vs 0 {vdd}
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat inn vref ib qr_buf
vi inn vref dc 0 ac 0
ii 0 inn dc 0 ac 0
.include load.inc

.include nodeset.inc
.nodeset v(vref)=1.24 v(inn)=1.24

.control
set num_threads=1
op
let i0_na = i(vmib)*1e9
echo "i0_na = $&i0_na"
if i0_na > 5
  alter vi acmag=1
  ac dec 50 1 1e7
  alter vi acmag=0
  alter ii acmag=1
  ac dec 50 1 1e7
  let tl = -1/(1-1/(2*(ac1.i(vi)*ac2.v(inn)-ac1.v(inn)*ac2.i(vi))+ac1.v(inn)+ac2.i(vi)))
  let tmag = mag(tl)
  let tdeg = 180/pi*cph(tl)
  meas ac ugf_hz when tmag=1 fall=1
  meas ac tdeg_ugf find tdeg at=ugf_hz
  let pm_deg = 180 + tdeg_ugf
  echo "pm_deg = $&pm_deg"
else
  echo "note: generator current $&i0_na nA into ib is below half of nominal: no figures"
end
.endc
.end
