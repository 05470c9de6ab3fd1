* the least margin of the deep n-well over its highest p-well from dn_from on
let dn_margin_v = 10
foreach dn_well $dn_wells
  let dn_well_d = v(xtop.xcore.dn) - v($dn_well)
  meas tran dn_well_margin min dn_well_d from=$dn_from
  if dn_well_margin < dn_margin_v
    let dn_margin_v = dn_well_margin
  end
end
echo "dn_margin_v = $&dn_margin_v"
