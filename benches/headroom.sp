headroom: operating point of the devices above the vcm-level nodes
* ==========================================================================
* headroom.sp  --  V_DS - V_DSAT above the vcm-level nodes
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

.control
set num_threads=1
op

* conveyors: Z+ push and pull halves, b feed, X pair
let m_docc1_mz1 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mz1_mv = $&m_docc1_mz1"
let m_docc1_mz2 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mz2_mv = $&m_docc1_mz2"
let m_docc1_ml1 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xml1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xml1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_ml1_mv = $&m_docc1_ml1"
let m_docc1_mx1 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mx1_mv = $&m_docc1_mx1"
let m_docc1_mz3 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mz3_mv = $&m_docc1_mz3"
let m_docc1_mz4 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mz4_mv = $&m_docc1_mz4"
let m_docc1_mx2 = 1e3 * (abs(@m.xdut.xcore.xdocc1.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc1.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc1_mx2_mv = $&m_docc1_mx2"
let m_docc2_mz1 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mz1_mv = $&m_docc2_mz1"
let m_docc2_mz2 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mz2_mv = $&m_docc2_mz2"
let m_docc2_ml1 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xml1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xml1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_ml1_mv = $&m_docc2_ml1"
let m_docc2_mx1 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mx1_mv = $&m_docc2_mx1"
let m_docc2_mz3 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mz3_mv = $&m_docc2_mz3"
let m_docc2_mz4 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mz4_mv = $&m_docc2_mz4"
let m_docc2_mx2 = 1e3 * (abs(@m.xdut.xcore.xdocc2.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xdocc2.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xdocc2_mx2_mv = $&m_docc2_mx2"

* amplifier above its vcm-level input
let m_mn = 1e3 * (abs(@m.xdut.xcore.xmocca.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_mn_mv = $&m_mn"
let m_pf = 1e3 * (abs(@m.xdut.xcore.xmocca.xpf.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpf.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_pf_mv = $&m_pf"
let m_nf = 1e3 * (abs(@m.xdut.xcore.xmocca.xnf.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xnf.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_nf_mv = $&m_nf"
let m_mp = 1e3 * (abs(@m.xdut.xcore.xmocca.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_mp_mv = $&m_mp"
let m_pc = 1e3 * (abs(@m.xdut.xcore.xmocca.xpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_pc_mv = $&m_pc"
let m_pq = 1e3 * (abs(@m.xdut.xcore.xmocca.xpq.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpq.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_pq_mv = $&m_pq"
let m_pqc = 1e3 * (abs(@m.xdut.xcore.xmocca.xpqc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpqc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_pqc_mv = $&m_pqc"
let m_ns = 1e3 * (abs(@m.xdut.xcore.xmocca.xns.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xns.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_ns_mv = $&m_ns"
let m_po1 = 1e3 * (abs(@m.xdut.xcore.xmocca.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_po1_mv = $&m_po1"
let m_poc1 = 1e3 * (abs(@m.xdut.xcore.xmocca.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_poc1_mv = $&m_poc1"
let m_po5 = 1e3 * (abs(@m.xdut.xcore.xmocca.xpo5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpo5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_po5_mv = $&m_po5"
let m_poc5 = 1e3 * (abs(@m.xdut.xcore.xmocca.xpoc5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xpoc5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_poc5_mv = $&m_poc5"
let m_noc1 = 1e3 * (abs(@m.xdut.xcore.xmocca.xnoc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xnoc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_noc1_mv = $&m_noc1"
let m_no1 = 1e3 * (abs(@m.xdut.xcore.xmocca.xno1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmocca.xno1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "margin_xmocca_no1_mv = $&m_no1"
.endc
.end
