v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
docc.sch -- class-AB translinear DOCCII
------------------------------------------------------------} -700 -900 0 0 0.4 0.4 {}
C {iopin.sym} -660 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -660 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -660 -620 0 0 {name=p3 lab=hold}
C {iopin.sym} -660 -580 0 0 {name=p4 lab=ibias}
C {ipin.sym} -660 -540 0 0 {name=p5 lab=y}
C {opin.sym} -660 -500 0 0 {name=p6 lab=x}
C {opin.sym} -660 -460 0 0 {name=p7 lab=zp}
C {opin.sym} -660 -420 0 0 {name=p8 lab=zn}
T {Bias and nc filter} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 L=2 W=16 nf=1 mult=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sel=true lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=vdda}
T {MB1 16/2 x10
input diode, 10 units of 1 uA; every PMOS bias source is this unit} 70 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=MB2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sel=true lab=vdda}
C {lab_pin.sym} 540 0 0 0 {name=l6 sel=true lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l7 sel=true lab=ncas}
C {lab_pin.sym} 580 0 0 1 {name=l8 sel=true lab=vdda}
T {MB2 16/2
ncas feed 1 uA} 630 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 260 0 0 {name=MB3 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l9 sel=true lab=ncas}
C {lab_pin.sym} 540 260 0 0 {name=l10 sel=true lab=ncas}
C {lab_pin.sym} 580 290 0 1 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 580 260 0 1 {name=l12 sel=true lab=vss}
T {MB3 0.5/20
weak diode, puts the NMOS signal mirrors near 0.65 V V_DS} 630 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MB4 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 sel=true lab=vdda}
C {lab_pin.sym} 1100 0 0 0 {name=l14 sel=true lab=ibias}
C {lab_pin.sym} 1140 30 0 1 {name=l15 sel=true lab=nca}
C {lab_pin.sym} 1140 0 0 1 {name=l16 sel=true lab=vdda}
T {MB4 16/2
nc reference 1 uA} 1190 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 520 0 0 {name=MB8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 490 0 1 {name=l17 sel=true lab=nca}
C {lab_pin.sym} 1100 520 0 0 {name=l18 sel=true lab=pcas}
C {lab_pin.sym} 1140 550 0 1 {name=l19 sel=true lab=ncd}
C {lab_pin.sym} 1140 520 0 1 {name=l20 sel=true lab=vdda}
T {MB8 2/0.5
cascode, puts MB4 at the V_SD of the feeds, so nc copies PF} 1190 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 260 0 0 {name=MB5 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l21 sel=true lab=ncd}
C {lab_pin.sym} 1100 260 0 0 {name=l22 sel=true lab=ncd}
C {lab_pin.sym} 1140 290 0 1 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l24 sel=true lab=vss}
T {MB5 2/8
nc diode, sink unit} 1190 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MB6 L=14 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 sel=true lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sel=true lab=pcas}
C {lab_pin.sym} 1700 30 0 1 {name=l27 sel=true lab=pcas}
C {lab_pin.sym} 1700 0 0 1 {name=l28 sel=true lab=vdda}
T {MB6 1/14
weak diode, puts the PMOS signal mirrors near 0.65 V V_SD} 1750 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=MB7 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l29 sel=true lab=pcas}
C {lab_pin.sym} 1660 260 0 0 {name=l30 sel=true lab=ncas}
C {lab_pin.sym} 1700 290 0 1 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l32 sel=true lab=vss}
T {MB7 0.5/20
pcas sink near 1 uA, copy of MB3; off nc so the bias starts} 1750 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RF1 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l33 sel=true lab=ncd}
C {lab_pin.sym} 2240 30 0 1 {name=l34 sel=true lab=nc}
C {lab_pin.sym} 2220 0 0 0 {name=l35 sel=true lab=vss}
T {RF1 0.35/1195
1.2 MOhm, nc filter pole near 33 kHz with CF1} 2310 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 260 0 0 {name=CF1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l36 sel=true lab=nc}
C {lab_pin.sym} 2240 290 0 1 {name=l37 sel=true lab=vss}
T {CF1 45x45
4.1 pF filter capacitor} 2310 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 520 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l38 sel=true lab=ncd}
C {lab_pin.sym} 2220 520 0 0 {name=l39 sel=true lab=hold}
C {lab_pin.sym} 2260 550 0 1 {name=l40 sel=true lab=nc}
C {lab_pin.sym} 2260 520 0 1 {name=l41 sel=true lab=vss}
T {MSW1 1/0.5
bypasses RF1 while hold is high} 2310 480 0 0 0.15 0.15 {}
T {Translinear loop} 2760 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=ML1 L=2 W=16 nf=1 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l42 sel=true lab=vdda}
C {lab_pin.sym} 2780 0 0 0 {name=l43 sel=true lab=ibias}
C {lab_pin.sym} 2820 30 0 1 {name=l44 sel=true lab=b}
C {lab_pin.sym} 2820 0 0 1 {name=l45 sel=true lab=vdda}
T {ML1 16/2 x4
b feed 4 uA, V_SD above b is the tightest at slow_cold} 2870 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 260 0 0 {name=ML2 L=1 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l46 sel=true lab=b}
C {lab_pin.sym} 2780 260 0 0 {name=l47 sel=true lab=b}
C {lab_pin.sym} 2820 290 0 1 {name=l48 sel=true lab=q}
C {lab_pin.sym} 2820 260 0 1 {name=l49 sel=true lab=q}
T {ML2 5/1 x4
N3 4 uA in 4 units of 5 um, density of Mn, wide for V_GS near 0.9 V} 2870 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 520 0 0 {name=ML3 L=1 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l50 sel=true lab=q}
C {lab_pin.sym} 2780 520 0 0 {name=l51 sel=true lab=q}
C {lab_pin.sym} 2820 550 0 1 {name=l52 sel=true lab=r}
C {lab_pin.sym} 2820 520 0 1 {name=l53 sel=true lab=r}
T {ML3 5/1 x4
N2 2 uA in 4 units, density of N1 so q follows y} 2870 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 520 0 0 {name=ML4 L=1 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 490 0 1 {name=l54 sel=true lab=n1d}
C {lab_pin.sym} 3340 520 0 0 {name=l55 sel=true lab=y}
C {lab_pin.sym} 3380 550 0 1 {name=l56 sel=true lab=r}
C {lab_pin.sym} 3380 520 0 1 {name=l57 sel=true lab=r}
T {ML4 5/1 x4
N1 input follower 2 uA, body on source; 2 uA keeps its difference current accurate} 3430 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 260 0 0 {name=ML5 L=1 W=5 nf=1 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=l58 sel=true lab=vdda}
C {lab_pin.sym} 3340 260 0 0 {name=l59 sel=true lab=b}
C {lab_pin.sym} 3380 290 0 1 {name=l60 sel=true lab=n1d}
C {lab_pin.sym} 3380 260 0 1 {name=l61 sel=true lab=n1d}
T {ML5 5/1 x2
N1 cascode, copies the V_DS of N2} 3430 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 780 0 0 {name=ML6 L=8 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l62 sel=true lab=r}
C {lab_pin.sym} 2780 780 0 0 {name=l63 sel=true lab=nc}
C {lab_pin.sym} 2820 810 0 1 {name=l64 sel=true lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=l65 sel=true lab=vss}
T {ML6 2/8 x4
r sink 4 uA, L=8 keeps r_o without a cascode} 2870 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 260 0 0 {name=ML7 L=0.5 W=7 nf=1 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3940 230 0 1 {name=l66 sel=true lab=q}
C {lab_pin.sym} 3900 260 0 0 {name=l67 sel=true lab=a}
C {lab_pin.sym} 3940 290 0 1 {name=l68 sel=true lab=a}
C {lab_pin.sym} 3940 260 0 1 {name=l69 sel=true lab=q}
T {ML7 7/0.5 x4
P2 2 uA in 4 units of 7 um, density of Mp, body on source} 3990 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 520 0 0 {name=ML8 L=8 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3940 490 0 1 {name=l70 sel=true lab=a}
C {lab_pin.sym} 3900 520 0 0 {name=l71 sel=true lab=nc}
C {lab_pin.sym} 3940 550 0 1 {name=l72 sel=true lab=vss}
C {lab_pin.sym} 3940 520 0 1 {name=l73 sel=true lab=vss}
T {ML8 2/8 x2
a sink 2 uA, two sink units} 3990 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 780 0 0 {name=CB1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 750 0 1 {name=l74 sel=true lab=b}
C {lab_pin.sym} 3360 810 0 1 {name=l75 sel=true lab=y}
T {CB1 16x16
0.5 pF bootstrap of b on y, small so R_X rises above 10 MHz} 3430 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 780 0 0 {name=CB2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l76 sel=true lab=a}
C {lab_pin.sym} 3920 810 0 1 {name=l77 sel=true lab=y}
T {CB2 16x16
0.5 pF bootstrap of a on y, as CB1} 3990 740 0 0 0.15 0.15 {}
T {X stage} 4440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 260 0 0 {name=MX1 L=1 W=5 nf=1 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4500 230 0 1 {name=l78 sel=true lab=dn}
C {lab_pin.sym} 4460 260 0 0 {name=l79 sel=true lab=b}
C {lab_pin.sym} 4500 290 0 1 {name=l80 sel=true lab=x}
C {lab_pin.sym} 4500 260 0 1 {name=l81 sel=true lab=x}
T {MX1 5/1 x12
Mn 12 uA, 12 units of N3, L=1 against DIBL} 4550 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 520 0 0 {name=MX2 L=0.5 W=7 nf=1 mult=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4500 490 0 1 {name=l82 sel=true lab=x}
C {lab_pin.sym} 4460 520 0 0 {name=l83 sel=true lab=a}
C {lab_pin.sym} 4500 550 0 1 {name=l84 sel=true lab=s}
C {lab_pin.sym} 4500 520 0 1 {name=l85 sel=true lab=x}
T {MX2 7/0.5 x20
Mp 12 uA, 20 units of P2, R_X near 2.5 kOhm at tt for phase margin} 4550 480 0 0 0.15 0.15 {}
T {Flipped followers} 5000 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 0 0 0 {name=MT1 L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5060 -30 0 1 {name=l86 sel=true lab=vdda}
C {lab_pin.sym} 5020 0 0 0 {name=l87 sel=true lab=g}
C {lab_pin.sym} 5060 30 0 1 {name=l88 sel=true lab=dn}
C {lab_pin.sym} 5060 0 0 1 {name=l89 sel=true lab=vdda}
T {MT1 3/1 x2
senses Mn, 12 uA at gm/Id near 5.5; L=1 keeps the g pole near 100 MHz} 5110 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 260 0 0 {name=MT2 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5060 230 0 1 {name=l90 sel=true lab=dn}
C {lab_pin.sym} 5020 260 0 0 {name=l91 sel=true lab=pcas}
C {lab_pin.sym} 5060 290 0 1 {name=l92 sel=true lab=g}
C {lab_pin.sym} 5060 260 0 1 {name=l93 sel=true lab=vdda}
T {MT2 6/0.5
common gate 3 uA, cascode density, holds dn at vdda-0.65 V} 5110 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5040 520 0 0 {name=MT3 L=8 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5060 490 0 1 {name=l94 sel=true lab=g}
C {lab_pin.sym} 5020 520 0 0 {name=l95 sel=true lab=nc}
C {lab_pin.sym} 5060 550 0 1 {name=l96 sel=true lab=vss}
C {lab_pin.sym} 5060 520 0 1 {name=l97 sel=true lab=vss}
T {MT3 2/8 x3
common-gate sink 3 uA; 3 uA keeps the dn pole above the g pole} 5110 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 780 0 0 {name=MT4 L=2 W=16 nf=1 mult=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5060 750 0 1 {name=l98 sel=true lab=vdda}
C {lab_pin.sym} 5020 780 0 0 {name=l99 sel=true lab=ibias}
C {lab_pin.sym} 5060 810 0 1 {name=l100 sel=true lab=dn}
C {lab_pin.sym} 5060 780 0 1 {name=l101 sel=true lab=vdda}
T {MT4 16/2 x3
returns the 3 uA of MT3, so MT1 carries Mn alone} 5110 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 780 0 0 {name=MU1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 750 0 1 {name=l102 sel=true lab=s}
C {lab_pin.sym} 5580 780 0 0 {name=l103 sel=true lab=h}
C {lab_pin.sym} 5620 810 0 1 {name=l104 sel=true lab=vss}
C {lab_pin.sym} 5620 780 0 1 {name=l105 sel=true lab=vss}
T {MU1 2/2 x2
senses Mp, 12 uA at gm/Id near 5.5, L=2 for flicker} 5670 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 520 0 0 {name=MU2 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 490 0 1 {name=l106 sel=true lab=h}
C {lab_pin.sym} 5580 520 0 0 {name=l107 sel=true lab=ncas}
C {lab_pin.sym} 5620 550 0 1 {name=l108 sel=true lab=s}
C {lab_pin.sym} 5620 520 0 1 {name=l109 sel=true lab=vss}
T {MU2 3/1
common gate 3 uA, cascode density, holds s near 0.65 V} 5670 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 0 0 0 {name=MU3 L=2 W=16 nf=1 mult=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l110 sel=true lab=vdda}
C {lab_pin.sym} 5580 0 0 0 {name=l111 sel=true lab=ibias}
C {lab_pin.sym} 5620 30 0 1 {name=l112 sel=true lab=hf}
C {lab_pin.sym} 5620 0 0 1 {name=l113 sel=true lab=vdda}
T {MU3 16/2 x3
common-gate feed 3 uA; 3 uA keeps the s pole above the h pole} 5670 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 260 0 0 {name=MU5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 230 0 1 {name=l114 sel=true lab=hf}
C {lab_pin.sym} 5580 260 0 0 {name=l115 sel=true lab=pcas}
C {lab_pin.sym} 5620 290 0 1 {name=l116 sel=true lab=h}
C {lab_pin.sym} 5620 260 0 1 {name=l117 sel=true lab=vdda}
T {MU5 2/0.5
cascode, keeps the drain of MU3 off h} 5670 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 1040 0 0 {name=MU4 L=8 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 1010 0 1 {name=l118 sel=true lab=s}
C {lab_pin.sym} 5580 1040 0 0 {name=l119 sel=true lab=nc}
C {lab_pin.sym} 5620 1070 0 1 {name=l120 sel=true lab=vss}
C {lab_pin.sym} 5620 1040 0 1 {name=l121 sel=true lab=vss}
T {MU4 2/8 x3
returns the 3 uA of MU3, so MU1 carries Mp alone} 5670 1000 0 0 0.15 0.15 {}
T {zp output} 6120 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6160 0 0 0 {name=MZ1 L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6180 -30 0 1 {name=l122 sel=true lab=vdda}
C {lab_pin.sym} 6140 0 0 0 {name=l123 sel=true lab=g}
C {lab_pin.sym} 6180 30 0 1 {name=l124 sel=true lab=zpa}
C {lab_pin.sym} 6180 0 0 1 {name=l125 sel=true lab=vdda}
T {MZ1 3/1 x2
copy of MT1, same size for unity Z+ gain} 6230 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6160 260 0 0 {name=MZ2 L=0.5 W=7 nf=1 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6180 230 0 1 {name=l126 sel=true lab=zpa}
C {lab_pin.sym} 6140 260 0 0 {name=l127 sel=true lab=pcas}
C {lab_pin.sym} 6180 290 0 1 {name=l128 sel=true lab=zp}
C {lab_pin.sym} 6180 260 0 1 {name=l129 sel=true lab=vdda}
T {MZ2 7/0.5 x4
cascode at the MT2 density, so MZ1 sits at the V_SD of MT1} 6230 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6160 520 0 0 {name=MZ3 L=1 W=7 nf=1 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6180 490 0 1 {name=l130 sel=true lab=zp}
C {lab_pin.sym} 6140 520 0 0 {name=l131 sel=true lab=ncas}
C {lab_pin.sym} 6180 550 0 1 {name=l132 sel=true lab=zpb}
C {lab_pin.sym} 6180 520 0 1 {name=l133 sel=true lab=vss}
T {MZ3 7/1 x2
cascode at the MU2 density, so MZ4 sits at the V_DS of MU1} 6230 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6160 780 0 0 {name=MZ4 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6180 750 0 1 {name=l134 sel=true lab=zpb}
C {lab_pin.sym} 6140 780 0 0 {name=l135 sel=true lab=h}
C {lab_pin.sym} 6180 810 0 1 {name=l136 sel=true lab=vss}
C {lab_pin.sym} 6180 780 0 1 {name=l137 sel=true lab=vss}
T {MZ4 2/2 x2
copy of MU1, same size for unity Z+ gain} 6230 740 0 0 0.15 0.15 {}
T {Inverting mirrors} 6680 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6720 0 0 0 {name=MI1 L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 -30 0 1 {name=l138 sel=true lab=vdda}
C {lab_pin.sym} 6700 0 0 0 {name=l139 sel=true lab=g}
C {lab_pin.sym} 6740 30 0 1 {name=l140 sel=true lab=i1a}
C {lab_pin.sym} 6740 0 0 1 {name=l141 sel=true lab=vdda}
T {MI1 3/1 x2
full-scale copy of MT1, no scaled branch in the Z- path} 6790 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6720 260 0 0 {name=MI2 L=0.5 W=7 nf=1 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 230 0 1 {name=l142 sel=true lab=i1a}
C {lab_pin.sym} 6700 260 0 0 {name=l143 sel=true lab=pcas}
C {lab_pin.sym} 6740 290 0 1 {name=l144 sel=true lab=d1}
C {lab_pin.sym} 6740 260 0 1 {name=l145 sel=true lab=vdda}
T {MI2 7/0.5 x4
cascode, as MZ2} 6790 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6720 520 0 0 {name=MI3 L=1 W=7 nf=1 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 490 0 1 {name=l146 sel=true lab=d1}
C {lab_pin.sym} 6700 520 0 0 {name=l147 sel=true lab=ncas}
C {lab_pin.sym} 6740 550 0 1 {name=l148 sel=true lab=d1b}
C {lab_pin.sym} 6740 520 0 1 {name=l149 sel=true lab=vss}
T {MI3 7/1 x2
cascode of the diode, puts MI4 at the V_DS of MN4} 6790 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6720 780 0 0 {name=MI4 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 750 0 1 {name=l150 sel=true lab=d1b}
C {lab_pin.sym} 6700 780 0 0 {name=l151 sel=true lab=d1}
C {lab_pin.sym} 6740 810 0 1 {name=l152 sel=true lab=vss}
C {lab_pin.sym} 6740 780 0 1 {name=l153 sel=true lab=vss}
T {MI4 2/2 x2
diode, size of MN4 for unity gain} 6790 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7280 780 0 0 {name=MJ1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7300 750 0 1 {name=l154 sel=true lab=i2b}
C {lab_pin.sym} 7260 780 0 0 {name=l155 sel=true lab=h}
C {lab_pin.sym} 7300 810 0 1 {name=l156 sel=true lab=vss}
C {lab_pin.sym} 7300 780 0 1 {name=l157 sel=true lab=vss}
T {MJ1 2/2 x2
full-scale copy of MU1} 7350 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7280 520 0 0 {name=MJ2 L=1 W=7 nf=1 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7300 490 0 1 {name=l158 sel=true lab=d2}
C {lab_pin.sym} 7260 520 0 0 {name=l159 sel=true lab=ncas}
C {lab_pin.sym} 7300 550 0 1 {name=l160 sel=true lab=i2b}
C {lab_pin.sym} 7300 520 0 1 {name=l161 sel=true lab=vss}
T {MJ2 7/1 x2
cascode, as MZ3} 7350 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7280 260 0 0 {name=MJ3 L=0.5 W=7 nf=1 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7300 230 0 1 {name=l162 sel=true lab=d2a}
C {lab_pin.sym} 7260 260 0 0 {name=l163 sel=true lab=pcas}
C {lab_pin.sym} 7300 290 0 1 {name=l164 sel=true lab=d2}
C {lab_pin.sym} 7300 260 0 1 {name=l165 sel=true lab=vdda}
T {MJ3 7/0.5 x4
cascode of the diode, puts MJ4 at the V_SD of MN1} 7350 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7280 0 0 0 {name=MJ4 L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7300 -30 0 1 {name=l166 sel=true lab=vdda}
C {lab_pin.sym} 7260 0 0 0 {name=l167 sel=true lab=d2}
C {lab_pin.sym} 7300 30 0 1 {name=l168 sel=true lab=d2a}
C {lab_pin.sym} 7300 0 0 1 {name=l169 sel=true lab=vdda}
T {MJ4 3/1 x2
diode, size of MN1 for unity gain} 7350 -40 0 0 0.15 0.15 {}
T {zn output} 7800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7840 0 0 0 {name=MN1 L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7860 -30 0 1 {name=l170 sel=true lab=vdda}
C {lab_pin.sym} 7820 0 0 0 {name=l171 sel=true lab=d2}
C {lab_pin.sym} 7860 30 0 1 {name=l172 sel=true lab=zna}
C {lab_pin.sym} 7860 0 0 1 {name=l173 sel=true lab=vdda}
T {MN1 3/1 x2
copy of MJ4, pushing half of zn} 7910 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7840 260 0 0 {name=MN2 L=0.5 W=7 nf=1 mult=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7860 230 0 1 {name=l174 sel=true lab=zna}
C {lab_pin.sym} 7820 260 0 0 {name=l175 sel=true lab=pcas}
C {lab_pin.sym} 7860 290 0 1 {name=l176 sel=true lab=zn}
C {lab_pin.sym} 7860 260 0 1 {name=l177 sel=true lab=vdda}
T {MN2 7/0.5 x4
cascode, as MZ2} 7910 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7840 520 0 0 {name=MN3 L=1 W=7 nf=1 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7860 490 0 1 {name=l178 sel=true lab=zn}
C {lab_pin.sym} 7820 520 0 0 {name=l179 sel=true lab=ncas}
C {lab_pin.sym} 7860 550 0 1 {name=l180 sel=true lab=znb}
C {lab_pin.sym} 7860 520 0 1 {name=l181 sel=true lab=vss}
T {MN3 7/1 x2
cascode, as MZ3} 7910 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7840 780 0 0 {name=MN4 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7860 750 0 1 {name=l182 sel=true lab=znb}
C {lab_pin.sym} 7820 780 0 0 {name=l183 sel=true lab=d1}
C {lab_pin.sym} 7860 810 0 1 {name=l184 sel=true lab=vss}
C {lab_pin.sym} 7860 780 0 1 {name=l185 sel=true lab=vss}
T {MN4 2/2 x2
copy of MI4, pulling half of zn} 7910 740 0 0 0.15 0.15 {}
