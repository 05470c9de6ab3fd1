* the deep n-well and the p-wells over it; dn_from is where dn_margin.ctl starts to look
set dn_wells = ( xtop.xcore.bot xtop.xcore.xscm_x1 xtop.xcore.xscm_x2 xtop.xcore.xscm_x3 xtop.xcore.en xtop.xcore.xigen_db )
set dn_from = 0
save xtop.xcore.dn $dn_wells
