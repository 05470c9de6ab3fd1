* model bench: qr_model against temperature and supply
.include header.spice
.include model_card.inc

vsup vs 0 {vdd}
rsrc vs vbat 10
nref vbat 0 vref qr_fit
.include ../load.inc

.control
pre_osdi qr_model.osdi
set num_threads=1
set wr_singlescale
dc temp 0 70 2.5
wrdata model_temp.txt v(vref) i(vsup)
dc vsup 2.5 3.6 0.1
wrdata model_vbat.txt v(vref)
.endc
.end
