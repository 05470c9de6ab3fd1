* line: VREF against the supply, 2.5..3.6 V, an operating point every 50 mV
.include ../spice/qr_core.spice
.include live.inc

* up to the corner's supply, then down to 2.5 V where the sweep starts
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd} 1.5m {vdd} 2m 2.5)
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save i(vsup) i(vmib)
.include live_start.ctl
set sweep_from = 2.5
set sweep_step = 0.05
set sweep_count = 23
.include live_sweep.ctl
wrdata line.txt vref_points

let vmax = maximum(vref_points)
let vmin = minimum(vref_points)
let line_pct_per_v = (vmax - vmin) / (mean(vref_points) * 1.1) * 100
let vref_2v5_v = vref_points[0]
let vref_3v6_v = vref_points[22]
echo "i0_min_na = $&i0_min_na"
echo "i0_max_na = $&i0_max_na"
echo "injector_vsg_v = $&injector_vsg_v"
echo "vref_2v5_v = $&vref_2v5_v"
echo "vref_3v6_v = $&vref_3v6_v"
if live and vmin > 1.12 and vmax < 1.28
  echo "line_pct_per_v = $&line_pct_per_v"
else
  echo "note: not the live state at every point (injectors' VSG up to $&injector_vsg_v V, I0 from $&i0_min_na to $&i0_max_na nA) or vref from $&vmin V to $&vmax V: no figure"
end
.endc
.end
