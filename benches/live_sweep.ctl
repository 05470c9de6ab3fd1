* operating points at sweep_count values from sweep_from in steps of sweep_step, each seeded
* from the one before; the values are temperatures where sweep_temp is set, supplies otherwise
setplot new
set sweep_plot = $curplot
let sweep = $sweep_from + vector($sweep_count) * $sweep_step
let vref_points = vector($sweep_count)
let isup_points = vector($sweep_count)
let i0_points = vector($sweep_count)
let vsg_points = vector($sweep_count)
let k = 0
while k < $sweep_count
  let x = sweep[k]
  if $?sweep_temp
    option temp=$&x
  else
    alter vsup dc=$&x
  end
  op
  let point_vref = v(vref)
  let point_isup = i(vsup)
  let point_i0 = i(vmib)
  let point_vsg = v(vbat) - v(xcore.xigen_ub)
  set point_plot = $curplot
  .include live_copy.ctl
  setplot $sweep_plot
  let vref_points[k] = {$point_plot}.point_vref
  let isup_points[k] = {$point_plot}.point_isup
  let i0_points[k] = {$point_plot}.point_i0
  let vsg_points[k] = {$point_plot}.point_vsg
  let k = k + 1
end
setscale sweep
let i0_min_na = minimum(i0_points) * 1e9
let i0_max_na = maximum(i0_points) * 1e9
let injector_vsg_v = maximum(vsg_points)
let live = (injector_vsg_v lt 0.5) and (i0_min_na gt 5) and (i0_max_na lt 20)
