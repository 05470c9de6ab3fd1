* state at the start of a held-supply run, and VREF's worst distance from live after 2 ms
let start_vsg = v(vbat)[0] - v(xcore.xigen_ub)[0]
let start_i0 = i(vmib)[0] * 1e9
let start_live = (start_vsg lt 0.5) and (start_i0 gt 5) and (start_i0 lt 20)
meas tran state_max max vref from=2m to=2.5m
meas tran state_min min vref from=2m to=2.5m
let state_pct = abs(state_max - $live_vref) / $live_vref * 100
let low_pct = abs(state_min - $live_vref) / $live_vref * 100
if low_pct > state_pct
  let state_pct = low_pct
end
