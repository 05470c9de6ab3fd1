v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {branches on pg and pc} -400 -1290 0 0 0.3 0.3 {}
T {pair and scm} -400 -670 0 0 0.3 0.3 {}
T {start-up} 1560 -1290 0 0 0.3 0.3 {}
T {an I0/8 copy of the generator's current releases two bounded injectors} 1560 -1245 0 0 0.2 0.2 {}
T {A1..A3, 3 I0 into Q1 with MS} -40 -1175 0 0 0.2 0.2 {}
T {B, diode of the mirror} 680 -1175 0 0 0.2 0.2 {}
T {C, I0 into M2G} 920 -1175 0 0 0.2 0.2 {}
T {T, sets pc} 1240 -1175 0 0 0.2 0.2 {}
T {every branch unit is four W2 L20 in series
i_f about 6 at 10 nA
160 um2 a unit for the branch ratios
sigma(I0)/I0 about 7 %} -380 -970 0 0 0.2 0.2 {}
T {W8 L4 cascodes on pc hold every
main device at one VSD} -380 -725 0 0 0.2 0.2 {}
T {T sets the VSD of
every main device to
VSG(T) - VSG(MKT)
about 0.2 V at 2.5 V} 1400 -1050 0 0 0.2 0.2 {}
T {MKT is the W8 L4
cascode unit, so T sees
the branches' cascode
voltage} 1400 -725 0 0 0.2 0.2 {}
T {MS sinks pc, one MA
unit at e1, so Q1
carries 4 I0} 1400 -425 0 0 0.2 0.2 {}
T {MAC1..MAC3, MBC, W10 L2 cascodes
in one p-well on db, so MA and MB
see one drain voltage at every supply} -380 -575 0 0 0.2 0.2 {}
T {MA1..MA3, MB, MS, each two W10 L20 halves
(A, B) drawn common-centroid
MA at three times the current of MB
so x copies VEB(Q1)
400 um2 a unit
pair offset about 0.4 mV} -380 -430 0 0 0.2 0.2 {}
T {M2G is the M1G unit, W4 L20
i_f about 0.5, where I0 rises
1.3 times over 0..70 C} 1100 -610 0 0 0.2 0.2 {}
T {M1G1, M1G2, two paths of nine W4 L20 in series
triode, x to en (alpha 10)
carries 2 I0 and holds delta VEB across it
bulks of M1G and M2G on en, own p-well} 1280 80 0 0 0.2 0.2 {}
T {MSN1..MSN8, eight W0.5 L20 on pg
an eighth of a branch unit's W/L
so about I0/8 into st once the loop runs
no cascode, because with one on pc
the operating point found pc high,
the copy off and the injectors on} 1740 -1050 0 0 0.2 0.2 {}
T {MD1..MD5, five W0.5 L8 diodes
hold st at vss while the loop is dead
at I0/8 they would need more than
vbat, so the copy lifts st to vbat,
well past the trip} 1340 -330 0 0 0.2 0.2 {}
T {MSTC, W10 L10 MOS capacitor, about 0.3 pF
filters the release
W3 L3 let a supply's return charge st
past the trip within its edge
W14 L14 released too late
on the 10 us ramp} 1800 -260 0 0 0.2 0.2 {}
T {MUP over MUN and MUD, W0.5 L4
u falls once st passes two NMOS
thresholds, about 1.5 V
the pull-down is weak, so the kick
on u wins while st is lower} 2160 -230 0 0 0.2 0.2 {}
T {MCK, W10 L10 MOS capacitor
about 0.3 pF from u to vbat
holds u up through a fast ramp} 2160 -810 0 0 0.2 0.2 {}
T {MUPB, MUNB, second inverter
W0.5 L4, drives only the injector gates} 2435 -410 0 0 0.2 0.2 {}
T {MINJG1..MINJG6, six W0.5 L20
in series, 0.13..0.36 uA into ng
over the corners, enough to
turn on MA, MB and MS
under a tenth of what one
W0.5 L8 gave (1.6..5.2 uA)} 2610 -470 0 0 0.2 0.2 {}
T {MDN, W2 L2 on ub, holds dn at vbat
while the injectors are on, from the
supply's ramp through the generator's
start, so no p-well leads its deep n-well
MD, W0.5 L20 diode from vbat: then dn
sits a weak-inversion VSG under vbat at
the wells' leakage, gigaohms to ripple
on vbat; a downward step leaves dn up,
with MD cut off} 3320 -1100 0 0 0.2 0.2 {}
T {MINJ1..MINJ12, twelve W0.5 L20
in series (L240) give ns only a little
so x stays low and MB conducts} 2880 -80 0 0 0.2 0.2 {}
N -400 -1120 20 -1120 {}
N 20 -1120 260 -1120 {}
N 260 -1120 500 -1120 {}
N 500 -1120 740 -1120 {}
N 740 -1120 980 -1120 {}
N 980 -1120 1300 -1120 {}
N 1300 -1120 1620 -1120 {}
N 1620 -1120 2500 -1120 {}
N 2500 -1120 2620 -1120 {}
N 2620 -1120 2860 -1120 {}
N 20 -1120 20 -1070 {}
N 20 -1010 20 -990 {}
N 20 -930 20 -910 {}
N 20 -850 20 -830 {}
N 20 -770 20 -730 {}
N -20 -1040 -20 -1000 {}
N -20 -1000 -20 -960 {}
N -20 -960 -20 -880 {}
N -20 -880 -20 -800 {}
N -20 -740 -20 -700 {}
N 260 -1120 260 -1070 {}
N 260 -1010 260 -990 {}
N 260 -930 260 -910 {}
N 260 -850 260 -830 {}
N 260 -770 260 -730 {}
N 220 -1040 220 -1000 {}
N 220 -1000 220 -960 {}
N 220 -960 220 -880 {}
N 220 -880 220 -800 {}
N 220 -740 220 -700 {}
N 500 -1120 500 -1070 {}
N 500 -1010 500 -990 {}
N 500 -930 500 -910 {}
N 500 -850 500 -830 {}
N 500 -770 500 -730 {}
N 460 -1040 460 -1000 {}
N 460 -1000 460 -960 {}
N 460 -960 460 -880 {}
N 460 -880 460 -800 {}
N 460 -740 460 -700 {}
N 740 -1120 740 -1070 {}
N 740 -1010 740 -990 {}
N 740 -930 740 -910 {}
N 740 -850 740 -830 {}
N 740 -770 740 -730 {}
N 700 -1040 700 -1000 {}
N 700 -1000 700 -960 {}
N 700 -960 700 -880 {}
N 700 -880 700 -800 {}
N 700 -740 700 -700 {}
N 980 -1120 980 -1070 {}
N 980 -1010 980 -990 {}
N 980 -930 980 -910 {}
N 980 -850 980 -830 {}
N 980 -770 980 -730 {}
N 940 -1040 940 -1000 {}
N 940 -1000 940 -960 {}
N 940 -960 940 -880 {}
N 940 -880 940 -800 {}
N 940 -740 940 -700 {}
N -400 -1000 -20 -1000 {}
N -20 -1000 220 -1000 {}
N 220 -1000 460 -1000 {}
N 460 -1000 700 -1000 {}
N 700 -1000 840 -1000 {}
N 840 -1000 940 -1000 {}
N -400 -740 -20 -740 {}
N -20 -740 220 -740 {}
N 220 -740 460 -740 {}
N 460 -740 700 -740 {}
N 700 -740 940 -740 {}
N 940 -740 1260 -740 {}
N 1300 -1120 1300 -1070 {}
N 1300 -1010 1300 -990 {}
N 1300 -930 1300 -910 {}
N 1300 -850 1300 -730 {}
N 1260 -1040 1260 -960 {}
N 1260 -960 1260 -880 {}
N 1260 -880 1260 -740 {}
N 1260 -740 1260 -700 {}
N 1260 -700 1260 -650 {}
N 1260 -650 1300 -650 {}
N 1300 -670 1300 -650 {}
N 1300 -650 1300 -430 {}
N 20 -670 20 -620 {}
N 20 -620 20 -570 {}
N 20 -510 20 -480 {}
N 20 -480 20 -430 {}
N 20 -370 20 -320 {}
N 260 -670 260 -620 {}
N 260 -620 260 -570 {}
N 260 -510 260 -480 {}
N 260 -480 260 -430 {}
N 260 -370 260 -320 {}
N 500 -670 500 -620 {}
N 500 -620 500 -570 {}
N 500 -510 500 -480 {}
N 500 -480 500 -430 {}
N 500 -370 500 -320 {}
N -60 -620 20 -620 {}
N 20 -620 260 -620 {}
N 260 -620 500 -620 {}
N -60 -620 -60 -450 {}
N -60 -450 -20 -450 {}
N -20 -450 220 -450 {}
N 220 -450 460 -450 {}
N 460 -450 700 -450 {}
N 700 -450 1260 -450 {}
N -20 -450 -20 -400 {}
N 220 -450 220 -400 {}
N 460 -450 460 -400 {}
N 700 -450 700 -400 {}
N 1260 -450 1260 -400 {}
N 740 -670 740 -640 {}
N 740 -640 740 -570 {}
N 740 -640 840 -640 {}
N 840 -1000 840 -640 {}
N 980 -670 980 -600 {}
N 980 -600 980 -570 {}
N -20 -600 220 -600 {}
N 220 -600 460 -600 {}
N 460 -600 700 -600 {}
N 700 -600 940 -600 {}
N 940 -600 980 -600 {}
N -20 -600 -20 -540 {}
N 220 -600 220 -540 {}
N 460 -600 460 -540 {}
N 700 -600 700 -540 {}
N 20 -480 260 -480 {}
N 260 -480 500 -480 {}
N 740 -510 740 -480 {}
N 740 -480 740 -430 {}
N -400 -320 20 -320 {}
N 20 -320 260 -320 {}
N 260 -320 500 -320 {}
N 740 -370 740 -340 {}
N 740 -340 860 -340 {}
N 860 -340 980 -340 {}
N 980 -340 1140 -340 {}
N 980 -510 980 -340 {}
N 980 -280 980 -260 {}
N 980 -200 980 -180 {}
N 980 -120 980 -100 {}
N 980 -40 980 -20 {}
N 980 40 980 60 {}
N 980 120 980 140 {}
N 980 200 980 220 {}
N 980 280 980 300 {}
N 1140 -280 1140 -260 {}
N 1140 -200 1140 -180 {}
N 1140 -120 1140 -100 {}
N 1140 -40 1140 -20 {}
N 1140 40 1140 60 {}
N 1140 120 1140 140 {}
N 1140 200 1140 220 {}
N 1140 280 1140 300 {}
N 980 360 980 400 {}
N 1140 360 1140 400 {}
N 880 400 980 400 {}
N 980 400 1140 400 {}
N 940 -600 940 -540 {}
N 940 -540 940 -310 {}
N 940 -310 940 -270 {}
N 940 -270 940 -230 {}
N 940 -230 940 -150 {}
N 940 -150 940 -70 {}
N 940 -70 940 10 {}
N 940 10 940 90 {}
N 940 90 940 170 {}
N 940 170 940 250 {}
N 940 250 940 330 {}
N 1100 -310 1100 -270 {}
N 1100 -270 1100 -230 {}
N 1100 -230 1100 -150 {}
N 1100 -150 1100 -70 {}
N 1100 -70 1100 10 {}
N 1100 10 1100 90 {}
N 1100 90 1100 170 {}
N 1100 170 1100 250 {}
N 1100 250 1100 330 {}
N 940 -270 1100 -270 {}
N 1620 -1120 1620 -1070 {}
N 1620 -1010 1620 -990 {}
N 1620 -930 1620 -910 {}
N 1620 -850 1620 -830 {}
N 1620 -770 1620 -750 {}
N 1620 -690 1620 -670 {}
N 1620 -610 1620 -590 {}
N 1620 -530 1620 -510 {}
N 1580 -1080 1580 -1040 {}
N 1580 -1040 1580 -960 {}
N 1580 -960 1580 -880 {}
N 1580 -880 1580 -800 {}
N 1580 -800 1580 -720 {}
N 1580 -720 1580 -640 {}
N 1580 -640 1580 -560 {}
N 1580 -560 1580 -480 {}
N 1620 -450 1620 -420 {}
N 1620 -420 1620 -380 {}
N 1620 -380 1620 -370 {}
N 1580 -380 1580 -340 {}
N 1580 -380 1620 -380 {}
N 1580 -300 1580 -260 {}
N 1580 -300 1620 -300 {}
N 1580 -220 1580 -180 {}
N 1580 -220 1620 -220 {}
N 1580 -140 1580 -100 {}
N 1580 -140 1620 -140 {}
N 1580 -60 1580 -20 {}
N 1580 -60 1620 -60 {}
N 1620 -310 1620 -300 {}
N 1620 -300 1620 -290 {}
N 1620 -230 1620 -220 {}
N 1620 -220 1620 -210 {}
N 1620 -150 1620 -140 {}
N 1620 -140 1620 -130 {}
N 1620 -70 1620 -60 {}
N 1620 -60 1620 -50 {}
N 1620 10 1620 60 {}
N 1620 -420 1680 -420 {}
N 1680 -420 1740 -420 {}
N 1740 -420 2100 -420 {}
N 1740 -420 1740 -340 {}
N 1780 -370 1780 -310 {}
N 1780 -310 1780 60 {}
N 2100 -560 2100 -460 {}
N 2100 -460 2100 -420 {}
N 2140 -530 2140 -510 {}
N 2140 -510 2140 -490 {}
N 2140 -430 2140 -360 {}
N 2140 -360 2140 -310 {}
N 2100 -360 2100 -280 {}
N 2100 -360 2140 -360 {}
N 2140 -250 2140 60 {}
N 2140 -510 2260 -510 {}
N 2260 -510 2320 -510 {}
N 2320 -510 2380 -510 {}
N 2260 -640 2260 -510 {}
N 2380 -560 2380 -510 {}
N 2380 -510 2380 -460 {}
N 2420 -530 2420 -510 {}
N 2420 -510 2420 -490 {}
N 2420 -430 2420 60 {}
N 1540 60 1620 60 {}
N 1620 60 1780 60 {}
N 1780 60 2140 60 {}
N 2140 60 2420 60 {}
N 2500 -1120 2500 -700 {}
N 2140 -700 2300 -700 {}
N 2300 -700 2420 -700 {}
N 2420 -700 2500 -700 {}
N 2140 -700 2140 -590 {}
N 2300 -700 2300 -670 {}
N 2300 -670 2300 -610 {}
N 2420 -700 2420 -590 {}
N 2420 -510 2580 -510 {}
N 2580 -510 2820 -510 {}
N 2620 -1120 2620 -1070 {}
N 2620 -1010 2620 -990 {}
N 2620 -930 2620 -910 {}
N 2620 -850 2620 -830 {}
N 2620 -770 2620 -750 {}
N 2620 -690 2620 -670 {}
N 2580 -1040 2580 -960 {}
N 2580 -960 2580 -880 {}
N 2580 -880 2580 -800 {}
N 2580 -800 2580 -720 {}
N 2580 -720 2580 -640 {}
N 2580 -640 2580 -510 {}
N 2620 -610 2620 -580 {}
N 2860 -1120 2860 -1070 {}
N 2860 -1010 2860 -990 {}
N 2860 -930 2860 -910 {}
N 2860 -850 2860 -830 {}
N 2860 -770 2860 -750 {}
N 2860 -690 2860 -670 {}
N 2860 -610 2860 -590 {}
N 2860 -530 2860 -510 {}
N 2860 -450 2860 -430 {}
N 2860 -370 2860 -350 {}
N 2860 -290 2860 -270 {}
N 2860 -210 2860 -190 {}
N 2820 -1040 2820 -960 {}
N 2820 -960 2820 -880 {}
N 2820 -880 2820 -800 {}
N 2820 -800 2820 -720 {}
N 2820 -720 2820 -640 {}
N 2820 -640 2820 -560 {}
N 2820 -560 2820 -510 {}
N 2820 -510 2820 -480 {}
N 2820 -480 2820 -400 {}
N 2820 -400 2820 -320 {}
N 2820 -320 2820 -240 {}
N 2820 -240 2820 -160 {}
N 2860 -130 2860 -100 {}
C {devices/iopin.sym} -400 -1120 0 1 {name=p1 lab=vbat}
C {devices/iopin.sym} 1540 60 0 1 {name=p2 lab=vss}
C {devices/opin.sym} -400 -1000 0 1 {name=p3 lab=pg}
C {devices/opin.sym} -400 -740 0 1 {name=p4 lab=pc}
C {devices/iopin.sym} -400 -320 0 1 {name=p5 lab=e1}
C {devices/iopin.sym} 880 400 0 1 {name=p6 lab=en}
C {devices/iopin.sym} 3400 -820 0 0 {name=p7 lab=dn}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -1040 0 0 {name=MPA1_1 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -960 0 0 {name=MPA1_2 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -880 0 0 {name=MPA1_3 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -800 0 0 {name=MPA1_4 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -700 0 0 {name=MKA1 W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -1040 0 0 {name=MPA2_1 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -960 0 0 {name=MPA2_2 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -880 0 0 {name=MPA2_3 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -800 0 0 {name=MPA2_4 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -700 0 0 {name=MKA2 W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -1040 0 0 {name=MPA3_1 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -960 0 0 {name=MPA3_2 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -880 0 0 {name=MPA3_3 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -800 0 0 {name=MPA3_4 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -700 0 0 {name=MKA3 W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 720 -1040 0 0 {name=MPB_1 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 720 -960 0 0 {name=MPB_2 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 720 -880 0 0 {name=MPB_3 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 720 -800 0 0 {name=MPB_4 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 720 -700 0 0 {name=MKB W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -1040 0 0 {name=MPC_1 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -960 0 0 {name=MPC_2 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -880 0 0 {name=MPC_3 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -800 0 0 {name=MPC_4 W=2 L=20 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -700 0 0 {name=MKC W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -540 0 0 {name=MAC1 W=10 L=2 body=db nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 240 -540 0 0 {name=MAC2 W=10 L=2 body=db nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 480 -540 0 0 {name=MAC3 W=10 L=2 body=db nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -400 0 0 {name=MA1A W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 240 -400 0 0 {name=MA2A W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 480 -400 0 0 {name=MA3A W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 720 -540 0 0 {name=MBC W=10 L=2 body=db nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 720 -400 0 0 {name=MBA W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -540 0 0 {name=M2G W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1280 -1040 0 0 {name=MT1 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1280 -960 0 0 {name=MT2 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1280 -880 0 0 {name=MT3 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1280 -700 0 0 {name=MKT W=8 L=4 body=vbat nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1280 -400 0 0 {name=MSA W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 120 -400 0 0 {name=MA1B W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 140 -430 0 1 {name=l101 lab=da}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l102 lab=ng}
C {devices/lab_pin.sym} 140 -370 0 1 {name=l103 lab=e1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 360 -400 0 0 {name=MA2B W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l104 lab=da}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l105 lab=ng}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l106 lab=e1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 -400 0 0 {name=MA3B W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l107 lab=da}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l108 lab=ng}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l109 lab=e1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 840 -400 0 0 {name=MBB W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l110 lab=db}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l111 lab=ng}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l112 lab=x}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1160 -400 0 0 {name=MSB W=10 L=20 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -430 0 1 {name=l113 lab=pc}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l114 lab=ng}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l115 lab=e1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -310 0 0 {name=M1G1_1 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -230 0 0 {name=M1G1_2 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -150 0 0 {name=M1G1_3 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -70 0 0 {name=M1G1_4 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 10 0 0 {name=M1G1_5 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 90 0 0 {name=M1G1_6 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 170 0 0 {name=M1G1_7 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 250 0 0 {name=M1G1_8 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 330 0 0 {name=M1G1_9 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 -310 0 0 {name=M1G2_1 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 -230 0 0 {name=M1G2_2 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 -150 0 0 {name=M1G2_3 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 -70 0 0 {name=M1G2_4 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 10 0 0 {name=M1G2_5 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 90 0 0 {name=M1G2_6 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 170 0 0 {name=M1G2_7 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 250 0 0 {name=M1G2_8 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1120 330 0 0 {name=M1G2_9 W=4 L=20 body=en nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -1040 0 0 {name=MSN1 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -960 0 0 {name=MSN2 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -880 0 0 {name=MSN3 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -800 0 0 {name=MSN4 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -720 0 0 {name=MSN5 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -640 0 0 {name=MSN6 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -560 0 0 {name=MSN7 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 -480 0 0 {name=MSN8 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -340 0 0 {name=MD1 W=0.5 L=8 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -260 0 0 {name=MD2 W=0.5 L=8 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -180 0 0 {name=MD3 W=0.5 L=8 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -100 0 0 {name=MD4 W=0.5 L=8 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -20 0 0 {name=MD5 W=0.5 L=8 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1760 -340 0 0 {name=MSTC W=10 L=10 body=vss nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2120 -560 0 0 {name=MUP W=0.5 L=4 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2120 -460 0 0 {name=MUN W=0.5 L=4 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2120 -280 0 0 {name=MUD W=0.5 L=4 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2280 -640 0 0 {name=MCK W=10 L=10 body=vbat nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2400 -560 0 0 {name=MUPB W=0.5 L=4 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2400 -460 0 0 {name=MUNB W=0.5 L=4 body=vss nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -1040 0 0 {name=MINJG1 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -960 0 0 {name=MINJG2 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -880 0 0 {name=MINJG3 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -800 0 0 {name=MINJG4 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -720 0 0 {name=MINJG5 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2600 -640 0 0 {name=MINJG6 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -1040 0 0 {name=MINJ1 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -960 0 0 {name=MINJ2 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -880 0 0 {name=MINJ3 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -800 0 0 {name=MINJ4 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -720 0 0 {name=MINJ5 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -640 0 0 {name=MINJ6 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -560 0 0 {name=MINJ7 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -480 0 0 {name=MINJ8 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -400 0 0 {name=MINJ9 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -320 0 0 {name=MINJ10 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -240 0 0 {name=MINJ11 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2840 -160 0 0 {name=MINJ12 W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -60 -620 0 0 {name=l1 lab=ng}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l2 lab=ns}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l3 lab=da}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l4 lab=db}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l5 lab=e1}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 1580 -1080 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l8 lab=st}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l9 lab=ud}
C {devices/lab_pin.sym} 2320 -510 0 0 {name=l10 lab=u}
C {devices/lab_pin.sym} 2580 -510 0 0 {name=l11 lab=ub}
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l12 lab=ng}
C {devices/lab_pin.sym} 2860 -100 0 1 {name=l13 lab=ns}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3200 -1040 0 0 {name=MDN W=2 L=2 body=vbat nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3200 -880 0 0 {name=MD W=0.5 L=20 body=vbat nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1070 0 1 {name=l201 lab=vbat}
C {devices/lab_pin.sym} 3180 -1040 0 0 {name=l202 lab=ub}
C {devices/lab_pin.sym} 3220 -1010 0 1 {name=l203 lab=dn}
C {devices/lab_pin.sym} 3220 -910 0 1 {name=l204 lab=vbat}
C {devices/lab_pin.sym} 3180 -880 0 0 {name=l205 lab=dn}
C {devices/lab_pin.sym} 3220 -850 0 1 {name=l206 lab=dn}
