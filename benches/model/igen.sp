* model block: generator with its mirror, leg currents against temperature and supply
.include header.spice
.include cells.spice

vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc vs vbat 10
xigen vbat 0 pg pc e1 en dn qr_igen
xpnp 0 e1 en 0 qr_pnp
xmir vbat pg pc i1 i2 i3 i4 iq ib qr_mirror

* legs held at their running voltages
v1 i1 0 1.50
v2 i2 0 1.65
v3 i3 0 1.80
v4 i4 0 1.96
vq iq 0 0.60
vb ib 0 0.72

* nodesets of the live state, in the order of live_nodes below
.param live1=0 live2=0 live3=0 live4=0 live5=0 live6=0 live7=0 live8=0 live9=0 live10=0
.param live11=0 live12=0 live13=0
.nodeset v(pg)={live1} v(pc)={live2} v(e1)={live3} v(en)={live4} v(xigen.ng)={live5}
.nodeset v(xigen.ns)={live6} v(xigen.x)={live7} v(xigen.da)={live8} v(xigen.db)={live9}
.nodeset v(xigen.st)={live10} v(xigen.u)={live11} v(xigen.ub)={live12} v(xigen.ud)={live13}

.control
set num_threads=1
set wr_singlescale
set appendwrite
set live_nodes = ( pg pc e1 en xigen.ng xigen.ns xigen.x xigen.da xigen.db xigen.st xigen.u xigen.ub xigen.ud )
save vbat $live_nodes i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup)

* supply, each point seeded from the one before, after a start-up at the corner
tran 5u 3m
.include ../live_copy.ctl
foreach vs 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alter vsup dc=$vs
  op
  let point = $vs
  setscale point
  let injector_vsg = v(vbat) - v(xigen.ub)
  wrdata igen_vbat.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup) injector_vsg
  .include ../live_copy.ctl
end

* turn-on: the supply swept down from 2.5 V on the live state
tran 5u 3m
.include ../live_copy.ctl
setplot new
set low_plot = $curplot
let vs = 2.5
while vs > 1.69
  alter vsup dc=$&vs
  op
  let point = {$low_plot}.vs
  setscale point
  let injector_vsg = v(vbat) - v(xigen.ub)
  wrdata igen_low.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup) injector_vsg
  .include ../live_copy.ctl
  setplot $low_plot
  let vs = vs - 0.02
end

* temperature, after a start-up at 0 C
option temp=0
tran 5u 3m
.include ../live_copy.ctl
foreach t 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$t
  op
  let point = $t
  setscale point
  let injector_vsg = v(vbat) - v(xigen.ub)
  wrdata igen_temp.txt i(v1) i(v2) i(v3) i(v4) i(vq) i(vb) i(vsup) injector_vsg
  .include ../live_copy.ctl
end
.endc
.end
