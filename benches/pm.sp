* pm: phase margin of the buffer's unity-gain loop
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
let vref_v = v(vref)
echo "i0_na = $&i0_na"
echo "vref_v = $&vref_v"
if i0_na > 5 and vref_v > 1.12 and vref_v < 1.28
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
  echo "note: generator current $&i0_na nA or vref $&vref_v V out of range: no figures"
end
.endc
.end
