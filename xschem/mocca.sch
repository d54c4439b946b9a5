v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------------
mocca.sch -- translinear multiple-output current-controlled current amplifier
---------------------------------------------------------------------------------} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -560 -1000 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -975 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -950 0 0 {name=p3 lab=hold}
C {ipin.sym} -560 -925 0 0 {name=p4 lab=vcm}
C {ipin.sym} -560 -900 0 0 {name=p5 lab=ia}
C {ipin.sym} -560 -875 0 0 {name=p6 lab=ib}
C {ipin.sym} -560 -850 0 0 {name=p7 lab=in}
C {opin.sym} -560 -825 0 0 {name=p8 lab=o1}
C {opin.sym} -560 -800 0 0 {name=p9 lab=o2}
C {opin.sym} -560 -775 0 0 {name=p10 lab=o3}
C {opin.sym} -560 -750 0 0 {name=p11 lab=o4}
C {opin.sym} -560 -725 0 0 {name=p12 lab=o5}
T {Mn and Mp form a class-AB input held near vcm; Ns, N2 and N1 regulate in to about 0.7 kOhm.} -560 -680 0 0 0.2 0.2 {}
T {D1 senses I(Mp) and X1 (gate g1) copies it; Pf senses I(Mn) and Y1 (gate gp) copies it.} -560 -650 0 0 0.2 0.2 {}
T {K = X1/D1 = Y1/Pf = 5 x 0.985 / 3 = 1.64 at zero body bias, 1.75 with the loops at IB/IA = 2.} -560 -620 0 0 0.2 0.2 {}
T {No series element sits between D1 and X1, so K is flat from DC to 20 MHz and needs no bypass capacitor.} -560 -590 0 0 0.2 0.2 {}
T {The replicas D1r/X1r and Pfr/Y1r compare K with IB/IA and move the wells of X1, No5 (vbxf) and} -560 -560 0 0 0.2 0.2 {}
T {Y1, Po5 (vbyf) by a few mV. The slope d ln K / d ln (IB/IA) is about 0.3, not 1: the main pair} -560 -530 0 0 0.2 0.2 {}
T {runs in moderate inversion for speed, the replicas in weak inversion.} -560 -500 0 0 0.2 0.2 {}
T {Every RC filter is bypassed while hold is high, so the lines start at their final value.} -560 -470 0 0 0.2 0.2 {}
T {Wire and well capacitances come from the layout extraction, not from the schematic.} -560 -440 0 0 0.2 0.2 {}
T {Bias receivers and filters
--------------------------} -40 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Phi L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=holdb}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=hold}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {1/0.5: holdb for the PMOS bypass switches, static} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -130 0 0 {name=Nhi L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} 20 -100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -130 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {1/0.5: holdb for the PMOS bypass switches, static} 60 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 40 0 0 {name=Pa L=8 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=pa_k}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=ia}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdda}
T {6/8 x2: IA receiver, 2 units of 1 uA, gm/Id near 9} 60 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 210 0 0 {name=Pac L=1 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=pa_k}
C {lab_pin.sym} 20 240 0 1 {name=l14 lab=ia}
C {lab_pin.sym} -20 210 0 0 {name=l15 lab=vcp}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vdda}
T {6/1 x2: cascode} 60 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 380 0 0 {name=Pb L=8 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=pb_k}
C {lab_pin.sym} -20 380 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vdda}
T {6/8 x2: IB receiver, 2 units of 2 uA} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 550 0 0 {name=Pbc L=1 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=pb_k}
C {lab_pin.sym} 20 580 0 1 {name=l22 lab=ib}
C {lab_pin.sym} -20 550 0 0 {name=l23 lab=vcp}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vdda}
T {6/1 x2: cascode} 60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=Rfa W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l25 lab=ia}
C {lab_pin.sym} 0 750 0 1 {name=l26 lab=iaf}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=vss}
T {0.35/1600: 1.6 MOhm, with 2.45 pF a 40 kHz pole} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 890 0 0 {name=Cfa model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 860 0 1 {name=l28 lab=iaf}
C {lab_pin.sym} 0 920 0 1 {name=l29 lab=vdda}
T {35x35: 1.6 MOhm, with 2.45 pF a 40 kHz pole} 40 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1060 0 0 {name=Sfa L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l30 lab=ia}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=iaf}
C {lab_pin.sym} -20 1060 0 0 {name=l32 lab=holdb}
C {lab_pin.sym} 20 1060 0 1 {name=l33 lab=vdda}
T {1/0.5: minimum size, shorts the filter resistor while hold} 60 1040 0 0 0.15 0.15 {}
T {NMOS references and cascode gates
---------------------------------} 560 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=Pnr L=8 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=pnr_k}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=ia}
C {lab_pin.sym} 620 -300 0 1 {name=l37 lab=vdda}
T {6/8 x2: 2 uA, speeds nref at start-up} 660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -130 0 0 {name=Pnrc L=1 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -160 0 1 {name=l38 lab=pnr_k}
C {lab_pin.sym} 620 -100 0 1 {name=l39 lab=nr}
C {lab_pin.sym} 580 -130 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=vdda}
T {6/1 x2: cascode} 660 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 40 0 0 {name=Nrc L=1 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l42 lab=nr}
C {lab_pin.sym} 620 70 0 1 {name=l43 lab=nr_k}
C {lab_pin.sym} 580 40 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 620 40 0 1 {name=l45 lab=vss}
T {3/1 x2: cascode} 660 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 210 0 0 {name=Nr L=8 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l46 lab=nr_k}
C {lab_pin.sym} 620 240 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 210 0 0 {name=l48 lab=nr}
C {lab_pin.sym} 620 210 0 1 {name=l49 lab=vss}
T {3/8 x2: same unit as every NMOS sink} 660 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 380 0 0 {name=Rfn W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 350 0 1 {name=l50 lab=nr}
C {lab_pin.sym} 600 410 0 1 {name=l51 lab=nref}
C {lab_pin.sym} 580 380 0 0 {name=l52 lab=vss}
T {0.35/1600: 40 kHz pole} 640 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 550 0 0 {name=Cfn model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 1 {name=l53 lab=nref}
C {lab_pin.sym} 600 580 0 1 {name=l54 lab=vss}
T {35x35: 40 kHz pole} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 720 0 0 {name=Sfn L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l55 lab=nref}
C {lab_pin.sym} 620 750 0 1 {name=l56 lab=nr}
C {lab_pin.sym} 580 720 0 0 {name=l57 lab=hold}
C {lab_pin.sym} 620 720 0 1 {name=l58 lab=vss}
T {1/0.5: minimum size, shorts the filter resistor while hold} 660 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 890 0 0 {name=Pnb L=8 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 860 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 620 920 0 1 {name=l60 lab=pnb_k}
C {lab_pin.sym} 580 890 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 620 890 0 1 {name=l62 lab=vdda}
T {6/8: IB reference for the NMOS-half replica} 660 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1060 0 0 {name=Pnbc L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l63 lab=pnb_k}
C {lab_pin.sym} 620 1090 0 1 {name=l64 lab=nb}
C {lab_pin.sym} 580 1060 0 0 {name=l65 lab=vcp}
C {lab_pin.sym} 620 1060 0 1 {name=l66 lab=vdda}
T {6/1: cascode} 660 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1230 0 0 {name=Nbc L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1200 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 620 1260 0 1 {name=l68 lab=nb_k}
C {lab_pin.sym} 580 1230 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 620 1230 0 1 {name=l70 lab=vss}
T {3/1: short, keeps its pole above 1 GHz} 660 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=Nb L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l71 lab=nb_k}
C {lab_pin.sym} 620 1430 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 620 1400 0 1 {name=l74 lab=vss}
T {3/8: same unit as every NMOS sink} 660 1380 0 0 0.15 0.15 {}
T {Cascode gates
-------------} 1160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=Pvn L=8 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1220 -270 0 1 {name=l76 lab=pvn_k}
C {lab_pin.sym} 1180 -300 0 0 {name=l77 lab=ia}
C {lab_pin.sym} 1220 -300 0 1 {name=l78 lab=vdda}
T {6/8: 1 uA into the vcn diode} 1260 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -130 0 0 {name=Pvnc L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 1 {name=l79 lab=pvn_k}
C {lab_pin.sym} 1220 -100 0 1 {name=l80 lab=vcn}
C {lab_pin.sym} 1180 -130 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 -130 0 1 {name=l82 lab=vdda}
T {6/1: gate at vss, so vcn forms from ia alone} 1260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 40 0 0 {name=Nvn L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l83 lab=vcn}
C {lab_pin.sym} 1220 70 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1180 40 0 0 {name=l85 lab=vcn}
C {lab_pin.sym} 1220 40 0 1 {name=l86 lab=vss}
T {1/16: long, vcn one V_GS plus 0.3 V} 1260 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 210 0 0 {name=Pvp L=7 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 1220 240 0 1 {name=l88 lab=vcp}
C {lab_pin.sym} 1180 210 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 1220 210 0 1 {name=l90 lab=vdda}
T {1/7: long, 0.3 V on the PMOS units} 1260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 380 0 0 {name=Nvpc L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l91 lab=vcp}
C {lab_pin.sym} 1220 410 0 1 {name=l92 lab=nvp_k}
C {lab_pin.sym} 1180 380 0 0 {name=l93 lab=vcn}
C {lab_pin.sym} 1220 380 0 1 {name=l94 lab=vss}
T {3/1: short, keeps its pole above 1 GHz} 1260 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 550 0 0 {name=Nvp L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l95 lab=nvp_k}
C {lab_pin.sym} 1220 580 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1180 550 0 0 {name=l97 lab=nr}
C {lab_pin.sym} 1220 550 0 1 {name=l98 lab=vss}
T {3/8: 1 uA out of the vcp diode} 1260 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=Nsu L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l99 lab=vcp}
C {lab_pin.sym} 1220 750 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1180 720 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 1220 720 0 1 {name=l102 lab=vss}
T {1/20: weak, pulls vcp down at power-up} 1260 700 0 0 0.15 0.15 {}
T {Class-AB input and regulation
-----------------------------} 1760 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=Pc L=8 W=6 nf=1 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1820 -270 0 1 {name=l104 lab=b}
C {lab_pin.sym} 1780 -300 0 0 {name=l105 lab=iaf}
C {lab_pin.sym} 1820 -300 0 1 {name=l106 lab=vdda}
T {6/8 x4: 4 uA through N3, no cascode for headroom at b} 1860 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -130 0 0 {name=N3 L=0.5 W=7.3684 nf=1 mult=1 ad=2.1368 as=2.1368 pd=15.3168 ps=15.3168 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -160 0 1 {name=l107 lab=b}
C {lab_pin.sym} 1820 -100 0 1 {name=l108 lab=q}
C {lab_pin.sym} 1780 -130 0 0 {name=l109 lab=b}
C {lab_pin.sym} 1820 -130 0 1 {name=l110 lab=in}
T {7.3684/0.5: Mn scaled to 4 uA, sets IQ = 7.6 uA; body on in to keep its well off q} 1860 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 40 0 0 {name=Pq L=8 W=6 nf=1 mult=30 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1820 70 0 1 {name=l112 lab=pq_k}
C {lab_pin.sym} 1780 40 0 0 {name=l113 lab=iaf}
C {lab_pin.sym} 1820 40 0 1 {name=l114 lab=vdda}
T {6/8 x30: 30 uA, keeps Z_in resistive past 20 MHz against the 2 pF at in} 1860 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 210 0 0 {name=Pqc L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 180 0 1 {name=l115 lab=pq_k}
C {lab_pin.sym} 1820 240 0 1 {name=l116 lab=q}
C {lab_pin.sym} 1780 210 0 0 {name=l117 lab=vcp}
C {lab_pin.sym} 1820 210 0 1 {name=l118 lab=vdda}
T {10/0.5: short, keeps its pole above 1 GHz} 1860 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 380 0 0 {name=P2 L=0.5 W=14.7368 nf=1 mult=1 ad=4.2737 as=4.2737 pd=30.0536 ps=30.0536 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 1 {name=l119 lab=q}
C {lab_pin.sym} 1820 410 0 1 {name=l120 lab=a}
C {lab_pin.sym} 1780 380 0 0 {name=l121 lab=a}
C {lab_pin.sym} 1820 380 0 1 {name=l122 lab=in}
T {14.7368/0.5: Mp scaled to 4 uA; body on in to keep its well off q} 1860 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 550 0 0 {name=Nsa L=8 W=3 nf=1 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l123 lab=a}
C {lab_pin.sym} 1820 580 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1780 550 0 0 {name=l125 lab=nref}
C {lab_pin.sym} 1820 550 0 1 {name=l126 lab=vss}
T {3/8 x4: 4 uA, no cascode for headroom at a} 1860 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 720 0 0 {name=N2 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l127 lab=q}
C {lab_pin.sym} 1820 750 0 1 {name=l128 lab=r}
C {lab_pin.sym} 1780 720 0 0 {name=l129 lab=q}
C {lab_pin.sym} 1820 720 0 1 {name=l130 lab=r}
T {10/0.5: q diode, one sixth of the q current} 1860 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 890 0 0 {name=N1 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 860 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1820 920 0 1 {name=l132 lab=r}
C {lab_pin.sym} 1780 890 0 0 {name=l133 lab=vcm}
C {lab_pin.sym} 1820 890 0 1 {name=l134 lab=r}
T {5/0.5: sets r one V_GS below vcm} 1860 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1060 0 0 {name=Ns L=0.5 W=10 nf=1 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l135 lab=q}
C {lab_pin.sym} 1820 1090 0 1 {name=l136 lab=r}
C {lab_pin.sym} 1780 1060 0 0 {name=l137 lab=in}
C {lab_pin.sym} 1820 1060 0 1 {name=l138 lab=r}
T {10/0.5 x5: five times N2, regulation gain near 5} 1860 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1230 0 0 {name=Nsrc L=1 W=3 nf=1 mult=31 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1200 0 1 {name=l139 lab=r}
C {lab_pin.sym} 1820 1260 0 1 {name=l140 lab=nsr_k}
C {lab_pin.sym} 1780 1230 0 0 {name=l141 lab=vcn}
C {lab_pin.sym} 1820 1230 0 1 {name=l142 lab=vss}
T {3/1 x31: cascode} 1860 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1400 0 0 {name=Nsr L=8 W=3 nf=1 mult=31 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l143 lab=nsr_k}
C {lab_pin.sym} 1820 1430 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l145 lab=nref}
C {lab_pin.sym} 1820 1400 0 1 {name=l146 lab=vss}
T {3/8 x31: 31 uA, N2 + Ns + N1} 1860 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1570 0 0 {name=Mn L=0.5 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1540 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 1820 1600 0 1 {name=l148 lab=in}
C {lab_pin.sym} 1780 1570 0 0 {name=l149 lab=b}
C {lab_pin.sym} 1820 1570 0 1 {name=l150 lab=in}
T {14/0.5: class-AB input, sized as in the first circuit} 1860 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1740 0 0 {name=Mp L=0.5 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l151 lab=in}
C {lab_pin.sym} 1820 1770 0 1 {name=l152 lab=g1}
C {lab_pin.sym} 1780 1740 0 0 {name=l153 lab=a}
C {lab_pin.sym} 1820 1740 0 1 {name=l154 lab=in}
T {28/0.5: class-AB input, twice Mn for the mobility} 1860 1720 0 0 0.15 0.15 {}
T {PMOS half: D1 and X1
--------------------} 2360 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -300 0 0 {name=D1c L=0.5 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l155 lab=g1}
C {lab_pin.sym} 2420 -270 0 1 {name=l156 lab=d1_k}
C {lab_pin.sym} 2380 -300 0 0 {name=l157 lab=vcn}
C {lab_pin.sym} 2420 -300 0 1 {name=l158 lab=vss}
T {3/0.5 x3: cascode} 2460 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -130 0 0 {name=D1 L=1 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -160 0 1 {name=l159 lab=d1_k}
C {lab_pin.sym} 2420 -100 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2380 -130 0 0 {name=l161 lab=g1}
C {lab_pin.sym} 2420 -130 0 1 {name=l162 lab=vss}
T {3/1 x3: 3 units, K-setting pair with X1, L = 1 for speed} 2460 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 40 0 0 {name=X1c L=0.5 W=3 nf=1 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l163 lab=gpp}
C {lab_pin.sym} 2420 70 0 1 {name=l164 lab=x1_k}
C {lab_pin.sym} 2380 40 0 0 {name=l165 lab=vcn}
C {lab_pin.sym} 2420 40 0 1 {name=l166 lab=vss}
T {3/0.5 x5: cascode} 2460 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 210 0 0 {name=X1 L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 180 0 1 {name=l167 lab=x1_k}
C {lab_pin.sym} 2420 240 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2380 210 0 0 {name=l169 lab=g1}
C {lab_pin.sym} 2420 210 0 1 {name=l170 lab=vbxf}
T {2.955/1 x5: 5 units 1.5 % narrower, K = 1.75 with D1} 2460 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 380 0 0 {name=Ppc L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 350 0 1 {name=l171 lab=pp_k}
C {lab_pin.sym} 2420 410 0 1 {name=l172 lab=gpp}
C {lab_pin.sym} 2380 380 0 0 {name=l173 lab=vcp}
C {lab_pin.sym} 2420 380 0 1 {name=l174 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 2460 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 550 0 0 {name=Pp L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2420 580 0 1 {name=l176 lab=pp_k}
C {lab_pin.sym} 2380 550 0 0 {name=l177 lab=gpp}
C {lab_pin.sym} 2420 550 0 1 {name=l178 lab=vdda}
T {2/0.5: gm/Id near 5, same unit as the outputs} 2460 530 0 0 0.15 0.15 {}
T {NMOS half: Pf and Y1
--------------------} 2960 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -300 0 0 {name=Pf L=1 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} 3020 -270 0 1 {name=l180 lab=dn}
C {lab_pin.sym} 2980 -300 0 0 {name=l181 lab=gp}
C {lab_pin.sym} 3020 -300 0 1 {name=l182 lab=vdda}
T {3/1 x3: 3 units, K-setting pair with Y1} 3060 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -130 0 0 {name=Nf L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -160 0 1 {name=l183 lab=vdda}
C {lab_pin.sym} 3020 -100 0 1 {name=l184 lab=gp}
C {lab_pin.sym} 2980 -130 0 0 {name=l185 lab=dn}
C {lab_pin.sym} 3020 -130 0 1 {name=l186 lab=gp}
T {20/1: follower, keeps Mn in saturation at slow_cold} 3060 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 40 0 0 {name=Ngpc L=1 W=3 nf=1 mult=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=l187 lab=gp}
C {lab_pin.sym} 3020 70 0 1 {name=l188 lab=ngp_k}
C {lab_pin.sym} 2980 40 0 0 {name=l189 lab=vcn}
C {lab_pin.sym} 3020 40 0 1 {name=l190 lab=vss}
T {3/1 x6: cascode} 3060 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 210 0 0 {name=Ngp L=8 W=3 nf=1 mult=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 180 0 1 {name=l191 lab=ngp_k}
C {lab_pin.sym} 3020 240 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2980 210 0 0 {name=l193 lab=nref}
C {lab_pin.sym} 3020 210 0 1 {name=l194 lab=vss}
T {3/8 x6: 6 uA, Nf fast enough to damp the dn loop} 3060 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 380 0 0 {name=Y1 L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 350 0 1 {name=l195 lab=vdda}
C {lab_pin.sym} 3020 410 0 1 {name=l196 lab=y1_k}
C {lab_pin.sym} 2980 380 0 0 {name=l197 lab=gp}
C {lab_pin.sym} 3020 380 0 1 {name=l198 lab=vbyf}
T {2.955/1 x5: 5 units 1.5 % narrower, K = 1.75 with Pf} 3060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 550 0 0 {name=Y1c L=0.5 W=3 nf=1 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l199 lab=y1_k}
C {lab_pin.sym} 3020 580 0 1 {name=l200 lab=gnn}
C {lab_pin.sym} 2980 550 0 0 {name=l201 lab=vcp}
C {lab_pin.sym} 3020 550 0 1 {name=l202 lab=vdda}
T {3/0.5 x5: cascode} 3060 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 720 0 0 {name=Dnc L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 1 {name=l203 lab=gnn}
C {lab_pin.sym} 3020 750 0 1 {name=l204 lab=dn_k}
C {lab_pin.sym} 2980 720 0 0 {name=l205 lab=vcn}
C {lab_pin.sym} 3020 720 0 1 {name=l206 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 3060 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 890 0 0 {name=Dn L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 860 0 1 {name=l207 lab=dn_k}
C {lab_pin.sym} 3020 920 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 2980 890 0 0 {name=l209 lab=gnn}
C {lab_pin.sym} 3020 890 0 1 {name=l210 lab=vss}
T {2.8/2: gm/Id near 5, same unit as the outputs} 3060 870 0 0 0.15 0.15 {}
T {Gain replica, PMOS half
-----------------------} 7160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -300 0 0 {name=Pra L=8 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 -330 0 1 {name=l211 lab=vdda}
C {lab_pin.sym} 7220 -270 0 1 {name=l212 lab=pra_k}
C {lab_pin.sym} 7180 -300 0 0 {name=l213 lab=iaf}
C {lab_pin.sym} 7220 -300 0 1 {name=l214 lab=vdda}
T {6/8: 1 uA, replica at one eighth of the main density} 7260 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -130 0 0 {name=Prac L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 -160 0 1 {name=l215 lab=pra_k}
C {lab_pin.sym} 7220 -100 0 1 {name=l216 lab=g1r}
C {lab_pin.sym} 7180 -130 0 0 {name=l217 lab=vcp}
C {lab_pin.sym} 7220 -130 0 1 {name=l218 lab=vdda}
T {6/1: cascode} 7260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 40 0 0 {name=D1rc L=0.5 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 10 0 1 {name=l219 lab=g1r}
C {lab_pin.sym} 7220 70 0 1 {name=l220 lab=d1r_k}
C {lab_pin.sym} 7180 40 0 0 {name=l221 lab=vcn}
C {lab_pin.sym} 7220 40 0 1 {name=l222 lab=vss}
T {3/0.5 x3: cascode} 7260 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 210 0 0 {name=D1r L=1 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 180 0 1 {name=l223 lab=d1r_k}
C {lab_pin.sym} 7220 240 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 7180 210 0 0 {name=l225 lab=g1r}
C {lab_pin.sym} 7220 210 0 1 {name=l226 lab=vss}
T {3/1 x3: same units as D1} 7260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 380 0 0 {name=Prb L=8 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 350 0 1 {name=l227 lab=vdda}
C {lab_pin.sym} 7220 410 0 1 {name=l228 lab=prb_k}
C {lab_pin.sym} 7180 380 0 0 {name=l229 lab=ib}
C {lab_pin.sym} 7220 380 0 1 {name=l230 lab=vdda}
T {6/8: 2 uA, sets the replica ratio IB/IA} 7260 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 550 0 0 {name=Prbc L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 520 0 1 {name=l231 lab=prb_k}
C {lab_pin.sym} 7220 580 0 1 {name=l232 lab=xr}
C {lab_pin.sym} 7180 550 0 0 {name=l233 lab=vcp}
C {lab_pin.sym} 7220 550 0 1 {name=l234 lab=vdda}
T {6/1: short, keeps its pole above 1 GHz} 7260 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 720 0 0 {name=X1r L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 690 0 1 {name=l235 lab=xr}
C {lab_pin.sym} 7220 750 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 7180 720 0 0 {name=l237 lab=g1r}
C {lab_pin.sym} 7220 720 0 1 {name=l238 lab=vbx}
T {2.955/1 x5: same units as X1, body driven by the loop} 7260 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 890 0 0 {name=Ccx model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 860 0 1 {name=l239 lab=xr}
C {lab_pin.sym} 7200 920 0 1 {name=l240 lab=vss}
T {30x30: 1.8 pF, dominant pole of the body loop} 7240 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 1060 0 0 {name=Plx L=8 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 1030 0 1 {name=l241 lab=vdda}
C {lab_pin.sym} 7220 1090 0 1 {name=l242 lab=lx}
C {lab_pin.sym} 7180 1060 0 0 {name=l243 lab=iaf}
C {lab_pin.sym} 7220 1060 0 1 {name=l244 lab=vdda}
T {6/8 x2: caps the body current if the loop saturates} 7260 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 1230 0 0 {name=Nbx L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 1200 0 1 {name=l245 lab=lx}
C {lab_pin.sym} 7220 1260 0 1 {name=l246 lab=vbx}
C {lab_pin.sym} 7180 1230 0 0 {name=l247 lab=xr}
C {lab_pin.sym} 7220 1230 0 1 {name=l248 lab=vss}
T {4/1: sets the body from the replica error} 7260 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 7200 1400 0 0 {name=Rbx W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7200 1370 0 1 {name=l249 lab=vbx}
C {lab_pin.sym} 7200 1430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 7180 1400 0 0 {name=l251 lab=vss}
T {0.35/110: 100 kOhm, holds the body within mV of the rail} 7240 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 7200 1570 0 0 {name=Rfx W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7200 1540 0 1 {name=l252 lab=vbx}
C {lab_pin.sym} 7200 1600 0 1 {name=l253 lab=vbxf}
C {lab_pin.sym} 7180 1570 0 0 {name=l254 lab=vss}
T {0.35/1600: 40 kHz pole} 7240 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 1740 0 0 {name=Cfx model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 1710 0 1 {name=l255 lab=vbxf}
C {lab_pin.sym} 7200 1770 0 1 {name=l256 lab=vss}
T {35x35: 40 kHz pole} 7240 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 1910 0 0 {name=Sfx L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 1880 0 1 {name=l257 lab=vbxf}
C {lab_pin.sym} 7220 1940 0 1 {name=l258 lab=vbx}
C {lab_pin.sym} 7180 1910 0 0 {name=l259 lab=hold}
C {lab_pin.sym} 7220 1910 0 1 {name=l260 lab=vss}
T {1/0.5: minimum size, shorts the filter resistor while hold} 7260 1890 0 0 0.15 0.15 {}
T {Gain replica, NMOS half
-----------------------} 7760 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 -300 0 0 {name=Nrac L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 -330 0 1 {name=l261 lab=gpr}
C {lab_pin.sym} 7820 -270 0 1 {name=l262 lab=nra_k}
C {lab_pin.sym} 7780 -300 0 0 {name=l263 lab=vcn}
C {lab_pin.sym} 7820 -300 0 1 {name=l264 lab=vss}
T {3/1: cascode} 7860 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 -130 0 0 {name=Nra L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 -160 0 1 {name=l265 lab=nra_k}
C {lab_pin.sym} 7820 -100 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 7780 -130 0 0 {name=l267 lab=nref}
C {lab_pin.sym} 7820 -130 0 1 {name=l268 lab=vss}
T {3/8: 1 uA, replica at one eighth of the main density} 7860 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 40 0 0 {name=Pfr L=1 W=3 nf=1 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 10 0 1 {name=l269 lab=vdda}
C {lab_pin.sym} 7820 70 0 1 {name=l270 lab=gpr}
C {lab_pin.sym} 7780 40 0 0 {name=l271 lab=gpr}
C {lab_pin.sym} 7820 40 0 1 {name=l272 lab=vdda}
T {3/1 x3: same units as Pf} 7860 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 210 0 0 {name=Nrbc L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 180 0 1 {name=l273 lab=yr}
C {lab_pin.sym} 7820 240 0 1 {name=l274 lab=nrb_k}
C {lab_pin.sym} 7780 210 0 0 {name=l275 lab=vcn}
C {lab_pin.sym} 7820 210 0 1 {name=l276 lab=vss}
T {3/1: cascode} 7860 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 380 0 0 {name=Nrb L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 350 0 1 {name=l277 lab=nrb_k}
C {lab_pin.sym} 7820 410 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 7780 380 0 0 {name=l279 lab=nb}
C {lab_pin.sym} 7820 380 0 1 {name=l280 lab=vss}
T {3/8: 2 uA, sets the replica ratio IB/IA} 7860 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 550 0 0 {name=Y1r L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 520 0 1 {name=l281 lab=vdda}
C {lab_pin.sym} 7820 580 0 1 {name=l282 lab=yr}
C {lab_pin.sym} 7780 550 0 0 {name=l283 lab=gpr}
C {lab_pin.sym} 7820 550 0 1 {name=l284 lab=vby}
T {2.955/1 x5: same units as Y1, body driven by the loop} 7860 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7800 720 0 0 {name=Ccy model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 7800 690 0 1 {name=l285 lab=yr}
C {lab_pin.sym} 7800 750 0 1 {name=l286 lab=vdda}
T {30x30: 1.8 pF, dominant pole of the body loop} 7840 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 890 0 0 {name=Nly L=8 W=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 860 0 1 {name=l287 lab=ly}
C {lab_pin.sym} 7820 920 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 7780 890 0 0 {name=l289 lab=nref}
C {lab_pin.sym} 7820 890 0 1 {name=l290 lab=vss}
T {3/8 x2: caps the body current if the loop saturates} 7860 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 1060 0 0 {name=Pby L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 1030 0 1 {name=l291 lab=vby}
C {lab_pin.sym} 7820 1090 0 1 {name=l292 lab=ly}
C {lab_pin.sym} 7780 1060 0 0 {name=l293 lab=yr}
C {lab_pin.sym} 7820 1060 0 1 {name=l294 lab=vdda}
T {8/1: sets the body from the replica error} 7860 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 7800 1230 0 0 {name=Rby W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7800 1200 0 1 {name=l295 lab=vby}
C {lab_pin.sym} 7800 1260 0 1 {name=l296 lab=vdda}
C {lab_pin.sym} 7780 1230 0 0 {name=l297 lab=vss}
T {0.35/110: 100 kOhm, holds the body within mV of the rail} 7840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 7800 1400 0 0 {name=Rfy W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7800 1370 0 1 {name=l298 lab=vby}
C {lab_pin.sym} 7800 1430 0 1 {name=l299 lab=vbyf}
C {lab_pin.sym} 7780 1400 0 0 {name=l300 lab=vss}
T {0.35/1600: 40 kHz pole} 7840 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7800 1570 0 0 {name=Cfy model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 7800 1540 0 1 {name=l301 lab=vbyf}
C {lab_pin.sym} 7800 1600 0 1 {name=l302 lab=vdda}
T {35x35: 40 kHz pole} 7840 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 1740 0 0 {name=Sfy L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 1710 0 1 {name=l303 lab=vby}
C {lab_pin.sym} 7820 1770 0 1 {name=l304 lab=vbyf}
C {lab_pin.sym} 7780 1740 0 0 {name=l305 lab=holdb}
C {lab_pin.sym} 7820 1740 0 1 {name=l306 lab=vdda}
T {1/0.5: minimum size, shorts the filter resistor while hold} 7860 1720 0 0 0.15 0.15 {}
T {Output o1
---------} 3560 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -300 0 0 {name=Po1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l307 lab=vdda}
C {lab_pin.sym} 3620 -270 0 1 {name=l308 lab=po1}
C {lab_pin.sym} 3580 -300 0 0 {name=l309 lab=gpp}
C {lab_pin.sym} 3620 -300 0 1 {name=l310 lab=vdda}
T {2/0.5: gm/Id near 5 at 13 uA, PMOS flicker is low} 3660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -130 0 0 {name=Poc1 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -160 0 1 {name=l311 lab=po1}
C {lab_pin.sym} 3620 -100 0 1 {name=l312 lab=o1}
C {lab_pin.sym} 3580 -130 0 0 {name=l313 lab=vcp}
C {lab_pin.sym} 3620 -130 0 1 {name=l314 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 3660 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 40 0 0 {name=Noc1 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 10 0 1 {name=l315 lab=o1}
C {lab_pin.sym} 3620 70 0 1 {name=l316 lab=no1}
C {lab_pin.sym} 3580 40 0 0 {name=l317 lab=vcn}
C {lab_pin.sym} 3620 40 0 1 {name=l318 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 3660 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 210 0 0 {name=No1 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 180 0 1 {name=l319 lab=no1}
C {lab_pin.sym} 3620 240 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 3580 210 0 0 {name=l321 lab=gnn}
C {lab_pin.sym} 3620 210 0 1 {name=l322 lab=vss}
T {2.8/2: gm/Id near 5 at 13 uA, L = 2 for flicker} 3660 190 0 0 0.15 0.15 {}
T {Output o2
---------} 4160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -300 0 0 {name=Po2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=l323 lab=vdda}
C {lab_pin.sym} 4220 -270 0 1 {name=l324 lab=po2}
C {lab_pin.sym} 4180 -300 0 0 {name=l325 lab=gpp}
C {lab_pin.sym} 4220 -300 0 1 {name=l326 lab=vdda}
T {2/0.5: gm/Id near 5 at 13 uA, PMOS flicker is low} 4260 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -130 0 0 {name=Poc2 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -160 0 1 {name=l327 lab=po2}
C {lab_pin.sym} 4220 -100 0 1 {name=l328 lab=o2}
C {lab_pin.sym} 4180 -130 0 0 {name=l329 lab=vcp}
C {lab_pin.sym} 4220 -130 0 1 {name=l330 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 4260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 40 0 0 {name=Noc2 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 10 0 1 {name=l331 lab=o2}
C {lab_pin.sym} 4220 70 0 1 {name=l332 lab=no2}
C {lab_pin.sym} 4180 40 0 0 {name=l333 lab=vcn}
C {lab_pin.sym} 4220 40 0 1 {name=l334 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 4260 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 210 0 0 {name=No2 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 180 0 1 {name=l335 lab=no2}
C {lab_pin.sym} 4220 240 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 4180 210 0 0 {name=l337 lab=gnn}
C {lab_pin.sym} 4220 210 0 1 {name=l338 lab=vss}
T {2.8/2: gm/Id near 5 at 13 uA, L = 2 for flicker} 4260 190 0 0 0.15 0.15 {}
T {Output o3
---------} 4760 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -300 0 0 {name=Po3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=l339 lab=vdda}
C {lab_pin.sym} 4820 -270 0 1 {name=l340 lab=po3}
C {lab_pin.sym} 4780 -300 0 0 {name=l341 lab=gpp}
C {lab_pin.sym} 4820 -300 0 1 {name=l342 lab=vdda}
T {2/0.5: gm/Id near 5 at 13 uA, PMOS flicker is low} 4860 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -130 0 0 {name=Poc3 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -160 0 1 {name=l343 lab=po3}
C {lab_pin.sym} 4820 -100 0 1 {name=l344 lab=o3}
C {lab_pin.sym} 4780 -130 0 0 {name=l345 lab=vcp}
C {lab_pin.sym} 4820 -130 0 1 {name=l346 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 4860 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 40 0 0 {name=Noc3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 10 0 1 {name=l347 lab=o3}
C {lab_pin.sym} 4820 70 0 1 {name=l348 lab=no3}
C {lab_pin.sym} 4780 40 0 0 {name=l349 lab=vcn}
C {lab_pin.sym} 4820 40 0 1 {name=l350 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 4860 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 210 0 0 {name=No3 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 180 0 1 {name=l351 lab=no3}
C {lab_pin.sym} 4820 240 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 4780 210 0 0 {name=l353 lab=gnn}
C {lab_pin.sym} 4820 210 0 1 {name=l354 lab=vss}
T {2.8/2: gm/Id near 5 at 13 uA, L = 2 for flicker} 4860 190 0 0 0.15 0.15 {}
T {Output o4
---------} 5360 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -300 0 0 {name=Po4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=l355 lab=vdda}
C {lab_pin.sym} 5420 -270 0 1 {name=l356 lab=po4}
C {lab_pin.sym} 5380 -300 0 0 {name=l357 lab=gpp}
C {lab_pin.sym} 5420 -300 0 1 {name=l358 lab=vdda}
T {2/0.5: gm/Id near 5 at 13 uA, PMOS flicker is low} 5460 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -130 0 0 {name=Poc4 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -160 0 1 {name=l359 lab=po4}
C {lab_pin.sym} 5420 -100 0 1 {name=l360 lab=o4}
C {lab_pin.sym} 5380 -130 0 0 {name=l361 lab=vcp}
C {lab_pin.sym} 5420 -130 0 1 {name=l362 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 5460 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 40 0 0 {name=Noc4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 10 0 1 {name=l363 lab=o4}
C {lab_pin.sym} 5420 70 0 1 {name=l364 lab=no4}
C {lab_pin.sym} 5380 40 0 0 {name=l365 lab=vcn}
C {lab_pin.sym} 5420 40 0 1 {name=l366 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 5460 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 210 0 0 {name=No4 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 180 0 1 {name=l367 lab=no4}
C {lab_pin.sym} 5420 240 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 5380 210 0 0 {name=l369 lab=gnn}
C {lab_pin.sym} 5420 210 0 1 {name=l370 lab=vss}
T {2.8/2: gm/Id near 5 at 13 uA, L = 2 for flicker} 5460 190 0 0 0.15 0.15 {}
T {Output o5
---------} 5960 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -300 0 0 {name=Po5 L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -330 0 1 {name=l371 lab=vdda}
C {lab_pin.sym} 6020 -270 0 1 {name=l372 lab=po5}
C {lab_pin.sym} 5980 -300 0 0 {name=l373 lab=gp}
C {lab_pin.sym} 6020 -300 0 1 {name=l374 lab=vbyf}
T {2.955/1 x5: same units as Y1} 6060 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -130 0 0 {name=Poc5 L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -160 0 1 {name=l375 lab=po5}
C {lab_pin.sym} 6020 -100 0 1 {name=l376 lab=o5}
C {lab_pin.sym} 5980 -130 0 0 {name=l377 lab=vcp}
C {lab_pin.sym} 6020 -130 0 1 {name=l378 lab=vdda}
T {16/0.5: short, keeps its pole above 1 GHz} 6060 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 40 0 0 {name=Noc5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 10 0 1 {name=l379 lab=o5}
C {lab_pin.sym} 6020 70 0 1 {name=l380 lab=no5}
C {lab_pin.sym} 5980 40 0 0 {name=l381 lab=vcn}
C {lab_pin.sym} 6020 40 0 1 {name=l382 lab=vss}
T {8/0.5: short, keeps its pole above 1 GHz} 6060 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 210 0 0 {name=No5 L=1 W=2.955 nf=1 mult=5 ad=0.8569 as=0.8569 pd=6.49 ps=6.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 180 0 1 {name=l383 lab=no5}
C {lab_pin.sym} 6020 240 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 5980 210 0 0 {name=l385 lab=g1}
C {lab_pin.sym} 6020 210 0 1 {name=l386 lab=vbxf}
T {2.955/1 x5: same units as X1} 6060 190 0 0 0.15 0.15 {}
T {Capacitors and wells
--------------------} 6560 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -300 0 0 {name=Cr model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -330 0 1 {name=l387 lab=r}
C {lab_pin.sym} 6600 -270 0 1 {name=l388 lab=vss}
T {39x39: 3 pF, holds r still above 1 MHz} 6640 -320 0 0 0.15 0.15 {}
