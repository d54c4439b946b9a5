v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lag.sch -- lock-phase replica of the conveyor X stage
------------------------------------------------------------} -700 -900 0 0 0.4 0.4 {}
C {iopin.sym} -660 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -660 -660 0 0 {name=p2 lab=vss}
C {iopin.sym} -660 -620 0 0 {name=p3 lab=ibias}
C {ipin.sym} -660 -580 0 0 {name=p4 lab=in}
C {opin.sym} -660 -540 0 0 {name=p5 lab=out}
T {Bias} -40 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=MB1 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l1 sel=true lab=vdda}
C {lab_pin.sym} -20 1300 0 0 {name=l2 sel=true lab=ibias}
C {lab_pin.sym} 20 1330 0 1 {name=l3 sel=true lab=ibias}
C {lab_pin.sym} 20 1300 0 1 {name=l4 sel=true lab=vdda}
T {MB1 16/2
input diode 1 uA, unit of the conveyor feeds} 70 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1300 0 0 {name=MB2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1270 0 1 {name=l5 sel=true lab=vdda}
C {lab_pin.sym} 540 1300 0 0 {name=l6 sel=true lab=ibias}
C {lab_pin.sym} 580 1330 0 1 {name=l7 sel=true lab=nca}
C {lab_pin.sym} 580 1300 0 1 {name=l8 sel=true lab=vdda}
T {MB2 16/2
sink reference 1 uA} 630 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1560 0 0 {name=MB4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1530 0 1 {name=l9 sel=true lab=nca}
C {lab_pin.sym} 540 1560 0 0 {name=l10 sel=true lab=pcas}
C {lab_pin.sym} 580 1590 0 1 {name=l11 sel=true lab=ncd}
C {lab_pin.sym} 580 1560 0 1 {name=l12 sel=true lab=vdda}
T {MB4 2/0.5
cascode, puts MB2 at the V_SD of the feeds} 630 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1300 0 0 {name=MB5 L=14 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l13 sel=true lab=vdda}
C {lab_pin.sym} 1100 1300 0 0 {name=l14 sel=true lab=pcas}
C {lab_pin.sym} 1140 1330 0 1 {name=l15 sel=true lab=pcas}
C {lab_pin.sym} 1140 1300 0 1 {name=l16 sel=true lab=vdda}
T {MB5 1/14
weak diode, puts Mn at the V_DS it has in the conveyor} 1190 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1560 0 0 {name=MB6 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1530 0 1 {name=l17 sel=true lab=pcas}
C {lab_pin.sym} 1100 1560 0 0 {name=l18 sel=true lab=ncas}
C {lab_pin.sym} 1140 1590 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 1140 1560 0 1 {name=l20 sel=true lab=vss}
T {MB6 0.5/20
pcas sink, copy of MB3; off ncd so the bias starts} 1190 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1560 0 0 {name=MB7 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l21 sel=true lab=vdda}
C {lab_pin.sym} 1660 1560 0 0 {name=l22 sel=true lab=ibias}
C {lab_pin.sym} 1700 1590 0 1 {name=l23 sel=true lab=ncas}
C {lab_pin.sym} 1700 1560 0 1 {name=l24 sel=true lab=vdda}
T {MB7 16/2
ncas feed 1 uA} 1750 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 1560 0 0 {name=MB8 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 1 {name=l25 sel=true lab=ncas}
C {lab_pin.sym} 2220 1560 0 0 {name=l26 sel=true lab=ncas}
C {lab_pin.sym} 2260 1590 0 1 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 2260 1560 0 1 {name=l28 sel=true lab=vss}
T {MB8 0.5/20
weak diode, puts Mp at the V_SD it has in the conveyor} 2310 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1820 0 0 {name=MB3 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1790 0 1 {name=l29 sel=true lab=ncd}
C {lab_pin.sym} 540 1820 0 0 {name=l30 sel=true lab=ncd}
C {lab_pin.sym} 580 1850 0 1 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 580 1820 0 1 {name=l32 sel=true lab=vss}
T {MB3 2/8
sink diode, conveyor sink unit} 630 1780 0 0 0.15 0.15 {}
T {Translinear loop, quarter of the conveyor} 1080 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=ML1 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l33 sel=true lab=vdda}
C {lab_pin.sym} 1100 0 0 0 {name=l34 sel=true lab=ibias}
C {lab_pin.sym} 1140 30 0 1 {name=l35 sel=true lab=b}
C {lab_pin.sym} 1140 0 0 1 {name=l36 sel=true lab=vdda}
T {ML1 16/2
b feed 1 uA, a quarter of the conveyor} 1190 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 260 0 0 {name=ML2 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l37 sel=true lab=b}
C {lab_pin.sym} 1100 260 0 0 {name=l38 sel=true lab=b}
C {lab_pin.sym} 1140 290 0 1 {name=l39 sel=true lab=q}
C {lab_pin.sym} 1140 260 0 1 {name=l40 sel=true lab=q}
T {ML2 5/1
N3 1 uA, one finger of the conveyor N3} 1190 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 520 0 0 {name=ML3 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 490 0 1 {name=l41 sel=true lab=q}
C {lab_pin.sym} 1100 520 0 0 {name=l42 sel=true lab=q}
C {lab_pin.sym} 1140 550 0 1 {name=l43 sel=true lab=r}
C {lab_pin.sym} 1140 520 0 1 {name=l44 sel=true lab=r}
T {ML3 5/1
N2 0.5 uA, one finger of the conveyor N2} 1190 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 520 0 0 {name=ML4 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l45 sel=true lab=n1d}
C {lab_pin.sym} 1660 520 0 0 {name=l46 sel=true lab=in}
C {lab_pin.sym} 1700 550 0 1 {name=l47 sel=true lab=r}
C {lab_pin.sym} 1700 520 0 1 {name=l48 sel=true lab=r}
T {ML4 5/1
N1 input follower 0.5 uA, one finger of the conveyor N1} 1750 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=ML5 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l49 sel=true lab=vdda}
C {lab_pin.sym} 1660 260 0 0 {name=l50 sel=true lab=b}
C {lab_pin.sym} 1700 290 0 1 {name=l51 sel=true lab=n1d}
C {lab_pin.sym} 1700 260 0 1 {name=l52 sel=true lab=n1d}
T {ML5 5/1
N1 cascode, one finger of the conveyor cascode} 1750 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 780 0 0 {name=ML6 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 750 0 1 {name=l53 sel=true lab=r}
C {lab_pin.sym} 1100 780 0 0 {name=l54 sel=true lab=ncd}
C {lab_pin.sym} 1140 810 0 1 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 1140 780 0 1 {name=l56 sel=true lab=vss}
T {ML6 2/8
r sink 1 uA} 1190 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 260 0 0 {name=ML7 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l57 sel=true lab=q}
C {lab_pin.sym} 2220 260 0 0 {name=l58 sel=true lab=a}
C {lab_pin.sym} 2260 290 0 1 {name=l59 sel=true lab=a}
C {lab_pin.sym} 2260 260 0 1 {name=l60 sel=true lab=q}
T {ML7 7/0.5
P2 0.5 uA, one finger of the conveyor P2} 2310 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 520 0 0 {name=ML8 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l61 sel=true lab=a}
C {lab_pin.sym} 2220 520 0 0 {name=l62 sel=true lab=ncd}
C {lab_pin.sym} 2260 550 0 1 {name=l63 sel=true lab=am}
C {lab_pin.sym} 2260 520 0 1 {name=l64 sel=true lab=vss}
T {ML8 2/8
a sink 0.5 uA, upper of two stacked sink units} 2310 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 780 0 0 {name=ML9 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 750 0 1 {name=l65 sel=true lab=am}
C {lab_pin.sym} 2220 780 0 0 {name=l66 sel=true lab=ncd}
C {lab_pin.sym} 2260 810 0 1 {name=l67 sel=true lab=vss}
C {lab_pin.sym} 2260 780 0 1 {name=l68 sel=true lab=vss}
T {ML9 2/8
lower of the two, the pair is a half unit without a narrow device} 2310 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=CB1 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 750 0 1 {name=l69 sel=true lab=b}
C {lab_pin.sym} 1680 810 0 1 {name=l70 sel=true lab=in}
T {CB1 17.5x17.5
0.62 pF bootstrap of b, quarter of the conveyor} 1750 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1040 0 0 {name=CB2 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 1010 0 1 {name=l71 sel=true lab=a}
C {lab_pin.sym} 2240 1070 0 1 {name=l72 sel=true lab=in}
T {CB2 17.5x17.5
0.62 pF bootstrap of a, quarter of the conveyor} 2310 1000 0 0 0.15 0.15 {}
T {X stage and lag capacitor} 2760 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 260 0 0 {name=MX1 L=1 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l73 sel=true lab=dn}
C {lab_pin.sym} 2780 260 0 0 {name=l74 sel=true lab=b}
C {lab_pin.sym} 2820 290 0 1 {name=l75 sel=true lab=out}
C {lab_pin.sym} 2820 260 0 1 {name=l76 sel=true lab=out}
T {MX1 15/1 nf=3
Mn 3 uA, 3 fingers of the conveyor Mn} 2870 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 520 0 0 {name=MX2 L=0.5 W=35 nf=5 mult=1 ad=6.09 as=6.09 pd=43.74 ps=43.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l77 sel=true lab=out}
C {lab_pin.sym} 2780 520 0 0 {name=l78 sel=true lab=a}
C {lab_pin.sym} 2820 550 0 1 {name=l79 sel=true lab=s}
C {lab_pin.sym} 2820 520 0 1 {name=l80 sel=true lab=out}
T {MX2 35/0.5 nf=5
Mp 3 uA, 5 fingers, a quarter of the conveyor Mp} 2870 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 260 0 0 {name=CR1 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 230 0 1 {name=l81 sel=true lab=out}
C {lab_pin.sym} 3360 290 0 1 {name=l82 sel=true lab=vss}
T {CR1 19.5x19.5
0.8 pF, with the comparator's sampling front end (about 1 pF) R_X C near 0.69 of R_X2 C2,
the slope of the band-pass lead against ln(R_X2 C2)} 3430 220 0 0 0.15 0.15 {}
T {Drain levels of Mn and Mp} 3880 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 0 0 0 {name=MT1 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3940 -30 0 1 {name=l83 sel=true lab=vdda}
C {lab_pin.sym} 3900 0 0 0 {name=l84 sel=true lab=g}
C {lab_pin.sym} 3940 30 0 1 {name=l85 sel=true lab=dn}
C {lab_pin.sym} 3940 0 0 1 {name=l86 sel=true lab=vdda}
T {MT1 1.5/1
carries Mn, holds its V_DS at the conveyor value against DIBL} 3990 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 260 0 0 {name=MT2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3940 230 0 1 {name=l87 sel=true lab=dn}
C {lab_pin.sym} 3900 260 0 0 {name=l88 sel=true lab=pcas}
C {lab_pin.sym} 3940 290 0 1 {name=l89 sel=true lab=g}
C {lab_pin.sym} 3940 260 0 1 {name=l90 sel=true lab=vdda}
T {MT2 1/0.5
common gate 0.5 uA, conveyor MT2 density} 3990 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 520 0 0 {name=MT3 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3940 490 0 1 {name=l91 sel=true lab=g}
C {lab_pin.sym} 3900 520 0 0 {name=l92 sel=true lab=ncd}
C {lab_pin.sym} 3940 550 0 1 {name=l93 sel=true lab=vss}
C {lab_pin.sym} 3940 520 0 1 {name=l94 sel=true lab=vss}
T {MT3 1/8
common-gate sink 0.5 uA} 3990 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 780 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l95 sel=true lab=g}
C {lab_pin.sym} 3920 810 0 1 {name=l96 sel=true lab=vdda}
T {CC1 7x7
0.1 pF, phase margin of the MT1 loop} 3990 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 780 0 0 {name=MU1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4500 750 0 1 {name=l97 sel=true lab=s}
C {lab_pin.sym} 4460 780 0 0 {name=l98 sel=true lab=h}
C {lab_pin.sym} 4500 810 0 1 {name=l99 sel=true lab=vss}
C {lab_pin.sym} 4500 780 0 1 {name=l100 sel=true lab=vss}
T {MU1 1/2
carries Mp, holds its V_SD at the conveyor value} 4550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 520 0 0 {name=MU2 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4500 490 0 1 {name=l101 sel=true lab=h}
C {lab_pin.sym} 4460 520 0 0 {name=l102 sel=true lab=ncas}
C {lab_pin.sym} 4500 550 0 1 {name=l103 sel=true lab=s}
C {lab_pin.sym} 4500 520 0 1 {name=l104 sel=true lab=vss}
T {MU2 0.5/1
common gate 0.5 uA, conveyor MU2 density} 4550 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 260 0 0 {name=MU3 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4500 230 0 1 {name=l105 sel=true lab=vdda}
C {lab_pin.sym} 4460 260 0 0 {name=l106 sel=true lab=ibias}
C {lab_pin.sym} 4500 290 0 1 {name=l107 sel=true lab=h}
C {lab_pin.sym} 4500 260 0 1 {name=l108 sel=true lab=vdda}
T {MU3 8/2
common-gate feed 0.5 uA} 4550 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 1040 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4480 1010 0 1 {name=l109 sel=true lab=h}
C {lab_pin.sym} 4480 1070 0 1 {name=l110 sel=true lab=vss}
T {CC2 7x7
0.1 pF, phase margin of the MU1 loop} 4550 1000 0 0 0.15 0.15 {}
T {Isolated wells} 5560 -200 0 0 0.3 0.3 {}
C {capa.sym} 5600 0 0 0 {name=CJ1 m=1 value=26f}
C {lab_pin.sym} 5600 -30 0 1 {name=l111 sel=true lab=out}
C {lab_pin.sym} 5600 30 0 1 {name=l112 sel=true lab=vdda}
T {CJ1 26 fF
p-well of MX1 to deep N-well, 70 um2 and 34 um} 5670 -40 0 0 0.15 0.15 {}
C {capa.sym} 5600 260 0 0 {name=CJ2 m=1 value=13f}
C {lab_pin.sym} 5600 230 0 1 {name=l113 sel=true lab=q}
C {lab_pin.sym} 5600 290 0 1 {name=l114 sel=true lab=vdda}
T {CJ2 13 fF
p-well of ML2 to deep N-well, 30 um2 and 22 um} 5670 220 0 0 0.15 0.15 {}
C {capa.sym} 5600 520 0 0 {name=CJ3 m=1 value=23f}
C {lab_pin.sym} 5600 490 0 1 {name=l115 sel=true lab=r}
C {lab_pin.sym} 5600 550 0 1 {name=l116 sel=true lab=vdda}
T {CJ3 23 fF
p-well of ML3 and ML4 to deep N-well, 60 um2 and 32 um} 5670 480 0 0 0.15 0.15 {}
C {capa.sym} 5600 780 0 0 {name=CJ4 m=1 value=11f}
C {lab_pin.sym} 5600 750 0 1 {name=l117 sel=true lab=n1d}
C {lab_pin.sym} 5600 810 0 1 {name=l118 sel=true lab=vdda}
T {CJ4 11 fF
p-well of ML5 to deep N-well, 25 um2 and 20 um} 5670 740 0 0 0.15 0.15 {}
C {capa.sym} 5600 1040 0 0 {name=CJ5 m=1 value=65f}
C {lab_pin.sym} 5600 1010 0 1 {name=l119 sel=true lab=vdda}
C {lab_pin.sym} 5600 1070 0 1 {name=l120 sel=true lab=vss}
T {CJ5 65 fF
deep N-well to substrate, 400 um2 and 80 um} 5670 1000 0 0 0.15 0.15 {}
C {capa.sym} 5600 1300 0 0 {name=CJ6 m=1 value=32f}
C {lab_pin.sym} 5600 1270 0 1 {name=l121 sel=true lab=out}
C {lab_pin.sym} 5600 1330 0 1 {name=l122 sel=true lab=vss}
T {CJ6 32 fF
N-well of MX2 to substrate, 120 um2 and 44 um} 5670 1260 0 0 0.15 0.15 {}
C {capa.sym} 5600 1560 0 0 {name=CJ7 m=1 value=18f}
C {lab_pin.sym} 5600 1530 0 1 {name=l123 sel=true lab=q}
C {lab_pin.sym} 5600 1590 0 1 {name=l124 sel=true lab=vss}
T {CJ7 18 fF
N-well of ML7 to substrate, 40 um2 and 26 um} 5670 1520 0 0 0.15 0.15 {}
T {estimated wiring capacitance} -700 -60 0 0 0.2 0.2 {}
C {capa.sym} -700 60 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} -700 30 0 1 {name=l125 sel=true lab=b}
C {lab_pin.sym} -700 90 0 1 {name=l126 sel=true lab=vss}
C {capa.sym} -580 60 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} -580 30 0 1 {name=l127 sel=true lab=a}
C {lab_pin.sym} -580 90 0 1 {name=l128 sel=true lab=vss}
C {capa.sym} -460 60 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} -460 30 0 1 {name=l129 sel=true lab=q}
C {lab_pin.sym} -460 90 0 1 {name=l130 sel=true lab=vss}
C {capa.sym} -340 60 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} -340 30 0 1 {name=l131 sel=true lab=r}
C {lab_pin.sym} -340 90 0 1 {name=l132 sel=true lab=vss}
C {capa.sym} -220 60 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} -220 30 0 1 {name=l133 sel=true lab=n1d}
C {lab_pin.sym} -220 90 0 1 {name=l134 sel=true lab=vss}
C {capa.sym} -700 220 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} -700 190 0 1 {name=l135 sel=true lab=out}
C {lab_pin.sym} -700 250 0 1 {name=l136 sel=true lab=vss}
C {capa.sym} -580 220 0 0 {name=CW7 m=1 value=10f}
C {lab_pin.sym} -580 190 0 1 {name=l137 sel=true lab=in}
C {lab_pin.sym} -580 250 0 1 {name=l138 sel=true lab=vss}
C {capa.sym} -460 220 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} -460 190 0 1 {name=l139 sel=true lab=ncd}
C {lab_pin.sym} -460 250 0 1 {name=l140 sel=true lab=vss}
C {capa.sym} -340 220 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} -340 190 0 1 {name=l141 sel=true lab=ibias}
C {lab_pin.sym} -340 250 0 1 {name=l142 sel=true lab=vss}
C {capa.sym} -220 220 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} -220 190 0 1 {name=l143 sel=true lab=dn}
C {lab_pin.sym} -220 250 0 1 {name=l144 sel=true lab=vss}
C {capa.sym} -700 380 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} -700 350 0 1 {name=l145 sel=true lab=s}
C {lab_pin.sym} -700 410 0 1 {name=l146 sel=true lab=vss}
C {capa.sym} -580 380 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} -580 350 0 1 {name=l147 sel=true lab=g}
C {lab_pin.sym} -580 410 0 1 {name=l148 sel=true lab=vss}
C {capa.sym} -460 380 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} -460 350 0 1 {name=l149 sel=true lab=h}
C {lab_pin.sym} -460 410 0 1 {name=l150 sel=true lab=vss}
C {capa.sym} -340 380 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} -340 350 0 1 {name=l151 sel=true lab=pcas}
C {lab_pin.sym} -340 410 0 1 {name=l152 sel=true lab=vss}
C {capa.sym} -220 380 0 0 {name=CW15 m=1 value=5f}
C {lab_pin.sym} -220 350 0 1 {name=l153 sel=true lab=ncas}
C {lab_pin.sym} -220 410 0 1 {name=l154 sel=true lab=vss}
C {capa.sym} -700 540 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} -700 510 0 1 {name=l155 sel=true lab=nca}
C {lab_pin.sym} -700 570 0 1 {name=l156 sel=true lab=vss}
