* psrr: supply rejection of VREF at 100 Hz, 20 pF load
.include ../spice/qr_core.spice
.include live.inc

vsup vs 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
save i(vmib)
.include live_start.ctl
.include live_point.ctl
let vref_v = v(vref)
echo "vref_v = $&vref_v"
ac dec 10 1 1e5
meas ac g100 find vdb(vref) at=100
let psrr_100hz_db = -g100
if op1.live and op1.vref_v > 1.12 and op1.vref_v < 1.28
  echo "psrr_100hz_db = $&psrr_100hz_db"
else
  echo "note: not the live state (injectors' VSG $&op1.injector_vsg_v V, I0 $&op1.i0_na nA) or vref $&op1.vref_v V: no figure"
end
.endc
.end
