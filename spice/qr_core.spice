* qr_core: the drawn unit of quotaref (architecture.md, "Blocks and ports"). Hand-written.
* Generator, cascoded PMOS mirror, SCM PTAT stack and pnp array. Ports: vbat vss vptat ib.
*   vptat = VEB(Q) + VX1 + VX2 + VX3 + VX4, about 1.24 V; ib = a 10 nA mirror leg (drain)
*   for the buffer's bias diode.
* The leaf cells are xschem schematics (xschem/*.sch); signoff supplies their netlists.
* cwire_* are estimated wire loads of the long nets before layout (metal over field, about
* 0.1 fF/um, lengths from the planned floor plan); remove them once the core is drawn and
* extracted.
.subckt qr_core vbat vss vptat ib
xigen vbat vss pg pc qr_igen
xmir  vbat pg pc i1 i2 i3 i4 bot ib qr_mirror
xscm  vbat i1 i2 i3 i4 bot vptat qr_scm
xpnp  bot vss qr_pnp
* the mirror's direct pnp leg iq joins the stack bottom: the pnp carries i1..i4 + iq = 50 nA
* wire loads: pg and pc run along the mirror row (~300 um each); the legs i1..i4 from the
* mirror to the stage gates (~150 um); bot from the stack to the pnp array (~100 um);
* vptat from the stack to the buffer (~200 um).
cwire_pg    pg    vss 30f
cwire_pc    pc    vss 30f
cwire_i1    i1    vss 15f
cwire_i2    i2    vss 15f
cwire_i3    i3    vss 15f
cwire_i4    i4    vss 15f
cwire_bot   bot   vss 10f
cwire_vptat vptat vss 20f
.ends qr_core
