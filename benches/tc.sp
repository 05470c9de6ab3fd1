* tc: VREF against temperature, box method over 0..70 C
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
if i0_na > 5 and vmin > 1.12 and vmax < 1.28
  echo "tc_ppm = $&tc_ppm"
else
  echo "note: generator current $&i0_na nA or vref from $&vmin V to $&vmax V out of range: no figure"
end
.endc
.end
