* tc: temperature coefficient of VREF by the box method, 0..70 C (architecture.md, "Benches").
* Hand-written. DC sweep of temperature at the corner's supply {vdd} (through 10 ohm); the core
* drives the buffer, whose output carries 20 pF of the kit's MIM capacitors (load.inc).
*   tc_ppm = (max VREF - min VREF) / (mean VREF * 70 K) * 1e6, over 0..70 C in 2.5 K steps
* The live state of the self-biased generator is selected with .nodeset (benches/nodeset.inc);
* i0_na (the buffer's bias leg, a unit copy of the generator's current) is printed as its
* smallest value over the sweep, and below half of its nominal 10 nA no tc_ppm is printed, so
* that signoff fails the run (design review R4).
.include ../spice/qr_core.spice
.include nodeset.inc
.nodeset v(vref)=1.24

vsup vs 0 {vdd}
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save v(vref) i(vmib)
dc temp 0 70 2.5
wrdata tc.txt v(vref)
let vmax = maximum(v(vref))
let vmin = minimum(v(vref))
let vavg = mean(v(vref))
let tc_ppm = (vmax - vmin) / (vavg * 70) * 1e6
let i0_na = minimum(i(vmib)) * 1e9
echo "i0_na = $&i0_na"
let vref_0c_v = v(vref)[0]
let vref_27c_v = v(vref)[11]
let vref_70c_v = v(vref)[28]
echo "vref_0c_v = $&vref_0c_v"
echo "vref_27c_v = $&vref_27c_v"
echo "vref_70c_v = $&vref_70c_v"
if i0_na > 5
  echo "tc_ppm = $&tc_ppm"
else
  echo "note: generator current $&i0_na nA is below half of nominal: no figure"
end
.endc
.end
