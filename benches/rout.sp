* rout: output resistance of VREF under a DC load of plus and minus 2 nA
.include ../spice/qr_core.spice
.include live.inc

.param iload=0
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc
iload vref 0 dc {iload}

.control
set num_threads=1
save i(vmib)
.include live_start.ctl

* sinking 2 nA, then sourcing 2 nA
alterparam iload=2e-9
reset
.include live_point.ctl
let vref_sink = v(vref)
alterparam iload=-2e-9
reset
.include live_point.ctl
let vref_source = v(vref)
let rout_mohm = (vref_source - op1.vref_sink) / 4e-9 / 1e6
let shift_mv = (vref_source - op1.vref_sink) * 1e3
echo "shift_mv = $&shift_mv"
if op1.live and live
  echo "rout_mohm = $&rout_mohm"
else
  echo "note: not the live state at both loads (injectors' VSG $&op1.injector_vsg_v and $&injector_vsg_v V): no figure"
end
.endc
.end
