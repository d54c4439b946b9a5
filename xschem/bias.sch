v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------
bias.sch -- cascode bias mirrors from iref
----------------------------------------------} -600 -1100 0 0 0.4 0.4 {}
T {Every output is a count of one 1 uA unit, so a replica stage is added by copying ibr2 with its own pin.
The unit lines are not filtered here: the amplifier and the conveyors filter their own lines. The
constant-gm share is filtered on its mirror gate (gnf), and hold bypasses that filter.
DOCCII 1 takes 72 % of its current from the constant-gm cell below, so that R_X1 follows the poly as the
rest of R1 does and the trim step holds over the corners. DOCCII 2 and the lag replicas stay on iref alone,
because a lower R_X2 at fast_hot costs the high-pass loop its phase margin.} -600 -700 0 0 0.2 0.2 {}
C {iopin.sym} -560 -1000 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -975 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -950 0 0 {name=p3 lab=hold}
C {ipin.sym} -560 -925 0 0 {name=p4 lab=iref}
C {opin.sym} -560 -900 0 0 {name=p5 lab=ibd1}
C {opin.sym} -560 -875 0 0 {name=p6 lab=ibd2}
C {opin.sym} -560 -850 0 0 {name=p7 lab=ibr1}
C {opin.sym} -560 -825 0 0 {name=p8 lab=ibr2}
C {opin.sym} -560 -800 0 0 {name=p9 lab=ia}
C {opin.sym} -560 -775 0 0 {name=p10 lab=ib}
C {sky130_fd_pr/res_high_po.sym} -400 -400 0 0 {name=Rb W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -430 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -400 -370 0 1 {name=l2 lab=gate}
C {lab_pin.sym} -420 -400 0 0 {name=l3 lab=vss}
T {0.69/40: 20k: 0.2 V from mirror gate to cascode gate} -360 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -250 0 0 {name=Mrc L=1 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l4 lab=gate}
C {lab_pin.sym} -380 -220 0 1 {name=l5 lab=kref}
C {lab_pin.sym} -420 -250 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -380 -250 0 1 {name=l7 lab=vss}
T {2/1 x10: cascode, 10 units like every output} -340 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -100 0 0 {name=Mr L=6 W=1.2 nf=1 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l8 lab=kref}
C {lab_pin.sym} -380 -70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -420 -100 0 0 {name=l10 lab=gate}
C {lab_pin.sym} -380 -100 0 1 {name=l11 lab=vss}
T {1.2/6 x10: 10 units of 1 uA, W/L 0.2 for gm/Id near 4} -340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=Mc_ibd1 L=1 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=ibd1}
C {lab_pin.sym} 20 -220 0 1 {name=l13 lab=k_ibd1}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=vss}
T {2/1 x3: cascode unit, 0.2 V above the mirror drain} 60 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=Mo_ibd1 L=6 W=1.2 nf=1 mult=3 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l16 lab=k_ibd1}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 20 -100 0 1 {name=l19 lab=vss}
T {1.2/6 x3: 3 units, the share of the conveyor bias held constant} 60 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -250 0 0 {name=Mc_ibd2 L=1 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -280 0 1 {name=l20 lab=ibd2}
C {lab_pin.sym} 340 -220 0 1 {name=l21 lab=k_ibd2}
C {lab_pin.sym} 300 -250 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 340 -250 0 1 {name=l23 lab=vss}
T {2/1 x10: cascode unit, 0.2 V above the mirror drain} 380 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -100 0 0 {name=Mo_ibd2 L=6 W=1.2 nf=1 mult=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l24 lab=k_ibd2}
C {lab_pin.sym} 340 -70 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 300 -100 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 340 -100 0 1 {name=l27 lab=vss}
T {1.2/6 x10: 10 units, DOCCII 2 bias, constant like the lag replicas} 380 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -250 0 0 {name=Mc_ibr1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 1 {name=l28 lab=ibr1}
C {lab_pin.sym} 660 -220 0 1 {name=l29 lab=k_ibr1}
C {lab_pin.sym} 620 -250 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 660 -250 0 1 {name=l31 lab=vss}
T {2/1 x1: cascode unit, 0.2 V above the mirror drain} 700 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -100 0 0 {name=Mo_ibr1 L=6 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l32 lab=k_ibr1}
C {lab_pin.sym} 660 -70 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 660 -100 0 1 {name=l35 lab=vss}
T {1.2/6 x1: 1 unit, one lag replica} 700 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -250 0 0 {name=Mc_ibr2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l36 lab=ibr2}
C {lab_pin.sym} 980 -220 0 1 {name=l37 lab=k_ibr2}
C {lab_pin.sym} 940 -250 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 980 -250 0 1 {name=l39 lab=vss}
T {2/1 x1: cascode unit, 0.2 V above the mirror drain} 1020 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -100 0 0 {name=Mo_ibr2 L=6 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l40 lab=k_ibr2}
C {lab_pin.sym} 980 -70 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 940 -100 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 980 -100 0 1 {name=l43 lab=vss}
T {1.2/6 x1: 1 unit, one lag replica} 1020 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -250 0 0 {name=Mc_ia L=1 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 1 {name=l44 lab=ia}
C {lab_pin.sym} 1300 -220 0 1 {name=l45 lab=k_ia}
C {lab_pin.sym} 1260 -250 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 1300 -250 0 1 {name=l47 lab=vss}
T {2/1 x2: cascode unit, 0.2 V above the mirror drain} 1340 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -100 0 0 {name=Mo_ia L=6 W=1.2 nf=1 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l48 lab=k_ia}
C {lab_pin.sym} 1300 -70 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1260 -100 0 0 {name=l50 lab=gate}
C {lab_pin.sym} 1300 -100 0 1 {name=l51 lab=vss}
T {1.2/6 x2: 2 units, amplifier IA} 1340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -250 0 0 {name=Mc_ib L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l52 lab=ib}
C {lab_pin.sym} 1620 -220 0 1 {name=l53 lab=k_ib}
C {lab_pin.sym} 1580 -250 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 1620 -250 0 1 {name=l55 lab=vss}
T {2/1 x4: cascode unit, 0.2 V above the mirror drain} 1660 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=Mo_ib L=6 W=1.2 nf=1 mult=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l56 lab=k_ib}
C {lab_pin.sym} 1620 -70 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1620 -100 0 1 {name=l59 lab=vss}
T {1.2/6 x4: 4 units, amplifier IB = 2 IA} 1660 -120 0 0 0.15 0.15 {}
C {capa.sym} -460 150 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} -460 120 0 1 {name=l60 lab=gate}
C {lab_pin.sym} -460 180 0 1 {name=l61 lab=vss}
C {capa.sym} -360 150 0 0 {name=Cw2 m=1 value=6f}
C {lab_pin.sym} -360 120 0 1 {name=l62 lab=iref}
C {lab_pin.sym} -360 180 0 1 {name=l63 lab=vss}
C {capa.sym} -260 150 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} -260 120 0 1 {name=l64 lab=kref}
C {lab_pin.sym} -260 180 0 1 {name=l65 lab=vss}
T {Constant-gm cell} -600 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 500 0 0 {name=Mgp1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l_Mgp1_t lab=vdda}
C {lab_pin.sym} -380 530 0 1 {name=l_Mgp1_b lab=gn}
C {lab_pin.sym} -420 500 0 0 {name=l_Mgp1_g lab=gp}
C {lab_pin.sym} -380 500 0 1 {name=l_Mgp1_s lab=vdda}
T {8/4: mirror, forces equal branch currents} -360 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 500 0 0 {name=Mgp2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l_Mgp2_t lab=vdda}
C {lab_pin.sym} -80 530 0 1 {name=l_Mgp2_b lab=gp}
C {lab_pin.sym} -120 500 0 0 {name=l_Mgp2_g lab=gp}
C {lab_pin.sym} -80 500 0 1 {name=l_Mgp2_s lab=vdda}
T {8/4: mirror diode} -60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 700 0 0 {name=Mgn1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l_Mgn1_t lab=gn}
C {lab_pin.sym} -380 730 0 1 {name=l_Mgn1_b lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l_Mgn1_g lab=gn}
C {lab_pin.sym} -380 700 0 1 {name=l_Mgn1_s lab=vss}
T {4/2: unit diode, moderate inversion like the X pair} -360 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 700 0 0 {name=Mgn2 L=2 W=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l_Mgn2_t lab=gp}
C {lab_pin.sym} -80 730 0 1 {name=l_Mgn2_b lab=gs}
C {lab_pin.sym} -120 700 0 0 {name=l_Mgn2_g lab=gn}
C {lab_pin.sym} -80 700 0 1 {name=l_Mgn2_s lab=vss}
T {4/2 x8: 8 units: n UT ln 8 across Rg sets the current} -60 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -100 900 0 0 {name=Rg W=1.41 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 870 0 1 {name=l_rg_t lab=gs}
C {lab_pin.sym} -100 930 0 1 {name=l_rg_b lab=vss}
C {lab_pin.sym} -120 900 0 0 {name=l_rg_s lab=vss}
T {1.41/120: 27 kOhm, 4.3 uA at tt} -60 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=Mst1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l_Mst1_t lab=vdda}
C {lab_pin.sym} 220 530 0 1 {name=l_Mst1_b lab=st}
C {lab_pin.sym} 180 500 0 0 {name=l_Mst1_g lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l_Mst1_s lab=vdda}
T {0.42/20: weak pull-up, well under 1 uA} 240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 700 0 0 {name=Mst2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l_Mst2_t lab=st}
C {lab_pin.sym} 220 730 0 1 {name=l_Mst2_b lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l_Mst2_g lab=gn}
C {lab_pin.sym} 220 700 0 1 {name=l_Mst2_s lab=vss}
T {8/1: pulls st to a few mV once the cell conducts. At 1/1 it barely sank Mst1 at ss, -40 C,
so st hovered near the Mst3 threshold and the start-up loop oscillated} 240 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 700 0 0 {name=Mst3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l_Mst3_t lab=gp}
C {lab_pin.sym} 520 730 0 1 {name=l_Mst3_b lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l_Mst3_g lab=st}
C {lab_pin.sym} 520 700 0 1 {name=l_Mst3_s lab=vss}
T {1/1: start-up: pulls the mirror on while st is high} 540 680 0 0 0.15 0.15 {}
T {Constant-gm share of the outputs, cascoded like the units} -600 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1100 0 0 {name=Mgc_ibd1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1070 0 1 {name=l_Mgc_ibd1_t lab=ibd1}
C {lab_pin.sym} -380 1130 0 1 {name=l_Mgc_ibd1_b lab=kg_ibd1}
C {lab_pin.sym} -420 1100 0 0 {name=l_Mgc_ibd1_g lab=iref}
C {lab_pin.sym} -380 1100 0 1 {name=l_Mgc_ibd1_s lab=vss}
T {2/1: cascode, same unit as the outputs} -360 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1250 0 0 {name=Mgo_ibd1 L=2 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 1220 0 1 {name=l_Mgo_ibd1_t lab=kg_ibd1}
C {lab_pin.sym} -380 1280 0 1 {name=l_Mgo_ibd1_b lab=vss}
C {lab_pin.sym} -420 1250 0 0 {name=l_Mgo_ibd1_g lab=gnf}
C {lab_pin.sym} -380 1250 0 1 {name=l_Mgo_ibd1_s lab=vss}
T {7/2: 7.6 uA at tt, 7/4 of the diode} -360 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 1250 0 0 {name=Mrf1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1220 0 1 {name=l_Mrf1_t lab=gn}
C {lab_pin.sym} -80 1280 0 1 {name=l_Mrf1_b lab=gnm}
C {lab_pin.sym} -120 1250 0 0 {name=l_Mrf1_g lab=vdda}
C {lab_pin.sym} -80 1250 0 1 {name=l_Mrf1_s lab=vss}
T {0.42/20 on vdda: half of a 1 MOhm filter resistor} -40 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 1400 0 0 {name=Mrf2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1370 0 1 {name=l_Mrf2_t lab=gnm}
C {lab_pin.sym} -80 1430 0 1 {name=l_Mrf2_b lab=gnf}
C {lab_pin.sym} -120 1400 0 0 {name=l_Mrf2_g lab=vdda}
C {lab_pin.sym} -80 1400 0 1 {name=l_Mrf2_s lab=vss}
T {as Mrf1} -40 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1250 0 0 {name=Msf L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l_Msf_t lab=gn}
C {lab_pin.sym} 220 1280 0 1 {name=l_Msf_b lab=gnf}
C {lab_pin.sym} 180 1250 0 0 {name=l_Msf_g lab=hold}
C {lab_pin.sym} 220 1250 0 1 {name=l_Msf_s lab=vss}
T {1/0.5: bypasses the filter while hold is high} 240 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=Cgf model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l_Cgf_t lab=gnf}
C {lab_pin.sym} 200 1430 0 1 {name=l_Cgf_b lab=vss}
T {45x45, 4.1 pF: corner near 40 kHz, so the constant-gm cell's noise
is 25 times down at 1 MHz} 240 1380 0 0 0.15 0.15 {}
C {capa.sym} 500 1250 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 500 1220 0 1 {name=l_Cw4_t lab=gnm}
C {lab_pin.sym} 500 1280 0 1 {name=l_Cw4_b lab=vss}
C {capa.sym} 500 1400 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 500 1370 0 1 {name=l_Cw5_t lab=gnf}
C {lab_pin.sym} 500 1430 0 1 {name=l_Cw5_b lab=vss}
