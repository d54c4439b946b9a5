model_noise: noise of cpl - cnl at code 14 for the model bench
* ==========================================================================
* model_noise.sp  --  comparator input noise for the model bench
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

* ---------------------------------------------------------------- trim code 14
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc 0
vsel3 sel3 0 dc 0
vsel4 sel4 0 dc 0
vsel5 sel5 0 dc 0
vsel6 sel6 0 dc 0
vsel7 sel7 0 dc 0
vsel8 sel8 0 dc 0
vsel9 sel9 0 dc 0
vsel10 sel10 0 dc 0
vsel11 sel11 0 dc 0
vsel12 sel12 0 dc 0
vsel13 sel13 0 dc 0
vsel14 sel14 0 dc {vdd_logic}
vsel15 sel15 0 dc 0
vsel16 sel16 0 dc 0
vsel17 sel17 0 dc 0
vsel18 sel18 0 dc 0
vsel19 sel19 0 dc 0
vsel20 sel20 0 dc 0
vsel21 sel21 0 dc 0
vsel22 sel22 0 dc 0
vsel23 sel23 0 dc 0
vsel24 sel24 0 dc 0
vsel25 sel25 0 dc 0
vsel26 sel26 0 dc 0
vsel27 sel27 0 dc 0
vsel28 sel28 0 dc 0
vsel29 sel29 0 dc 0
vsel30 sel30 0 dc 0
vsel31 sel31 0 dc 0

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

* A noise analysis sets up its operating point again, with internal nodes
* on every device that has tnoimod = 1, and the comparator's input gates
* float at DC. The iteration limit is raised and every node gets 1 TOhm to
* ground, as in the dr bench, to keep it off ngspice's transient fallback.
* The bench checks the noise run's gain against its own AC sweep at code
* 14, which a wrong operating point fails.
.options itl1=1000 rshunt=1e12

.control
set num_threads=1
* scripts/model_run.tcl adds the .nodeset lines of model_op.sp
op

* ngspice runs no noise analysis under a save list of node voltages, so
* every node is kept
noise v(xdut.xcore.cpl, xdut.xcore.cnl) itone dec 8 10k 25meg
setplot previous
wrdata model_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
