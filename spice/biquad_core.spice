* ==========================================================================
* biquad_core.spice  --  analog core of the self-calibrating biquad
* ==========================================================================

.subckt biquad_core vdda vddd vss vcm iref iin fb lp bp hp rst_n strobe sample decision
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31

* ---------------------------------------------------------------- reset to vdda levels
* hold is high while rst_n is low: it bypasses the bias filters and holds
* C1 and C2 at vcm, so the filter starts from its final DC state.
xlsr vdda vddd vss rst_n run hold ls

* ---------------------------------------------------------------- bias
xbias vdda vss hold iref ibd1 ibd2 ibr1 ibr2 ia ib bias

* ---------------------------------------------------------------- conveyors
* Their Z- outputs return to fb, the loop's break point.
xdocc1 vdda vss hold ibd1 n1 x1 lp fb docc
xdocc2 vdda vss hold ibd2 y2 x2 hp fb docc

* ---------------------------------------------------------------- current amplifier
xmocca vdda vss hold vcm ia ib iin n1 n2 bp cp cn mocca

* ---------------------------------------------------------------- trim strings
* R1 on x1, R2 from n2 with its tap on y2, and the comparator loads on cp
* and cn, all on one code.
xtrim vdda vddd vss vcm x1 n2 y2 cp cpt cn cnt
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ trim

* ---------------------------------------------------------------- lock phase
* The lag from cpt to cpl follows R_X2 C2, the tap poles on cpt and cnt are
* trimmed like the filter's own tap pole.
xlagp vdda vss ibr1 cpt cpl lag
xlagn vdda vss ibr2 cnt cnl lag

* ---------------------------------------------------------------- comparator
xcmp vdda vddd vss vcm strobe sample cpl cnl decision comparator

* ---------------------------------------------------------------- C1 and C2
xc1a n1 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ 4 x 4 pF, 16 pF for f0 at 10 kOhm
xc1b n1 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ bottom plate on vss
xc1c n1 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ same unit
xc1d n1 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ same unit
xc2a x2 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ same units as C1
xc2b x2 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ bottom plate on vss
xc2c x2 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ same unit
xc2d x2 vss sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1  $ same unit

* ---------------------------------------------------------------- reset hold of C1 and C2
xmh1n n1 hold vcm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ 16 pF in about 0.1 us
xmh1p n1 run  vcm vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1  $ on at slow_cold where the NMOS is weak
xmh2n x2 hold vcm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ as xmh1n
xmh2p x2 run  vcm vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1  $ as xmh1p

* ---------------------------------------------------------------- tap poles
xchp  y2  vss sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1      $ 3 pF against C2, phase margin of the high-pass loop
xccpt cpt vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1      $ lock-phase share of the tap pole; 32 and 40 um end the search at codes 15 and 12 at tt
xccnt cnt vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1      $ as xccpt

* ---------------------------------------------------------------- output loads
xrlp lp vcm vss sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1  $ 20 kOhm, 200 mV peak at 10 uA
xrbp bp vcm vss sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1  $ as xrlp
xrhp hp vcm vss sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1  $ as xrlp

* ---------------------------------------------------------------- wiring between blocks
cwiin iin vss 20f
cwfb  fb  vss 20f
cwn1  n1  vss 30f
cwx1  x1  vss 20f
cwn2  n2  vss 20f
cwy2  y2  vss 20f
cwx2  x2  vss 20f
cwcp  cp  vss 15f
cwcn  cn  vss 15f
cwcpt cpt vss 10f
cwcnt cnt vss 10f
cwcpl cpl vss 10f
cwcnl cnl vss 10f
cwh   hold vss 30f
cwr   run  vss 30f

.ends biquad_core
