v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qr_buf: unity-gain buffer, NMOS-input five-transistor OTA} -120 -1080 0 0 0.4 0.4 {}
T {mirror load, W1/L80 as four L20 in series
long for low g_ds at out (line regulation)
80 um2 a side: sigma VT 1.34 mV
small gate area for the mirror pole
(phase margin at 1 pF)} -140 -840 0 0 0.2 0.2 {}
T {as M3A..M3D: the mirror copies 1:1} 730 -760 0 0 0.2 0.2 {}
T {input pair, W2.5/L40 as two L20 in series
100 um2 a side: sigma VT 0.82 mV
long for low g_ds (line regulation), narrow
to keep C_gs small on vptat, a high-impedance
node (phase margin)} -140 -480 0 0 0.2 0.2 {}
T {as M1A, M1B: a matched pair} 860 -320 0 0 0.2 0.2 {}
T {bias diode, the tail's W2/L8 unit
the tail carries four times ib} -160 60 0 0 0.2 0.2 {}
T {tail, four units of MB: 40 nA sets the slew, 2 V/ms into 20 pF
VDS at least 0.24 V (fs_cold) with the pair's bulks on vss,
so the pair needs no p-well of its own} 160 60 0 0 0.2 0.2 {}
N 100 -980 280 -980 {lab=vbat}
N 280 -980 620 -980 {lab=vbat}
N 280 -980 280 -930 {lab=vbat}
N 620 -980 620 -930 {lab=vbat}
N 280 -930 280 -900 {lab=vbat}
N 620 -930 620 -900 {lab=vbat}
N 280 -870 280 -830 {lab=m3_3}
N 280 -770 280 -730 {lab=m3_2}
N 280 -670 280 -630 {lab=m3_1}
N 620 -870 620 -830 {lab=m4_3}
N 620 -770 620 -730 {lab=m4_2}
N 620 -670 620 -630 {lab=m4_1}
N 320 -900 450 -900 {lab=d1}
N 450 -900 580 -900 {lab=d1}
N 320 -800 450 -800 {lab=d1}
N 450 -800 580 -800 {lab=d1}
N 320 -700 450 -700 {lab=d1}
N 450 -700 580 -700 {lab=d1}
N 320 -600 450 -600 {lab=d1}
N 450 -600 580 -600 {lab=d1}
N 450 -900 450 -800 {lab=d1}
N 450 -800 450 -700 {lab=d1}
N 450 -700 450 -600 {lab=d1}
N 450 -600 450 -500 {lab=d1}
N 280 -570 280 -500 {lab=d1}
N 280 -500 280 -430 {lab=d1}
N 280 -500 450 -500 {lab=d1}
N 620 -570 620 -500 {lab=out}
N 620 -500 620 -430 {lab=out}
N 620 -500 800 -500 {lab=out}
N 280 -370 280 -330 {lab=m1_1}
N 620 -370 620 -330 {lab=m2_1}
N 100 -350 240 -350 {lab=inp}
N 240 -400 240 -350 {lab=inp}
N 240 -350 240 -300 {lab=inp}
N 660 -350 800 -350 {lab=inn}
N 660 -400 660 -350 {lab=inn}
N 660 -350 660 -300 {lab=inn}
N 280 -270 280 -220 {lab=tail}
N 620 -270 620 -220 {lab=tail}
N 280 -220 450 -220 {lab=tail}
N 450 -220 620 -220 {lab=tail}
N 450 -220 450 -150 {lab=tail}
N 210 -150 370 -150 {lab=tail}
N 370 -150 450 -150 {lab=tail}
N 450 -150 530 -150 {lab=tail}
N 530 -150 690 -150 {lab=tail}
N 210 -150 210 -90 {lab=tail}
N 370 -150 370 -90 {lab=tail}
N 530 -150 530 -90 {lab=tail}
N 690 -150 690 -90 {lab=tail}
N -80 -120 20 -120 {lab=ib}
N 20 -120 60 -120 {lab=ib}
N 20 -120 20 -90 {lab=ib}
N 60 -120 60 -60 {lab=ib}
N 60 -60 60 30 {lab=ib}
N 60 30 170 30 {lab=ib}
N 170 30 330 30 {lab=ib}
N 330 30 490 30 {lab=ib}
N 490 30 650 30 {lab=ib}
N 170 -60 170 30 {lab=ib}
N 330 -60 330 30 {lab=ib}
N 490 -60 490 30 {lab=ib}
N 650 -60 650 30 {lab=ib}
N -80 -30 20 -30 {lab=vss}
N 20 -60 20 -30 {lab=vss}
N 210 -60 210 -30 {lab=vss}
N 370 -60 370 -30 {lab=vss}
N 530 -60 530 -30 {lab=vss}
N 690 -60 690 -30 {lab=vss}
N 210 -30 210 0 {lab=vss}
N 370 -30 370 0 {lab=vss}
N 530 -30 530 0 {lab=vss}
N 690 -30 690 0 {lab=vss}
C {devices/iopin.sym} 100 -980 0 1 {name=p1 lab=vbat}
C {devices/iopin.sym} -80 -30 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -350 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 800 -350 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 800 -500 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -80 -120 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -60 0 1 {name=MB
W=2
L=8
nf=1
mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 190 -60 0 0 {name=MT1
W=2
L=8
nf=1
mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -60 0 0 {name=MT2
W=2
L=8
nf=1
mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 510 -60 0 0 {name=MT3
W=2
L=8
nf=1
mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 670 -60 0 0 {name=MT4
W=2
L=8
nf=1
mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -400 0 0 {name=M1A
W=2.5
L=20
nf=1
mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -300 0 0 {name=M1B
W=2.5
L=20
nf=1
mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -400 0 1 {name=M2A
W=2.5
L=20
nf=1
mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -300 0 1 {name=M2B
W=2.5
L=20
nf=1
mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 1 {name=M3A
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -700 0 1 {name=M3B
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -800 0 1 {name=M3C
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -900 0 1 {name=M3D
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=M4A
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -700 0 0 {name=M4B
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=M4C
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -900 0 0 {name=M4D
W=1
L=20
nf=1
mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l1 lab=vbat}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l2 lab=vbat}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 lab=vbat}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l4 lab=vbat}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l5 lab=vbat}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l6 lab=vbat}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 210 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 370 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 530 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 690 0 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 280 -850 0 0 {name=l15 lab=m3_3}
C {devices/lab_wire.sym} 280 -750 0 0 {name=l16 lab=m3_2}
C {devices/lab_wire.sym} 280 -650 0 0 {name=l17 lab=m3_1}
C {devices/lab_wire.sym} 620 -850 0 1 {name=l18 lab=m4_3}
C {devices/lab_wire.sym} 620 -750 0 1 {name=l19 lab=m4_2}
C {devices/lab_wire.sym} 620 -650 0 1 {name=l20 lab=m4_1}
C {devices/lab_wire.sym} 280 -350 0 0 {name=l21 lab=m1_1}
C {devices/lab_wire.sym} 620 -350 0 1 {name=l22 lab=m2_1}
C {devices/lab_wire.sym} 400 -500 0 0 {name=l23 lab=d1}
C {devices/lab_wire.sym} 560 -220 0 0 {name=l24 lab=tail}
