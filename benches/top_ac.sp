top_ac: AC of the biquad at the untrimmed and at the calibrated code
* ==========================================================================
* top_ac.sp  --  AC before and after trim, mismatch draw of top.sp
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
.param code=14 code_final=14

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

* ---------------------------------------------------------------- logic levels
* reset released, no strobe, sampling capacitors floating as after the search
vrst rst_n 0 dc {vdd_logic}
vstrobe strobe 0 dc 0
vsample sample 0 dc 0

* ---------------------------------------------------------------- IP
xdut vdda vddd 0 vcm iref iin lp bp hp rst_n strobe sample decision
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

* the calibrated code, set by the command that runs top.sp first
vcode code_node 0 dc {code_final}
rcode code_node 0 1meg

.control
set num_threads=1
op
let logic_high = v(vddd)
set high = "$&logic_high"
let code_value = v(code_node)
set final = "$&code_value"
let cpcn_offset_mv = (v(xdut.xcore.cp) - v(xdut.xcore.cn)) * 1e3
echo "cpcn_offset_mv = $&cpcn_offset_mv"
wrdata top_sel_untrimmed.dat v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(sel26) v(sel27) v(sel28) v(sel29) v(sel30) v(sel31)
ac dec 300 200k 5meg
wrdata top_ac_untrimmed.dat v(bp)

* calibrated code
alter vsel14 dc = 0
alter vsel$final dc = $high
op
let cpcn_cal_mv = (v(xdut.xcore.cp) - v(xdut.xcore.cn)) * 1e3
echo "cpcn_cal_mv = $&cpcn_cal_mv"
foreach line ibd1 ibd2 ia ib ibr1 ibr2
  let signature_mv = (v(xdut.xcore.$line) - v(vcm)) * 1e3
  echo "signature_$line = $&signature_mv"
end
wrdata top_sel.dat v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(sel26) v(sel27) v(sel28) v(sel29) v(sel30) v(sel31)
echo "$final" > top_code.dat
ac dec 300 200k 5meg
wrdata top_ac.dat v(bp)
.endc
.end
