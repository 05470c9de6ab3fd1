* model record: qr_model over the supply and temperature grid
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
set appendwrite
foreach t 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70
  option temp=$t
  dc vsup 2.5 3.6 0.05
  wrdata grid.txt v(vref) i(vsup)
end
.endc
.end
