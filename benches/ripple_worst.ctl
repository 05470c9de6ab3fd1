* the worse of the runs, if the live state held through all of them
echo "injector_vsg_v = $&ripple_vsg_max"
if ripple_live and (ripple_vsg_max lt 0.5)
  echo "shift_mv = $&ripple_shift_worst"
  echo "pp_mv = $&ripple_pp_worst"
else
  echo "note: not the live state through the ripple (injectors' VSG up to $&ripple_vsg_max V, I0 as printed): no figure"
end
