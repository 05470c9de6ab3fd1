* psrr: supply rejection of VREF at 100 Hz with a 20 pF load (architecture.md, "Benches").
* Hand-written. AC of 1 V on the supply source (10 ohm source resistance) at {vdd}; the core
* drives the buffer, whose output carries 20 pF of the kit's MIM capacitors (load.inc).
*   psrr_100hz_db = -20 log10 |v(vref) / v(vs)| at 100 Hz
* The live state is selected with .nodeset (benches/nodeset.inc); i0_na (the buffer's bias leg,
* from the operating point) is printed, and below half of its nominal 10 nA no psrr_100hz_db
* is printed, so that signoff fails the run (design review R4).
.include ../spice/qr_core.spice
.include nodeset.inc
.nodeset v(vref)=1.24

vsup vs 0 dc {vdd} ac 1
rsrc vs vbat 10
xcore vbat 0 vptat ibm qr_core
vmib ibm ib 0
xbuf vbat 0 vptat vref vref ib qr_buf
.include load.inc

.control
set num_threads=1
op
let i0_na = i(vmib) * 1e9
echo "i0_na = $&i0_na"
echo "vref_v = $&v(vref)"
ac dec 10 1 1e5
meas ac g100 find vdb(vref) at=100
let psrr_100hz_db = -g100
if op1.i0_na > 5
  echo "psrr_100hz_db = $&psrr_100hz_db"
else
  echo "note: generator current $&op1.i0_na nA is below half of nominal: no figure"
end
.endc
.end
