* tc: VREF against temperature, box method over 0..70 C, an operating point every 2.5 C
.include ../spice/qr_core.spice
.include live.inc

vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save i(vsup) i(vmib)
option temp=0
.include live_start.ctl
set sweep_temp
set sweep_from = 0
set sweep_step = 2.5
set sweep_count = 29
.include live_sweep.ctl
wrdata tc.txt vref_points

let vmax = maximum(vref_points)
let vmin = minimum(vref_points)
let tc_ppm = (vmax - vmin) / (mean(vref_points) * 70) * 1e6
let vref_0c_v = vref_points[0]
let vref_27c_v = vref_points[11]
let vref_70c_v = vref_points[28]
echo "i0_min_na = $&i0_min_na"
echo "i0_max_na = $&i0_max_na"
echo "injector_vsg_v = $&injector_vsg_v"
echo "vref_0c_v = $&vref_0c_v"
echo "vref_27c_v = $&vref_27c_v"
echo "vref_70c_v = $&vref_70c_v"
if live and vmin > 1.12 and vmax < 1.28
  echo "tc_ppm = $&tc_ppm"
else
  echo "note: not the live state at every point (injectors' VSG up to $&injector_vsg_v V, I0 from $&i0_min_na to $&i0_max_na nA) or vref from $&vmin V to $&vmax V: no figure"
end
.endc
.end
