ac: untrimmed AC response of the biquad
* ==========================================================================
* ac.sp  --  band-pass f0 and Q at the untrimmed code
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/docc.spice
.include ../build/xschem/mocca.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/ls.spice
.include ../build/xschem/comp.spice
.include ../build/xschem/trim_r1.spice
.include ../build/xschem/trim_r2.spice
.include ../build/xschem/trim_rc.spice
.include ../build/xschem/lag.spice
.include ../spice/trim.spice
.include ../spice/comparator.spice
.include ../spice/biquad_core.spice
.include ../spice/biquad.spice

.param vdd=3.3 vdd_logic=1.8
.param code=14

* ---------------------------------------------------------------- supplies and references
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vdd_logic}
vvcm  vcm_src 0 dc 1.65
rvcm  vcm_src vcm 10
iiref vdda iref dc 10u
rirefsh iref 0 10meg
cirefsh iref 0 1p

* ---------------------------------------------------------------- sensor source
itone 0 iin dc 0 ac 1
rtone iin vcm 1meg
ctone iin 0 2p

* ---------------------------------------------------------------- trim code
vsel0 sel0 0 dc {0 == code ? vdd_logic : 0}
vsel1 sel1 0 dc {1 == code ? vdd_logic : 0}
vsel2 sel2 0 dc {2 == code ? vdd_logic : 0}
vsel3 sel3 0 dc {3 == code ? vdd_logic : 0}
vsel4 sel4 0 dc {4 == code ? vdd_logic : 0}
vsel5 sel5 0 dc {5 == code ? vdd_logic : 0}
vsel6 sel6 0 dc {6 == code ? vdd_logic : 0}
vsel7 sel7 0 dc {7 == code ? vdd_logic : 0}
vsel8 sel8 0 dc {8 == code ? vdd_logic : 0}
vsel9 sel9 0 dc {9 == code ? vdd_logic : 0}
vsel10 sel10 0 dc {10 == code ? vdd_logic : 0}
vsel11 sel11 0 dc {11 == code ? vdd_logic : 0}
vsel12 sel12 0 dc {12 == code ? vdd_logic : 0}
vsel13 sel13 0 dc {13 == code ? vdd_logic : 0}
vsel14 sel14 0 dc {14 == code ? vdd_logic : 0}
vsel15 sel15 0 dc {15 == code ? vdd_logic : 0}
vsel16 sel16 0 dc {16 == code ? vdd_logic : 0}
vsel17 sel17 0 dc {17 == code ? vdd_logic : 0}
vsel18 sel18 0 dc {18 == code ? vdd_logic : 0}
vsel19 sel19 0 dc {19 == code ? vdd_logic : 0}
vsel20 sel20 0 dc {20 == code ? vdd_logic : 0}
vsel21 sel21 0 dc {21 == code ? vdd_logic : 0}
vsel22 sel22 0 dc {22 == code ? vdd_logic : 0}
vsel23 sel23 0 dc {23 == code ? vdd_logic : 0}
vsel24 sel24 0 dc {24 == code ? vdd_logic : 0}
vsel25 sel25 0 dc {25 == code ? vdd_logic : 0}
vsel26 sel26 0 dc {26 == code ? vdd_logic : 0}
vsel27 sel27 0 dc {27 == code ? vdd_logic : 0}
vsel28 sel28 0 dc {28 == code ? vdd_logic : 0}
vsel29 sel29 0 dc {29 == code ? vdd_logic : 0}
vsel30 sel30 0 dc {30 == code ? vdd_logic : 0}
vsel31 sel31 0 dc {31 == code ? vdd_logic : 0}

* ---------------------------------------------------------------- IP
xdut vdda vddd 0 vcm iref iin lp bp hp vddd 0 0 decision
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ biquad
cdecision decision 0 5f

* ---------------------------------------------------------------- ADC sampling loads
rsamlp lp lp_s 1k
csamlp lp_s 0 2p
rsambp bp bp_s 1k
csambp bp_s 0 2p
rsamhp hp hp_s 1k
csamhp hp_s 0 2p

* ---------------------------------------------------------------- K of a second MO-CCCA
* A stand-alone MO-CCCA, fed as in the mocca bench (IA 2 uA, IB 4 uA, input
* from 1 MOhm and 2 pF, five outputs into 20 kOhm to its own vcm), gives K
* at 1 kHz (its DC value) and at 1 MHz. It shares only the ideal vdda with
* the IP, so one AC sweep with both inputs at 1 serves both.
vkcm  kcm  0 dc 1.65
vkhold khold 0 dc 0
ikia  kia  0 dc 2u
rkia  kia  0 10meg
ikib  kib  0 dc 4u
rkib  kib  0 10meg
ikin  0    ksrc dc 0 ac 1
rksrc ksrc kcm 1meg
cksrc ksrc 0 2p
vkin  ksrc kin dc 0
xk vdda 0 khold kcm kia kib kin ko1 ko2 ko3 ko4 ko5 mocca
vko1 km1 ko1 dc 0
rko1 km1 kcm 20k
vko2 km2 ko2 dc 0
rko2 km2 kcm 20k
vko3 km3 ko3 dc 0
rko3 km3 kcm 20k
vko4 km4 ko4 dc 0
rko4 km4 kcm 20k
vko5 km5 ko5 dc 0
rko5 km5 kcm 20k

.control
set num_threads=1
save v(bp) v(xdut.xcore.cpl) v(xdut.xcore.cnl) i(vkin) i(vko1) i(vko2) i(vko3) i(vko4) i(vko5)
op
let cpcn_offset_mv = (v(xdut.xcore.cpl) - v(xdut.xcore.cnl)) * 1e3
echo "cpcn_offset_mv = $&cpcn_offset_mv"
* 1 kHz to 5 MHz: the IP's band-pass from 200 kHz up, and K
ac dec 300 1k 5meg
wrdata ac.dat v(bp)
* K as the mean of the five output gains, o5 negated (as in the mocca
* bench); point 0 is 1 kHz
let k = abs((i(vko1) + i(vko2) + i(vko3) + i(vko4) - i(vko5)) / (5 * i(vkin)))
let k_dc = k[0]
echo "k_dc = $&k_dc"
meas ac k_1mhz find k at=1meg
.endc
.end
