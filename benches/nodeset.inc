* live state of the core for dc and ac benches, by the extracted core's net names
.nodeset v(xcore.pg)={vdd-1.2}
.nodeset v(xcore.pc)={vdd-1.2}
.nodeset v(xcore.xigen_ub)={vdd}
.nodeset v(xcore.xigen_st)={vdd}
.nodeset v(ib)=0.72 v(xcore.xigen_u)=0
.nodeset v(xcore.xigen_ng)=1.48 v(xcore.xigen_ns)=1.34 v(xcore.xigen_x)=0.6 v(xcore.e1)=0.6 v(xcore.en)=0.5
.nodeset v(xcore.xigen_da)=0.85 v(xcore.xigen_db)=0.85
.nodeset v(xcore.bot)=0.6 v(xcore.xscm_x1)=0.76 v(xcore.xscm_x2)=0.92 v(xcore.xscm_x3)=1.08 v(vptat)=1.24
.nodeset v(xcore.i1)=1.5 v(xcore.i2)=1.65 v(xcore.i3)=1.8 v(xcore.i4)=1.96
