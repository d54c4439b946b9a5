dr: band-pass noise and THD against amplitude at the code nearest 1 MHz
* ==========================================================================
* dr.sp  --  dynamic range of the band-pass output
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

* With strobe and sample low the comparator's input gates (ap, an) float at
* DC, held only by the leakage of the open sampling switches. The noise
* analysis gives every tnoimod = 1 device its own drain and source nodes,
* and with them ngspice reached an operating point at tt only through its
* 10 us transient fallback, which leaves the bias filters unsettled. A
* 1 TOhm shunt on every node gives the floating gates a DC path.
.option rshunt=1e12

* ---------------------------------------------------------------- supplies and references
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vdd_logic}
vvcm  vcm_src 0 dc 1.65
rvcm  vcm_src vcm 10
iiref vdda iref dc 10u
rirefsh iref 0 10meg
cirefsh iref 0 1p

* ---------------------------------------------------------------- sensor source
itone 0 iin dc 0 ac 1 sin(0 10u 1meg)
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
save v(bp) v(xdut.xcore.cpl) v(xdut.xcore.cnl) v(vddd)
op
let logic_high = v(vddd)
set high = "$&logic_high"

* code whose comparator pair cp - cn is in phase at 1 MHz, which is the
* code nearest 1 MHz as the calibration judges it; the search
* variables live in the const plot, which every analysis can see
setplot const
let best = 0
let best_phase = 1e9
let code = 0
while code < 32
  set index = "$&code"
  alter vsel$index dc = $high
  ac lin 1 1meg 1meg
  let pair = v(xdut.xcore.cpl) - v(xdut.xcore.cnl)
  let phase_now = abs(ph(pair))
  set phase_text = "$&phase_now"
  setplot const
  let phase = $phase_text
  if phase < best_phase
    let best_phase = phase
    let best = code
  end
  alter vsel$index dc = 0
  let code = code + 1
end
echo "dr_code = $&best"
set index = "$&best"
alter vsel$index dc = $high

* noise of the band-pass output; ngspice runs no noise analysis under a
* save list of node voltages, so the list is cleared for the two noise runs
delete all
save all
noise v(bp) itone dec 20 5k 4meg
setplot previous
wrdata dr_noise.dat onoise_spectrum
setplot const

* contributions over the band, one entry a device; a fully-on g5v0d10v5
* switch gets negative thermal noise from the kit, kept signed here
set sqrnoise
noise v(bp) itone dec 20 10k 2meg 1
print all > dr_contrib.dat
unset sqrnoise
setplot const

* THD against amplitude, saving the band-pass output alone again
delete all
save v(bp)
foreach amplitude 2u 5u 10u 15u 20u 30u 40u 60u
  alter @itone[sin] = [ 0 $amplitude 1meg ]
  tran 2n 10u 0 5n
  linearize v(bp)
  wrdata dr_tone_{$amplitude}.dat v(bp)
  echo "$amplitude" >> dr_amplitudes.dat
  setplot const
end
.endc
.end
