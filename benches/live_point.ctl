* operating point from the nodesets, with the injectors' gate and I0 as the sign of the live state
op
let i0_na = i(vmib) * 1e9
let injector_vsg_v = v(vbat) - v(xcore.xigen_ub)
let live = (injector_vsg_v lt 0.5) and (i0_na gt 5) and (i0_na lt 20)
echo "i0_na = $&i0_na"
echo "injector_vsg_v = $&injector_vsg_v"
