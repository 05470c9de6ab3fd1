* line: VREF against the supply, 2.5..3.6 V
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
wrdata line.txt v(vref)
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
if i0_na > 5 and vmin > 1.12 and vmax < 1.28
  echo "line_pct_per_v = $&line_pct_per_v"
else
  echo "note: generator current $&i0_na nA or vref from $&vmin V to $&vmax V out of range: no figure"
end
.endc
.end
