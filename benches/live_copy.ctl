* last value of every seeded node into its nodeset parameter, in the order of live.inc
let live_k = 0
foreach live_node xcore.pg xcore.pc xcore.xigen_ng xcore.xigen_ns xcore.xigen_x xcore.e1 xcore.en xcore.xigen_da xcore.xigen_db xcore.xigen_st xcore.xigen_u xcore.xigen_ub xcore.bot xcore.xscm_x1 xcore.xscm_x2 xcore.xscm_x3 vptat xcore.i1 xcore.i2 xcore.i3 xcore.i4 ib vref xbuf.tail xbuf.d1
  let live_k = live_k + 1
  let live_end = v($live_node)
  if length(live_end) > 1
    let live_end = live_end[length(live_end) - 1]
  end
  set live_index = "$&live_k"
  alterparam live$live_index = $&live_end
end
reset
