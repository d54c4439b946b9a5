v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------
comp.sch -- double-sampled StrongARM comparator
-----------------------------------------------} -600 -760 0 0 0.4 0.4 {}
C {iopin.sym} -560 -640 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -610 0 0 {name=p2 lab=vddd}
C {iopin.sym} -560 -580 0 0 {name=p3 lab=vss}
C {iopin.sym} -560 -550 0 0 {name=p4 lab=vcm}
C {ipin.sym} -560 -520 0 0 {name=p5 lab=clk}
C {ipin.sym} -560 -490 0 0 {name=p6 lab=sample}
C {ipin.sym} -560 -460 0 0 {name=p7 lab=inp}
C {ipin.sym} -560 -430 0 0 {name=p8 lab=inn}
C {opin.sym} -560 -400 0 0 {name=p9 lab=out}
T {StrongARM latch} -560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -480 -280 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -460 -310 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -460 -250 0 1 {name=l2 lab=on}
C {lab_pin.sym} -500 -280 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -460 -280 0 1 {name=l4 lab=vdda}
T {0.42/4: slow on/op precharge spreads the reset kick} -420 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -280 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -310 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -180 -250 0 1 {name=l6 lab=op}
C {lab_pin.sym} -220 -280 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -180 -280 0 1 {name=l8 lab=vdda}
T {0.42/4: precharge, as M1} -140 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -280 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -310 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 100 -250 0 1 {name=l10 lab=on}
C {lab_pin.sym} 60 -280 0 0 {name=l11 lab=op}
C {lab_pin.sym} 100 -280 0 1 {name=l12 lab=vdda}
T {2/0.5: latch PMOS, small load on on/op} 140 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -280 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -310 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 380 -250 0 1 {name=l14 lab=op}
C {lab_pin.sym} 340 -280 0 0 {name=l15 lab=on}
C {lab_pin.sym} 380 -280 0 1 {name=l16 lab=vdda}
T {2/0.5: latch PMOS, as M3} 420 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -120 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l17 lab=on}
C {lab_pin.sym} 60 -120 0 0 {name=l18 lab=op}
C {lab_pin.sym} 100 -90 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 100 -120 0 1 {name=l20 lab=vss}
T {2/0.5: latch NMOS, adds under 1 mV of offset} 140 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -120 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 1 {name=l21 lab=op}
C {lab_pin.sym} 340 -120 0 0 {name=l22 lab=on}
C {lab_pin.sym} 380 -90 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 380 -120 0 1 {name=l24 lab=vss}
T {2/0.5: latch NMOS, as M5} 420 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -480 -80 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -460 -110 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -460 -50 0 1 {name=l26 lab=xp}
C {lab_pin.sym} -500 -80 0 0 {name=l27 lab=clk}
C {lab_pin.sym} -460 -80 0 1 {name=l28 lab=vdda}
T {0.42/8: weak xp precharge, slow rise spreads kickback} -420 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -80 0 0 {name=M8 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -180 -50 0 1 {name=l30 lab=xn}
C {lab_pin.sym} -220 -80 0 0 {name=l31 lab=clk}
C {lab_pin.sym} -180 -80 0 1 {name=l32 lab=vdda}
T {0.42/8: xn precharge, as M7} -140 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 40 0 0 {name=M9 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 10 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 60 40 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 100 70 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 100 40 0 1 {name=l36 lab=vss}
T {20/2: input pair, 40 um2 for 1.9 mV sigma at its gates} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 40 0 0 {name=M10 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 10 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 340 40 0 0 {name=l38 lab=an}
C {lab_pin.sym} 380 70 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 380 40 0 1 {name=l40 lab=vss}
T {20/2: input pair, as M9} 420 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 200 0 0 {name=M11 L=1 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 200 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 240 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 240 200 0 1 {name=l44 lab=vss}
T {0.7/1: weak tail, slow turn-on halves kickback} 280 210 0 0 0.15 0.15 {}
T {Output inverters and NOR latch (vdda)} 700 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -280 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -310 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 760 -250 0 1 {name=l46 lab=a}
C {lab_pin.sym} 720 -280 0 0 {name=l47 lab=on}
C {lab_pin.sym} 760 -280 0 1 {name=l48 lab=vdda}
T {0.42/1: equal light load on on and op} 800 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -160 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 1 {name=l49 lab=a}
C {lab_pin.sym} 720 -160 0 0 {name=l50 lab=on}
C {lab_pin.sym} 760 -130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 760 -160 0 1 {name=l52 lab=vss}
T {0.42/1: inverter, as M12} 800 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -280 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -310 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1040 -250 0 1 {name=l54 lab=b}
C {lab_pin.sym} 1000 -280 0 0 {name=l55 lab=op}
C {lab_pin.sym} 1040 -280 0 1 {name=l56 lab=vdda}
T {0.42/1: inverter, as M12} 1080 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -160 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 1 {name=l57 lab=b}
C {lab_pin.sym} 1000 -160 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1040 -130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1040 -160 0 1 {name=l60 lab=vss}
T {0.42/1: inverter, as M12} 1080 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 0 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 760 30 0 1 {name=l62 lab=stack_a}
C {lab_pin.sym} 720 0 0 0 {name=l63 lab=a}
C {lab_pin.sym} 760 0 0 1 {name=l64 lab=vdda}
T {2/0.5: NOR stack, twice the NMOS strength} 800 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 100 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l65 lab=stack_a}
C {lab_pin.sym} 760 130 0 1 {name=l66 lab=qb}
C {lab_pin.sym} 720 100 0 0 {name=l67 lab=q}
C {lab_pin.sym} 760 100 0 1 {name=l68 lab=vdda}
T {2/0.5: NOR stack, as M16} 800 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 240 0 0 {name=M18 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 210 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 720 240 0 0 {name=l70 lab=a}
C {lab_pin.sym} 760 270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 760 240 0 1 {name=l72 lab=vss}
T {0.5/0.5: NOR pull-down, minimum} 800 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 360 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 330 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 720 360 0 0 {name=l74 lab=q}
C {lab_pin.sym} 760 390 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 760 360 0 1 {name=l76 lab=vss}
T {0.5/0.5: NOR pull-down, minimum} 800 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1040 30 0 1 {name=l78 lab=stack_b}
C {lab_pin.sym} 1000 0 0 0 {name=l79 lab=b}
C {lab_pin.sym} 1040 0 0 1 {name=l80 lab=vdda}
T {2/0.5: NOR stack, as M16} 1080 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 100 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l81 lab=stack_b}
C {lab_pin.sym} 1040 130 0 1 {name=l82 lab=q}
C {lab_pin.sym} 1000 100 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 1040 100 0 1 {name=l84 lab=vdda}
T {2/0.5: NOR stack, as M16} 1080 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 240 0 0 {name=M22 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1000 240 0 0 {name=l86 lab=b}
C {lab_pin.sym} 1040 270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1040 240 0 1 {name=l88 lab=vss}
T {0.5/0.5: NOR pull-down, minimum} 1080 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 360 0 0 {name=M23 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 1 {name=l89 lab=q}
C {lab_pin.sym} 1000 360 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1040 390 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1040 360 0 1 {name=l92 lab=vss}
T {0.5/0.5: NOR pull-down, minimum} 1080 370 0 0 0.15 0.15 {}
T {Output inverter (vddd)} 1340 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -280 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 -310 0 1 {name=l93 lab=vddd}
C {lab_pin.sym} 1400 -250 0 1 {name=l94 lab=out}
C {lab_pin.sym} 1360 -280 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 1400 -280 0 1 {name=l96 lab=vddd}
T {2/0.5: thick oxide takes the vdda-level gate} 1440 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -160 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 -190 0 1 {name=l97 lab=out}
C {lab_pin.sym} 1360 -160 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1400 -130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1400 -160 0 1 {name=l100 lab=vss}
T {1/0.5: thick oxide, as M24} 1440 -150 0 0 0.15 0.15 {}
T {Wire capacitance estimates} -560 480 0 0 0.25 0.25 {}
C {capa.sym} -520 580 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} -520 550 0 1 {name=l101 lab=tail}
C {lab_pin.sym} -520 610 0 1 {name=l102 lab=vss}
C {capa.sym} -380 580 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} -380 550 0 1 {name=l103 lab=xp}
C {lab_pin.sym} -380 610 0 1 {name=l104 lab=vss}
C {capa.sym} -240 580 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} -240 550 0 1 {name=l105 lab=xn}
C {lab_pin.sym} -240 610 0 1 {name=l106 lab=vss}
C {capa.sym} -100 580 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} -100 550 0 1 {name=l107 lab=on}
C {lab_pin.sym} -100 610 0 1 {name=l108 lab=vss}
C {capa.sym} 40 580 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 40 550 0 1 {name=l109 lab=op}
C {lab_pin.sym} 40 610 0 1 {name=l110 lab=vss}
C {capa.sym} 180 580 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 180 550 0 1 {name=l111 lab=a}
C {lab_pin.sym} 180 610 0 1 {name=l112 lab=vss}
C {capa.sym} 320 580 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 320 550 0 1 {name=l113 lab=b}
C {lab_pin.sym} 320 610 0 1 {name=l114 lab=vss}
C {capa.sym} 460 580 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 460 550 0 1 {name=l115 lab=q}
C {lab_pin.sym} 460 610 0 1 {name=l116 lab=vss}
C {capa.sym} 600 580 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 600 550 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 600 610 0 1 {name=l118 lab=vss}
T {Sampling front end} -1560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1520 -260 0 0 {name=Csp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -1520 -290 0 1 {name=lf1 lab=ap}
C {lab_pin.sym} -1520 -230 0 1 {name=lf2 lab=inp}
T {22x22: 1 pF sampling cap, bottom plate on inp} -1480 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1240 -260 0 0 {name=Csn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -1240 -290 0 1 {name=lf3 lab=an}
C {lab_pin.sym} -1240 -230 0 1 {name=lf4 lab=inn}
T {22x22: as Csp} -1200 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -260 0 0 {name=Cdp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -960 -290 0 1 {name=lf5 lab=dp}
C {lab_pin.sym} -960 -230 0 1 {name=lf6 lab=inp}
T {22x22: dummy, equal to Csp} -920 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 -260 0 0 {name=Cdn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -680 -290 0 1 {name=lf7 lab=dn}
C {lab_pin.sym} -680 -230 0 1 {name=lf8 lab=inn}
T {22x22: dummy, as Cdp} -640 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1540 -80 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1520 -110 0 1 {name=lf9 lab=ap}
C {lab_pin.sym} -1560 -80 0 0 {name=lf10 lab=sample}
C {lab_pin.sym} -1520 -50 0 1 {name=lf11 lab=vcm}
C {lab_pin.sym} -1520 -80 0 1 {name=lf12 lab=vcm}
T {4/0.5, body at vcm: 1.6 kOhm at ss, -40 C, 3.0 V, so 1.6 ns with Csp} -1480 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1260 -80 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1240 -110 0 1 {name=lf13 lab=an}
C {lab_pin.sym} -1280 -80 0 0 {name=lf14 lab=sample}
C {lab_pin.sym} -1240 -50 0 1 {name=lf15 lab=vcm}
C {lab_pin.sym} -1240 -80 0 1 {name=lf16 lab=vcm}
T {4/0.5: reset switch, as M26} -1200 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -980 -80 0 0 {name=M28 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -960 -110 0 1 {name=lf17 lab=dp}
C {lab_pin.sym} -1000 -80 0 0 {name=lf18 lab=sampleb}
C {lab_pin.sym} -960 -50 0 1 {name=lf19 lab=vcm}
C {lab_pin.sym} -960 -80 0 1 {name=lf20 lab=vcm}
T {4/0.5: dummy switch, as M26} -920 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -80 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 -110 0 1 {name=lf21 lab=dn}
C {lab_pin.sym} -720 -80 0 0 {name=lf22 lab=sampleb}
C {lab_pin.sym} -680 -50 0 1 {name=lf23 lab=vcm}
C {lab_pin.sym} -680 -80 0 1 {name=lf24 lab=vcm}
T {4/0.5: dummy switch, as M26} -640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -980 80 0 0 {name=M30 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -960 50 0 1 {name=lf25 lab=vdda}
C {lab_pin.sym} -1000 80 0 0 {name=lf26 lab=dp}
C {lab_pin.sym} -960 110 0 1 {name=lf27 lab=vdda}
C {lab_pin.sym} -960 80 0 1 {name=lf28 lab=vss}
T {20/2: gate load equal to M9 in reset} -920 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 80 0 0 {name=M31 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 50 0 1 {name=lf29 lab=vdda}
C {lab_pin.sym} -720 80 0 0 {name=lf30 lab=dn}
C {lab_pin.sym} -680 110 0 1 {name=lf31 lab=vdda}
C {lab_pin.sym} -680 80 0 1 {name=lf32 lab=vss}
T {20/2: gate load equal to M10} -640 90 0 0 0.15 0.15 {}
T {The dummy switch closes one inverter delay after the reset switch opens,} -1560 180 0 0 0.15 0.15 {}
T {so its charge kick reaches cp only after the sampling instant.} -1560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1540 280 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1520 250 0 1 {name=lf33 lab=vdda}
C {lab_pin.sym} -1560 280 0 0 {name=lf34 lab=sample}
C {lab_pin.sym} -1520 310 0 1 {name=lf35 lab=sampleb}
C {lab_pin.sym} -1520 280 0 1 {name=lf36 lab=vdda}
T {0.42/0.5: dummy gate driver} -1480 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1540 400 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1520 370 0 1 {name=lf37 lab=sampleb}
C {lab_pin.sym} -1560 400 0 0 {name=lf38 lab=sample}
C {lab_pin.sym} -1520 430 0 1 {name=lf39 lab=vss}
C {lab_pin.sym} -1520 400 0 1 {name=lf40 lab=vss}
T {0.42/0.5: as M32} -1480 410 0 0 0.15 0.15 {}
T {Isolated p-well of M26 to M29} -1200 260 0 0 0.25 0.25 {}
C {capa.sym} -1160 360 0 0 {name=Cpw m=1 value=75f}
C {lab_pin.sym} -1160 390 0 1 {name=lf41 lab=vcm}
C {lab_pin.sym} -1160 330 0 1 {name=lf42 lab=vdda}
T {p-well 12x5 um to deep N-well at 1.65 V reverse, from the kit pw2dn diode} -1120 370 0 0 0.15 0.15 {}
T {The diode model itself draws uA from vcm and stalls the transient, so its capacitance stands in.} -1120 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} -900 360 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=144 perim=50 spiceprefix=X}
C {lab_pin.sym} -900 390 0 1 {name=lf43 lab=vss}
C {lab_pin.sym} -900 330 0 1 {name=lf44 lab=vdda}
T {deep N-well 16x9 um to substrate} -860 370 0 0 0.15 0.15 {}
C {capa.sym} 740 580 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 740 550 0 1 {name=lf45 lab=ap}
C {lab_pin.sym} 740 610 0 1 {name=lf46 lab=vss}
C {capa.sym} 880 580 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 880 550 0 1 {name=lf47 lab=an}
C {lab_pin.sym} 880 610 0 1 {name=lf48 lab=vss}
C {capa.sym} 1020 580 0 0 {name=Cw12 m=1 value=5f}
C {lab_pin.sym} 1020 550 0 1 {name=lf49 lab=dp}
C {lab_pin.sym} 1020 610 0 1 {name=lf50 lab=vss}
C {capa.sym} 1160 580 0 0 {name=Cw13 m=1 value=5f}
C {lab_pin.sym} 1160 550 0 1 {name=lf51 lab=dn}
C {lab_pin.sym} 1160 610 0 1 {name=lf52 lab=vss}
C {capa.sym} 1300 580 0 0 {name=Cw14 m=1 value=20f}
C {lab_pin.sym} 1300 550 0 1 {name=lf53 lab=inp}
C {lab_pin.sym} 1300 610 0 1 {name=lf54 lab=vss}
C {capa.sym} 1440 580 0 0 {name=Cw15 m=1 value=20f}
C {lab_pin.sym} 1440 550 0 1 {name=lf55 lab=inn}
C {lab_pin.sym} 1440 610 0 1 {name=lf56 lab=vss}
C {capa.sym} 1580 580 0 0 {name=Cw16 m=1 value=5f}
C {lab_pin.sym} 1580 550 0 1 {name=lf57 lab=sample}
C {lab_pin.sym} 1580 610 0 1 {name=lf58 lab=vss}
C {capa.sym} 1720 580 0 0 {name=Cw17 m=1 value=3f}
C {lab_pin.sym} 1720 550 0 1 {name=lf59 lab=sampleb}
C {lab_pin.sym} 1720 610 0 1 {name=lf60 lab=vss}
