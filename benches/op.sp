* op: operating point of quotaref after a 10 us supply ramp
.include ../spice/qr_core.spice

vsup vs 0 pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save v(vref) i(vsup) i(vmib)
tran 5u 5m
meas tran vref_avg avg v(vref) from=4.5m to=5m
meas tran isup_avg avg i(vsup) from=4.5m to=5m
meas tran i0_avg avg i(vmib) from=4.5m to=5m
let i0_na = i0_avg*1e9
let idd_na = -isup_avg*1e9
let vref_v = vref_avg
echo "i0_na = $&i0_na"
if i0_na > 5
  echo "vref_v = $&vref_v"
  echo "idd_na = $&idd_na"
else
  echo "note: generator current $&i0_na nA is below half of nominal: no figures"
end
.endc
.end
