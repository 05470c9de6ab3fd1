v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qr_igen: self-biased current generator, PTAT from the pnp pair, with start-up} -300 -1300 0 0 0.4 0.4 {}
T {branches A (3 units, into the pair diode MA), B (pg, diode of the mirror) and C (M2G): every unit is four W2 L20 in series, i_f about 6 at 10 nA,
160 um2 a unit for the branch ratios (sigma(I0)/I0 about 7 %); the W8 L4 cascodes on pc hold every main device at the same VSD} -300 -1250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -1140 0 0 {name=p1 lab=vbat}
C {devices/iopin.sym} -300 -1100 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -1060 0 0 {name=p3 lab=pg}
C {devices/opin.sym} -300 -1020 0 0 {name=p4 lab=pc}
C {devices/iopin.sym} -300 -980 0 0 {name=p5 lab=e1}
C {devices/iopin.sym} -300 -940 0 0 {name=p6 lab=en}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1040 0 0 {name=MPA1_1 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -960 0 0 {name=MPA1_2 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -880 0 0 {name=MPA1_3 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=MPA1_4 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MKA1 W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -1010 20 -990 {}
N 20 -930 20 -910 {}
N 20 -850 20 -830 {}
N 20 -770 20 -730 {}
N -20 -1040 -20 -960 {}
N -20 -960 -20 -880 {}
N -20 -880 -20 -800 {}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l1 lab=vbat}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -1040 0 1 {name=l3 lab=vbat}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l4 lab=vbat}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l5 lab=vbat}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l6 lab=vbat}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l7 lab=vbat}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l8 lab=pc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1040 0 0 {name=MPA2_1 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -960 0 0 {name=MPA2_2 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -880 0 0 {name=MPA2_3 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -800 0 0 {name=MPA2_4 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -700 0 0 {name=MKA2 W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 -1010 220 -990 {}
N 220 -930 220 -910 {}
N 220 -850 220 -830 {}
N 220 -770 220 -730 {}
N 180 -1040 180 -960 {}
N 180 -960 180 -880 {}
N 180 -880 180 -800 {}
C {devices/lab_pin.sym} 220 -1070 0 0 {name=l9 lab=vbat}
C {devices/lab_pin.sym} 180 -1040 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 220 -1040 0 1 {name=l11 lab=vbat}
C {devices/lab_pin.sym} 220 -960 0 1 {name=l12 lab=vbat}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l13 lab=vbat}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l14 lab=vbat}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l15 lab=vbat}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l16 lab=pc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1040 0 0 {name=MPA3_1 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -960 0 0 {name=MPA3_2 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -880 0 0 {name=MPA3_3 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -800 0 0 {name=MPA3_4 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -700 0 0 {name=MKA3 W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -1010 420 -990 {}
N 420 -930 420 -910 {}
N 420 -850 420 -830 {}
N 420 -770 420 -730 {}
N 380 -1040 380 -960 {}
N 380 -960 380 -880 {}
N 380 -880 380 -800 {}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l17 lab=vbat}
C {devices/lab_pin.sym} 380 -1040 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 420 -1040 0 1 {name=l19 lab=vbat}
C {devices/lab_pin.sym} 420 -960 0 1 {name=l20 lab=vbat}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l21 lab=vbat}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l22 lab=vbat}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l23 lab=vbat}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l24 lab=pc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1040 0 0 {name=MPB_1 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -960 0 0 {name=MPB_2 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -880 0 0 {name=MPB_3 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=MPB_4 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -700 0 0 {name=MKB W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 620 -1010 620 -990 {}
N 620 -930 620 -910 {}
N 620 -850 620 -830 {}
N 620 -770 620 -730 {}
N 580 -1040 580 -960 {}
N 580 -960 580 -880 {}
N 580 -880 580 -800 {}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l25 lab=vbat}
C {devices/lab_pin.sym} 580 -1040 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 620 -1040 0 1 {name=l27 lab=vbat}
C {devices/lab_pin.sym} 620 -960 0 1 {name=l28 lab=vbat}
C {devices/lab_pin.sym} 620 -880 0 1 {name=l29 lab=vbat}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l30 lab=vbat}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l31 lab=vbat}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l32 lab=pc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1040 0 0 {name=MPC_1 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -960 0 0 {name=MPC_2 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -880 0 0 {name=MPC_3 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -800 0 0 {name=MPC_4 W=2 L=20 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -700 0 0 {name=MKC W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 820 -1010 820 -990 {}
N 820 -930 820 -910 {}
N 820 -850 820 -830 {}
N 820 -770 820 -730 {}
N 780 -1040 780 -960 {}
N 780 -960 780 -880 {}
N 780 -880 780 -800 {}
C {devices/lab_pin.sym} 820 -1070 0 0 {name=l33 lab=vbat}
C {devices/lab_pin.sym} 780 -1040 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 820 -1040 0 1 {name=l35 lab=vbat}
C {devices/lab_pin.sym} 820 -960 0 1 {name=l36 lab=vbat}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l37 lab=vbat}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l38 lab=vbat}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l39 lab=vbat}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l40 lab=pc}
T {A1..A3: 3 I0 into Q1 with MS} 0 -1200 0 0 0.2 0.2 {}
T {B: diode of the mirror} 560 -1200 0 0 0.2 0.2 {}
T {C: I0 into M2G} 760 -1200 0 0 0.2 0.2 {}
N 20 -670 20 -620 {}
N 220 -670 220 -620 {}
N 420 -670 420 -620 {}
N 20 -620 220 -620 {}
N 220 -620 420 -620 {}
N 20 -620 20 -590 {}
N 220 -620 220 -590 {}
N 420 -620 420 -590 {}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l41 lab=ng}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MAC1 W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -560 0 0 {name=MAC2 W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -560 0 0 {name=MAC3 W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l42 lab=ns}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l43 lab=ns}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l44 lab=ns}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l45 lab=db}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l46 lab=db}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l47 lab=db}
N 20 -530 20 -500 {}
N 20 -500 20 -470 {}
N 220 -530 220 -500 {}
N 220 -500 220 -470 {}
N 420 -530 420 -500 {}
N 420 -500 420 -470 {}
N 20 -500 220 -500 {}
N 220 -500 420 -500 {}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l48 lab=da}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=MA1 W=20 L=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -440 0 0 {name=MA2 W=20 L=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -440 0 0 {name=MA3 W=20 L=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l49 lab=ng}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l50 lab=ng}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l51 lab=ng}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l55 lab=e1}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l56 lab=e1}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l57 lab=e1}
N 620 -670 620 -630 {}
N 620 -630 620 -590 {}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l58 lab=pg}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=MBC W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l59 lab=ns}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l60 lab=db}
N 620 -530 620 -500 {}
N 620 -500 620 -470 {}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l61 lab=db}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -440 0 0 {name=MB W=20 L=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l62 lab=ng}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l64 lab=x}
N 820 -670 820 -620 {}
N 820 -620 820 -590 {}
N 780 -560 780 -620 {}
N 780 -620 820 -620 {}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l65 lab=ns}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -560 0 0 {name=M2G W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l66 lab=en}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l67 lab=x}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1040 0 0 {name=MT1 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -960 0 0 {name=MT2 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -880 0 0 {name=MT3 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -1010 1020 -990 {}
N 1020 -930 1020 -910 {}
N 980 -1040 980 -960 {}
N 980 -960 980 -880 {}
C {devices/lab_pin.sym} 1020 -1070 0 0 {name=l68 lab=vbat}
C {devices/lab_pin.sym} 980 -1040 0 0 {name=l69 lab=pc}
C {devices/lab_pin.sym} 1020 -1040 0 1 {name=l70 lab=vbat}
C {devices/lab_pin.sym} 1020 -960 0 1 {name=l71 lab=vbat}
C {devices/lab_pin.sym} 1020 -880 0 1 {name=l72 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -700 0 0 {name=MKT W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -850 1020 -730 {}
N 980 -700 980 -650 {}
N 980 -650 1020 -650 {}
N 1020 -670 1020 -650 {}
N 1020 -650 1020 -590 {}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l73 lab=pc}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l74 lab=vbat}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -560 0 0 {name=MS W=20 L=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l75 lab=ng}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l77 lab=e1}
T {MA1..MA3, MB: W20 L20 units, MA at three times the current of MB,
so x copies VEB(Q1); 400 um2 a unit, pair offset about 0.4 mV} 40 -400 0 0 0.15 0.15 {}
T {MAC1..MAC3, MBC: W10 L2 cascodes in one p-well on db,
so that MA and MB see one drain voltage at every supply} 40 -600 0 0 0.15 0.15 {}
T {M2G: W4 L20, the M1G unit; i_f about 0.5, where I0 rises 1.3 times over 0..70 C} 760 -490 0 0 0.15 0.15 {}
T {T: VSD of every main device = VSG(T) - VSG(MKT), about 0.2 V at 2.5 V} 1110 -960 0 0 0.15 0.15 {}
T {MS: pc sink, one MA unit at e1, so Q1 carries 4 I0} 1110 -600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -440 0 0 {name=M1G1_1 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -360 0 0 {name=M1G1_2 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -280 0 0 {name=M1G1_3 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M1G1_4 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -120 0 0 {name=M1G1_5 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -40 0 0 {name=M1G1_6 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 40 0 0 {name=M1G1_7 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 120 0 0 {name=M1G1_8 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M1G1_9 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 -410 1420 -390 {}
N 1420 -330 1420 -310 {}
N 1420 -250 1420 -230 {}
N 1420 -170 1420 -150 {}
N 1420 -90 1420 -70 {}
N 1420 -10 1420 10 {}
N 1420 70 1420 90 {}
N 1420 150 1420 170 {}
N 1380 -440 1380 -360 {}
N 1380 -360 1380 -280 {}
N 1380 -280 1380 -200 {}
N 1380 -200 1380 -120 {}
N 1380 -120 1380 -40 {}
N 1380 -40 1380 40 {}
N 1380 40 1380 120 {}
N 1380 120 1380 200 {}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l78 lab=x}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l79 lab=ns}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} 1420 -440 0 1 {name=l81 lab=en}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l82 lab=en}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l83 lab=en}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l84 lab=en}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l85 lab=en}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l86 lab=en}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l87 lab=en}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l88 lab=en}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l89 lab=en}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -440 0 0 {name=M1G2_1 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -360 0 0 {name=M1G2_2 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -280 0 0 {name=M1G2_3 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -200 0 0 {name=M1G2_4 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -120 0 0 {name=M1G2_5 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -40 0 0 {name=M1G2_6 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 40 0 0 {name=M1G2_7 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 120 0 0 {name=M1G2_8 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 200 0 0 {name=M1G2_9 W=4 L=20 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1570 -410 1570 -390 {}
N 1570 -330 1570 -310 {}
N 1570 -250 1570 -230 {}
N 1570 -170 1570 -150 {}
N 1570 -90 1570 -70 {}
N 1570 -10 1570 10 {}
N 1570 70 1570 90 {}
N 1570 150 1570 170 {}
N 1530 -440 1530 -360 {}
N 1530 -360 1530 -280 {}
N 1530 -280 1530 -200 {}
N 1530 -200 1530 -120 {}
N 1530 -120 1530 -40 {}
N 1530 -40 1530 40 {}
N 1530 40 1530 120 {}
N 1530 120 1530 200 {}
C {devices/lab_pin.sym} 1570 -470 0 0 {name=l90 lab=x}
C {devices/lab_pin.sym} 1530 -440 0 0 {name=l91 lab=ns}
C {devices/lab_pin.sym} 1570 230 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 1570 -440 0 1 {name=l93 lab=en}
C {devices/lab_pin.sym} 1570 -360 0 1 {name=l94 lab=en}
C {devices/lab_pin.sym} 1570 -280 0 1 {name=l95 lab=en}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l96 lab=en}
C {devices/lab_pin.sym} 1570 -120 0 1 {name=l97 lab=en}
C {devices/lab_pin.sym} 1570 -40 0 1 {name=l98 lab=en}
C {devices/lab_pin.sym} 1570 40 0 1 {name=l99 lab=en}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l100 lab=en}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l101 lab=en}
T {M1G: two paths of nine W4 L20 in series, triode, x to en (alpha 10):
it carries 2 I0 and holds delta VEB across it; bulks of M1G and M2G on en (own p-well)} 1350 260 0 0 0.15 0.15 {}
T {MKT: the W8 L4 cascode unit, so T sees the branches' cascode voltage} 1110 -740 0 0 0.15 0.15 {}
T {start-up: an I0/8 copy of the generator's current releases two bounded injectors} 1960 -1300 0 0 0.3 0.3 {}
T {MSN1..MSN8: eight W0.5 L20 on pg, an eighth of a branch unit's W/L, so about I0/8 into st once the loop runs.
No cascode: with one on pc the operating point found a state with pc high, the copy off and the injectors on} 1960 -1200 0 0 0.15 0.15 {}
T {MD1..MD5: five W0.5 L8 diodes hold st at vss while the loop is dead.
At I0/8 they would need more than vbat, so the copy lifts st to vbat, well past the trip} 2100 40 0 0 0.15 0.15 {}
T {MSTC: W10 L10 MOS capacitor, about 0.3 pF, the release's filter.
W3 L3 let a supply's return charge st past the trip within its edge,
W14 L14 released too late on the 10 us ramp} 2290 -230 0 0 0.15 0.15 {}
T {MUP over MUN and MUD, W0.5 L4: u falls once st passes two NMOS thresholds (about 1.5 V).
The pull-down is weak, so the kick on u wins while st is lower} 2440 -180 0 0 0.15 0.15 {}
T {MCK: W10 L10 MOS capacitor, about 0.3 pF from u to vbat, holds u up through a fast ramp} 2600 -780 0 0 0.15 0.15 {}
T {MUPB, MUNB: second inverter, W0.5 L4, drives only the injector gates} 2760 -320 0 0 0.15 0.15 {}
T {MINJG1..MINJG6: six W0.5 L20 in series, 0.13..0.36 uA into ng over the corners,
enough to turn on MA, MB and MS, under a tenth of what one W0.5 L8 gave (1.6..5.2 uA)} 2980 -40 0 0 0.15 0.15 {}
T {MINJ1..MINJ12: twelve W0.5 L20 in series (L240) give ns only a little,
so x stays low and MB conducts} 3380 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -1040 0 0 {name=MSN1 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -960 0 0 {name=MSN2 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -880 0 0 {name=MSN3 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -800 0 0 {name=MSN4 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -720 0 0 {name=MSN5 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -640 0 0 {name=MSN6 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -560 0 0 {name=MSN7 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -480 0 0 {name=MSN8 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1070 0 0 {name=l200 lab=vbat}
C {devices/lab_pin.sym} 1980 -1040 0 0 {name=l201 lab=pg}
C {devices/lab_pin.sym} 2020 -1040 0 1 {name=l202 lab=vbat}
C {devices/lab_pin.sym} 2020 -960 0 1 {name=l203 lab=vbat}
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l204 lab=vbat}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l205 lab=vbat}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l206 lab=vbat}
C {devices/lab_pin.sym} 2020 -640 0 1 {name=l207 lab=vbat}
C {devices/lab_pin.sym} 2020 -560 0 1 {name=l208 lab=vbat}
C {devices/lab_pin.sym} 2020 -480 0 1 {name=l209 lab=vbat}
N 2020 -1010 2020 -990 {}
N 1980 -1040 1980 -960 {}
N 2020 -930 2020 -910 {}
N 1980 -960 1980 -880 {}
N 2020 -850 2020 -830 {}
N 1980 -880 1980 -800 {}
N 2020 -770 2020 -750 {}
N 1980 -800 1980 -720 {}
N 2020 -690 2020 -670 {}
N 1980 -720 1980 -640 {}
N 2020 -610 2020 -590 {}
N 1980 -640 1980 -560 {}
N 2020 -530 2020 -510 {}
N 1980 -560 1980 -480 {}
N 2020 -450 2020 -420 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -360 0 0 {name=MD1 W=0.5 L=8 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=l210 lab=vss}
N 2180 -420 2180 -400 {}
N 2180 -400 2180 -390 {}
N 2140 -360 2140 -400 {}
N 2140 -400 2180 -400 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -280 0 0 {name=MD2 W=0.5 L=8 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -280 0 1 {name=l211 lab=vss}
N 2180 -330 2180 -320 {}
N 2180 -320 2180 -310 {}
N 2140 -280 2140 -320 {}
N 2140 -320 2180 -320 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -200 0 0 {name=MD3 W=0.5 L=8 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l212 lab=vss}
N 2180 -250 2180 -240 {}
N 2180 -240 2180 -230 {}
N 2140 -200 2140 -240 {}
N 2140 -240 2180 -240 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -120 0 0 {name=MD4 W=0.5 L=8 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l213 lab=vss}
N 2180 -170 2180 -160 {}
N 2180 -160 2180 -150 {}
N 2140 -120 2140 -160 {}
N 2140 -160 2180 -160 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -40 0 0 {name=MD5 W=0.5 L=8 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=l214 lab=vss}
N 2180 -90 2180 -80 {}
N 2180 -80 2180 -70 {}
N 2140 -40 2140 -80 {}
N 2140 -80 2180 -80 {}
C {devices/lab_pin.sym} 2180 -10 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2330 -300 0 0 {name=MSTC W=10 L=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2310 -420 2310 -300 {}
N 2350 -330 2350 -300 {}
N 2350 -300 2350 -270 {}
C {devices/lab_pin.sym} 2350 -270 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -540 0 0 {name=MUP W=0.5 L=4 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -400 0 0 {name=MUN W=0.5 L=4 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -300 0 0 {name=MUD W=0.5 L=4 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -570 0 0 {name=l217 lab=vbat}
C {devices/lab_pin.sym} 2500 -540 0 1 {name=l218 lab=vbat}
C {devices/lab_pin.sym} 2500 -400 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l221 lab=vss}
N 2460 -540 2460 -420 {}
N 2460 -420 2460 -400 {}
N 2500 -510 2500 -470 {}
N 2500 -470 2500 -430 {}
N 2500 -370 2500 -350 {}
N 2500 -350 2500 -330 {}
N 2460 -300 2460 -350 {}
N 2460 -350 2500 -350 {}
C {devices/lab_pin.sym} 2460 -350 0 0 {name=l222 lab=ud}
N 2020 -420 2180 -420 {}
N 2180 -420 2310 -420 {}
N 2310 -420 2460 -420 {}
C {devices/lab_pin.sym} 2020 -420 0 0 {name=l223 lab=st}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -620 0 0 {name=MCK W=10 L=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2660 -650 2660 -620 {}
N 2660 -620 2660 -590 {}
C {devices/lab_pin.sym} 2660 -650 0 0 {name=l224 lab=vbat}
N 2620 -620 2620 -470 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -540 0 0 {name=MUPB W=0.5 L=4 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -400 0 0 {name=MUNB W=0.5 L=4 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l225 lab=vbat}
C {devices/lab_pin.sym} 2820 -540 0 1 {name=l226 lab=vbat}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l228 lab=vss}
N 2780 -540 2780 -470 {}
N 2780 -470 2780 -400 {}
N 2820 -510 2820 -470 {}
N 2820 -470 2820 -430 {}
N 2500 -470 2620 -470 {}
N 2620 -470 2780 -470 {}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l229 lab=u}
N 2820 -470 2900 -470 {}
N 2900 -470 2900 -700 {}
N 2900 -700 3000 -700 {}
N 3000 -700 3320 -700 {}
C {devices/lab_pin.sym} 2900 -700 0 0 {name=l230 lab=ub}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -540 0 0 {name=MINJG1 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -540 0 1 {name=l231 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -460 0 0 {name=MINJG2 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -460 0 1 {name=l232 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -380 0 0 {name=MINJG3 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -380 0 1 {name=l233 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -300 0 0 {name=MINJG4 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -300 0 1 {name=l234 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -220 0 0 {name=MINJG5 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -220 0 1 {name=l235 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -140 0 0 {name=MINJG6 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -140 0 1 {name=l236 lab=vbat}
C {devices/lab_pin.sym} 3040 -570 0 0 {name=l237 lab=vbat}
N 3000 -700 3000 -540 {}
N 3040 -510 3040 -490 {}
N 3000 -540 3000 -460 {}
N 3040 -430 3040 -410 {}
N 3000 -460 3000 -380 {}
N 3040 -350 3040 -330 {}
N 3000 -380 3000 -300 {}
N 3040 -270 3040 -250 {}
N 3000 -300 3000 -220 {}
N 3040 -190 3040 -170 {}
N 3000 -220 3000 -140 {}
C {devices/lab_pin.sym} 3040 -110 0 1 {name=l238 lab=ng}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -540 0 0 {name=MINJ1 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -540 0 1 {name=l239 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -460 0 0 {name=MINJ2 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -460 0 1 {name=l240 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -380 0 0 {name=MINJ3 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -380 0 1 {name=l241 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -300 0 0 {name=MINJ4 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -300 0 1 {name=l242 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -220 0 0 {name=MINJ5 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -220 0 1 {name=l243 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -140 0 0 {name=MINJ6 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -140 0 1 {name=l244 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -60 0 0 {name=MINJ7 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -60 0 1 {name=l245 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 20 0 0 {name=MINJ8 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 20 0 1 {name=l246 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 100 0 0 {name=MINJ9 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 100 0 1 {name=l247 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 180 0 0 {name=MINJ10 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 180 0 1 {name=l248 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 260 0 0 {name=MINJ11 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 260 0 1 {name=l249 lab=vbat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 340 0 0 {name=MINJ12 W=0.5 L=20 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3360 340 0 1 {name=l250 lab=vbat}
C {devices/lab_pin.sym} 3360 -570 0 0 {name=l251 lab=vbat}
N 3320 -700 3320 -540 {}
N 3360 -510 3360 -490 {}
N 3320 -540 3320 -460 {}
N 3360 -430 3360 -410 {}
N 3320 -460 3320 -380 {}
N 3360 -350 3360 -330 {}
N 3320 -380 3320 -300 {}
N 3360 -270 3360 -250 {}
N 3320 -300 3320 -220 {}
N 3360 -190 3360 -170 {}
N 3320 -220 3320 -140 {}
N 3360 -110 3360 -90 {}
N 3320 -140 3320 -60 {}
N 3360 -30 3360 -10 {}
N 3320 -60 3320 20 {}
N 3360 50 3360 70 {}
N 3320 20 3320 100 {}
N 3360 130 3360 150 {}
N 3320 100 3320 180 {}
N 3360 210 3360 230 {}
N 3320 180 3320 260 {}
N 3360 290 3360 310 {}
N 3320 260 3320 340 {}
C {devices/lab_pin.sym} 3360 370 0 1 {name=l252 lab=ns}
