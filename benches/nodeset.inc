* The live state of quotaref for DC and AC benches (design review R4). Hand-written; included
* by the benches, whose instances are xcore (qr_core), xbuf (qr_buf), vptat and vref/out.
* Values: the live state read from design runs at tt (generator gates pg, pc about 1.2 V below
* VBAT; the stack from the pnp emitter bot up by about 0.16 V a stage to vptat, each stage gate
* i_k about 0.7 V above its x_k). The benches print i0_na beside their figure.
.nodeset v(xcore.pg)={vdd-1.2} v(xcore.pc)={vdd-1.2} v(ib)=0.72
.nodeset v(xcore.bot)=0.6 v(xcore.xscm.x1)=0.76 v(xcore.xscm.x2)=0.92 v(xcore.xscm.x3)=1.08 v(vptat)=1.24
.nodeset v(xcore.i1)=1.5 v(xcore.i2)=1.65 v(xcore.i3)=1.8 v(xcore.i4)=1.96
