* live value of VREF at the end of a start-up from the ramp
let live_end = vref[length(vref) - 1]
set live_vref = "$&live_end"
echo "vref_live_v = $live_vref"
