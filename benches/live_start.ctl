* start-up at the deck's own corner, supply and temperature, its end state into the nodesets
set live_nodes = ( xcore.pg xcore.pc xcore.xigen_ng xcore.xigen_ns xcore.xigen_x xcore.e1 xcore.en xcore.xigen_da xcore.xigen_db xcore.xigen_st xcore.xigen_u xcore.xigen_ub xcore.bot xcore.xscm_x1 xcore.xscm_x2 xcore.xscm_x3 vptat xcore.i1 xcore.i2 xcore.i3 xcore.i4 ib vref xbuf.tail xbuf.d1 xcore.xigen_ud )
save vbat $live_nodes
tran 5u 3m
.include live_copy.ctl
