* nodesets of the live state, in the order of live_nodes in live_start.ctl
.param live1=0 live2=0 live3=0 live4=0 live5=0 live6=0 live7=0 live8=0 live9=0 live10=0
.param live11=0 live12=0 live13=0 live14=0 live15=0 live16=0 live17=0 live18=0 live19=0 live20=0
.param live21=0 live22=0 live23=0 live24=0 live25=0 live26=0
.nodeset v(xcore.pg)={live1} v(xcore.pc)={live2} v(xcore.xigen_ng)={live3} v(xcore.xigen_ns)={live4}
.nodeset v(xcore.xigen_x)={live5} v(xcore.e1)={live6} v(xcore.en)={live7} v(xcore.xigen_da)={live8}
.nodeset v(xcore.xigen_db)={live9} v(xcore.xigen_st)={live10} v(xcore.xigen_u)={live11}
.nodeset v(xcore.xigen_ub)={live12} v(xcore.bot)={live13} v(xcore.xscm_x1)={live14}
.nodeset v(xcore.xscm_x2)={live15} v(xcore.xscm_x3)={live16} v(vptat)={live17} v(xcore.i1)={live18}
.nodeset v(xcore.i2)={live19} v(xcore.i3)={live20} v(xcore.i4)={live21} v(ib)={live22} v(vref)={live23}
.nodeset v(xbuf.tail)={live24} v(xbuf.d1)={live25} v(xcore.xigen_ud)={live26}
