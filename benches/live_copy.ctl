* last value of every node of live_nodes into its nodeset parameter live1, live2, ...
let live_k = 0
foreach live_node $live_nodes
  let live_k = live_k + 1
  let live_end = v($live_node)
  if length(live_end) > 1
    let live_end = live_end[length(live_end) - 1]
  end
  set live_index = "$&live_k"
  alterparam live$live_index = $&live_end
end
reset
