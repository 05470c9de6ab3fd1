* psrr_sweep: supply rejection of VREF from 0.1 Hz to 1 MHz, 20 pF load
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
set wr_singlescale
save i(vmib)
.include live_start.ctl
.include live_point.ctl
let vref_v = v(vref)
echo "vref_v = $&vref_v"

ac dec 20 0.1 1e6
let psrr_db = -vdb(vref)
wrdata psrr_sweep.txt psrr_db
meas ac g10 find vdb(vref) at=10
meas ac g100 find vdb(vref) at=100
meas ac g1k find vdb(vref) at=1e3
meas ac g10k find vdb(vref) at=10e3
let psrr_10hz_db = -g10
let psrr_100hz_db = -g100
let psrr_1khz_db = -g1k
let psrr_10khz_db = -g10k
if op1.live and op1.vref_v > 1.12 and op1.vref_v < 1.28
  echo "psrr_10hz_db = $&psrr_10hz_db"
  echo "psrr_100hz_db = $&psrr_100hz_db"
  echo "psrr_1khz_db = $&psrr_1khz_db"
  echo "psrr_10khz_db = $&psrr_10khz_db"
else
  echo "note: not the live state (injectors' VSG $&op1.injector_vsg_v V, I0 $&op1.i0_na nA) or vref $&op1.vref_v V: no figures"
end
.endc
.end
