* pm: phase margin of the buffer's unity-gain loop
.include ../spice/qr_core.spice

vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat inn vref ib qr_buf
vi inn vref dc 0 ac 0
ii 0 inn dc 0 ac 0
.include load.inc

.include live.inc

.control
set num_threads=1
save i(vmib) i(vi) inn
.include live_start.ctl
.include live_point.ctl
let vref_v = v(vref)
echo "vref_v = $&vref_v"
if live and vref_v > 1.12 and vref_v < 1.28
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
  echo "note: not the live state (injectors' VSG $&injector_vsg_v V, I0 $&i0_na nA) or vref $&vref_v V: no figures"
end
.endc
.end
