startup: bias currents and the filter's DC state from a VDDA ramp
* ==========================================================================
* startup.sp  --  power-up with reset held, then reset release
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/docc.spice
.include ../build/xschem/mocca.spice
.include ../build/xschem/lag.spice
.include ../build/xschem/ls.spice
.include ../build/xschem/comp.spice
.include ../build/xschem/trim_r1.spice
.include ../build/xschem/trim_r2.spice
.include ../build/xschem/trim_rc.spice
.include ../spice/trim.spice
.include ../spice/comparator.spice
.include ../spice/biquad_core.spice
.include ../spice/biquad.spice

.param vdd=3.3 vdd_logic=1.8
.param tramp=2u trelease=16.4u

* Gear integration: with the trapezoidal rule the ammeter currents kept an
* undamped step-to-step ringing of up to 2 % after the release edge.
.options method=gear

* ---------------------------------------------------------------- supplies and references
vvdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvddd vddd 0 dc {vdd_logic}
vvcm  vcm_src 0 dc 1.65
rvcm  vcm_src vcm 10
vrst  rst_src 0 dc 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd_logic})
rrst  rst_src rst_n 50

* ---------------------------------------------------------------- bias tree with ammeters
* A copy of the core's bias cell and the blocks it feeds, with the bench's
* ammeters in the wiring between them.
iiref vdda iref dc 10u
rirefsh iref 0 10meg
cirefsh iref 0 1p
xlsr vdda vddd 0 rst_n run hold ls
xbias vdda 0 hold iref bd1 bd2 br1 br2 ba bb bias
vamd1 ibd1 bd1 dc 0
vamd2 ibd2 bd2 dc 0
vamr1 ibr1 br1 dc 0
vamr2 ibr2 br2 dc 0
vama  ia   ba  dc 0
vamb  ib   bb  dc 0

xdocc1 vdda 0 hold ibd1 y1 x1 zp1 zn1 docc
ry1  y1  vcm 10k
rx1  x1  vcm 10k
rzp1 zp1 vcm 20k
rzn1 zn1 vcm 1k
xdocc2 vdda 0 hold ibd2 y2 x2 zp2 zn2 docc
ry2  y2  vcm 10k
rx2  x2  vcm 10k
rzp2 zp2 vcm 20k
rzn2 zn2 vcm 1k
xlag1 vdda 0 ibr1 l1 lo1 lag
rl1  l1  vcm 10k
xlag2 vdda 0 ibr2 l2 lo2 lag
rl2  l2  vcm 10k
xmocca vdda 0 hold vcm ia ib in o1 o2 o3 o4 o5 mocca
rin in vcm 10k
ro1 o1 vcm 20k
ro2 o2 vcm 20k
ro3 o3 vcm 20k
ro4 o4 vcm 20k
ro5 o5 vcm 20k

* ---------------------------------------------------------------- whole biquad at code 14
iiref2 vdda iref2 dc 10u
rirefsh2 iref2 0 10meg
cirefsh2 iref2 0 1p
rtone iin vcm 1meg
ctone iin 0 2p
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
xdut vdda vddd 0 vcm iref2 iin lp bp hp rst_n 0 0 decision
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ biquad
cdecision decision 0 5f
rsambp bp bp_s 1k
csambp bp_s 0 2p

.control
set num_threads=1
save v(vdda) v(vddd) v(rst_n) i(vamd1) i(vamd2) i(vamr1) i(vamr2) i(vama) i(vamb) v(xdut.xcore.n1) v(xdut.xcore.x2) v(bp) v(vcm)
+ v(in) v(x1) v(x2) v(o1)
tran 5n 28.4u
wrdata startup.dat i(vamd1) i(vamd2) i(vamr1) i(vamr2) i(vama) i(vamb)
let vdda_final = v(vdda)[length(v(vdda)) - 1]
let level = 0.9 * vdda_final
meas tran t90 when v(vdda)=$&level rise=1
echo "$&t90" > startup_t90.dat
let logic_half = 0.5 * v(vddd)[length(v(vdda)) - 1]
meas tran t_release when v(rst_n)=$&logic_half rise=1
echo "$&t_release" > startup_release.dat

* filter DC state after reset release: worst distance from the final value
let n1_shift = v(xdut.xcore.n1) - v(xdut.xcore.n1)[length(v(vdda)) - 1]
let x2_shift = v(xdut.xcore.x2) - v(xdut.xcore.x2)[length(v(vdda)) - 1]
let bp_shift = v(bp) - v(bp)[length(v(vdda)) - 1]
meas tran n1_high max n1_shift from=16.4u to=28.4u
meas tran n1_low min n1_shift from=16.4u to=28.4u
meas tran x2_high max x2_shift from=16.4u to=28.4u
meas tran x2_low min x2_shift from=16.4u to=28.4u
meas tran bp_high max bp_shift from=16.4u to=28.4u
meas tran bp_low min bp_shift from=16.4u to=28.4u
let release_step_mv = 1e3 * max(max(max(n1_high, -n1_low), max(x2_high, -x2_low)), max(bp_high, -bp_low))
echo "release_step_mv = $&release_step_mv"
meas tran n1_hold find v(xdut.xcore.n1) at=16.3u
meas tran n1_final find v(xdut.xcore.n1) at=28.4u
let n1_hold_mv = 1e3 * (n1_hold - n1_final)
echo "n1_hold_mv = $&n1_hold_mv"

* blocks awake: last time before the release that a conveyor's X, the
* amplifier's o1 or its input leaves 20 mV of its value at the release
let last = t90
foreach node x1 x2 o1 in
  meas tran release_level find v($node) at=16.3u
  let away = (abs(v($node) - release_level) gt 0.02) * (time lt 16.3e-6) * time
  if vecmax(away) gt last
    let last = vecmax(away)
  end
end
let blocks_awake_us = 1e6 * (last - t90)
echo "blocks_awake_us = $&blocks_awake_us"
.endc
.end
