stab: loop gain of the biquad broken at the current amplifier input
* ==========================================================================
* stab.sp  --  Tian loop gain at codes 0, 14 and 31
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
itone 0 iin dc 0
rtone iin vcm 1meg
ctone iin 0 2p

* ---------------------------------------------------------------- trim code, moved by alter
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
vsel14 sel14 0 dc 0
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

* ---------------------------------------------------------------- IP with the loop opened
* The conveyors' Z- outputs (fb) feed the amplifier input (iin) through the
* probe: vprobe in series and iprobe into fb.
xdut vdda vddd 0 vcm iref iin fb lp bp hp vddd 0 0 decision
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ biquad_core
vprobe iin fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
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
save v(fb) i(vprobe) v(vddd)
op
let logic_high = v(vddd)
set high = "$&logic_high"
foreach index 0 14 31
  alter vsel$index dc = $high

  * voltage injection
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 50 10k 2g
  wrdata stab_v_{$index}.dat v(fb) i(vprobe)

  * current injection
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 10k 2g
  wrdata stab_i_{$index}.dat v(fb) i(vprobe)

  alter iprobe ac = 0
  alter vsel$index dc = 0
end
.endc
.end
