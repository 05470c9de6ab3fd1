* line: line regulation of VREF, VBAT 2.5..3.6 V (architecture.md, "Benches"). Hand-written.
* DC sweep of the supply source (10 ohm source resistance) at the corner's temperature; the
* core drives the buffer, whose output carries 20 pF of the kit's MIM capacitors (load.inc).
*   line_pct_per_v = (max VREF - min VREF) / (mean VREF * 1.1 V) * 100, 2.5..3.6 V in 50 mV
* The live state is selected with .nodeset (benches/nodeset.inc); i0_na (the buffer's bias leg)
* is printed as its smallest value over the sweep, and below half of its nominal 10 nA no
* line_pct_per_v is printed, so that signoff fails the run (design review R4).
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
dc vsup 2.5 3.6 0.05
let vmax = maximum(v(vref))
let vmin = minimum(v(vref))
let vavg = mean(v(vref))
let line_pct_per_v = (vmax - vmin) / (vavg * 1.1) * 100
let i0_na = minimum(i(vmib)) * 1e9
echo "i0_na = $&i0_na"
let vref_2v5_v = v(vref)[0]
let vref_3v6_v = v(vref)[22]
echo "vref_2v5_v = $&vref_2v5_v"
echo "vref_3v6_v = $&vref_3v6_v"
if i0_na > 5
  echo "line_pct_per_v = $&line_pct_per_v"
else
  echo "note: generator current $&i0_na nA is below half of nominal: no figure"
end
.endc
.end
