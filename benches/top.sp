top: whole biquad calibrating itself, then a tone at the final code
* ==========================================================================
* top.sp  --  start-up, calibration, THD and supply current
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
.param adc_load=1
.param sample_delay=0.410n strobe_delay=0.337n
.param tclk=125n tfirst=10.5n tmcu=10n tlead=5n tstop=54u
.param tramp=2u trelease={tfirst + 131*tclk + tmcu} tedge=1n
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tmcu={tmcu}
.csparam tlead={tlead}
.csparam tstop={tstop}

* ---------------------------------------------------------------- supplies
vvdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvddd vddd 0 dc {vdd_logic}
vvcm  vcm_src 0 dc 1.65
rvcm  vcm_src vcm 10

* ---------------------------------------------------------------- reference
iiref vdda iref dc 10u
rirefsh iref 0 10meg
cirefsh iref 0 1p

* ---------------------------------------------------------------- tone, locked to clk
itone 0 iin dc 0 ac 1 sin(0 10u 1meg {tfirst})
rtone iin vcm 1meg
ctone iin 0 2p

* ---------------------------------------------------------------- MCU clock, tone_sync and reset
* The MCU's clock rises at tfirst + k*tclk, every eighth edge on the tone's
* rising zero crossing. Its port raises tone_sync tmcu after that edge, for
* one clock, and releases rst_n tmcu after an edge; the logic takes both on
* the next edge. The clock and tone_sync are digital sources, whose tables
* the control section writes before the transient, so the logic sees each
* edge at its own instant; as analog pulses through threshold bridges they
* were seen only at analog time points (failures note, item 32).
* tmcu is a port's delay of 10 ns.
* d_cosim delivers each output of the logic tlead (its output delay) after
* the logic gives it. When a time step runs past an output by more than
* that, d_cosim cuts the step short, drops the inputs that came later in it
* and may ask the logic to step back in time (failures note, item 32), so
* the transient's steps are at most tlead long. The logic's clock and
* tone_sync tables lead the MCU's edges by tlead, so that its outputs reach
* the IP at the routed delay after the MCU's clock edge. rst_n and the
* decision reach the logic tlead later in its own time: rst_n rises 15 ns
* after a logic edge and the decision is read about 120 ns after its strobe.
* rst_n rises 14.6 us after VDDA reaches 90 %, the least reset time. While
* hold is high, the conveyors' nc and the amplifier's nref charge their
* filter MIMs from 1 to 2 uA, and both blocks drive tens of uA into the
* filter until they settle (10 us after VDDA at 90 % at slow_cold). A
* release before that latches DOCCII 1 with n1 at vss for up to 28 us.
aclk [dclk] clk_table
.model clk_table d_source(input_file="top_clk.stim")
async [dsync] sync_table
.model sync_table d_source(input_file="top_sync.stim")
vrst rst_src 0 dc 0 pwl(0 0 {trelease - tedge/2} 0 {trelease + tedge/2} {vdd_logic})
rrst rst_src rst_n 50

* MCU requests held low: no restart, no code override, override code 0
vrestart restart_src 0 dc 0
rrestart restart_src restart 50
voverride override_src 0 dc 0
roverride override_src override_en 50
vocode ocode_src 0 dc 0
rocode ocode_src ocode 50

* ---------------------------------------------------------------- search logic through d_cosim
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=60p fall_delay=60p
.model from_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=150p t_fall=150p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_search.vvp"] delay={tlead}
ain [rst_n decision restart override_en ocode ocode ocode ocode ocode] [drst ddec drestart doverride docode4 docode3 docode2 docode1 docode0] to_logic
alogic [dclk drst dsync ddec drestart doverride docode4 docode3 docode2 docode1 docode0] [dsample dstrobe ddone dmissing dat0 dat31 dc4 dc3 dc2 dc1 dc0 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] search
aout [dsample_routed dstrobe_routed ddone dc4 dc3 dc2 dc1 dc0] [asample astrobe done c4 c3 c2 c1 c0] from_logic

* Routed clock-to-output delays of the search logic at the bench's corner,
* less the 0.45 ns that the d_cosim wrapper adds to every output; the edge
* that times each signal (sample falling, strobe rising) sets both.
.model sample_route d_buffer rise_delay={sample_delay} fall_delay={sample_delay}
.model strobe_route d_buffer rise_delay={strobe_delay} fall_delay={strobe_delay}
asample_route dsample dsample_routed sample_route
astrobe_route dstrobe dstrobe_routed strobe_route
asel [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] [asel31 asel30 asel29 asel28 asel27 asel26 asel25 asel24 asel23 asel22 asel21 asel20 asel19 asel18 asel17 asel16 asel15 asel14 asel13 asel12 asel11 asel10 asel9 asel8 asel7 asel6 asel5 asel4 asel3 asel2 asel1 asel0] from_logic

* drivers of the logic cells
rdrvs astrobe strobe 500
rdrva asample sample 500
rdrv0 asel0 sel0 500
rdrv1 asel1 sel1 500
rdrv2 asel2 sel2 500
rdrv3 asel3 sel3 500
rdrv4 asel4 sel4 500
rdrv5 asel5 sel5 500
rdrv6 asel6 sel6 500
rdrv7 asel7 sel7 500
rdrv8 asel8 sel8 500
rdrv9 asel9 sel9 500
rdrv10 asel10 sel10 500
rdrv11 asel11 sel11 500
rdrv12 asel12 sel12 500
rdrv13 asel13 sel13 500
rdrv14 asel14 sel14 500
rdrv15 asel15 sel15 500
rdrv16 asel16 sel16 500
rdrv17 asel17 sel17 500
rdrv18 asel18 sel18 500
rdrv19 asel19 sel19 500
rdrv20 asel20 sel20 500
rdrv21 asel21 sel21 500
rdrv22 asel22 sel22 500
rdrv23 asel23 sel23 500
rdrv24 asel24 sel24 500
rdrv25 asel25 sel25 500
rdrv26 asel26 sel26 500
rdrv27 asel27 sel27 500
rdrv28 asel28 sel28 500
rdrv29 asel29 sel29 500
rdrv30 asel30 sel30 500
rdrv31 asel31 sel31 500
cdone done 0 5f
cc4 c4 0 5f
cc3 c3 0 5f
cc2 c2 0 5f
cc1 c1 0 5f
cc0 c0 0 5f

* ---------------------------------------------------------------- IP
xdut vdda vddd 0 vcm iref iin lp bp hp rst_n strobe sample decision
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ biquad

* ---------------------------------------------------------------- ADC sampling loads
rsamlp lp lp_s 1k
csamlp lp_s 0 {2p*adc_load + 1a}
rsambp bp bp_s 1k
csambp bp_s 0 {2p*adc_load + 1a}
rsamhp hp hp_s 1k
csamhp hp_s 0 {2p*adc_load + 1a}

.control
set num_threads=1

* tables of the MCU's clock and tone_sync as the logic sees them, tlead
* early, one edge a line, up to tstop; echo gives 6 digits, which hold these
* edges on their 0.5 ns grid exactly
echo "0 0s" > top_clk.stim
echo "0 0s" > top_sync.stim
let k = 0
let edges = floor((tstop - tfirst) / tclk) + 1
while k < edges
  let t_rise = tfirst + k*tclk - tlead
  let t_fall = t_rise + tclk/2
  echo "$&t_rise 1s" >> top_clk.stim
  echo "$&t_fall 0s" >> top_clk.stim
  if k - 8*floor(k/8) = 0
    let t_sync = t_rise + tmcu
    let t_sync_end = t_sync + tclk
    echo "$&t_sync 1s" >> top_sync.stim
    echo "$&t_sync_end 0s" >> top_sync.stim
  end
  let k = k + 1
end

save v(bp) v(strobe) v(xdut.xcore.cp) v(xdut.xcore.cn) v(done) v(rst_n) v(vddd) i(vvdda) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(vcm) v(xdut.xcore.ibd1) v(xdut.xcore.ibd2) v(xdut.xcore.ia) v(xdut.xcore.ib) v(xdut.xcore.ibr1) v(xdut.xcore.ibr2)
tran 2n $&tstop 0 $&tlead
meas tran vl find v(vddd) at=1u
let half = vl / 2
set high = "$&vl"

* calibration
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_time_us = (t_done - t_release) * 1e6
echo "cal_time_us = $&cal_time_us"
* the code 1 us after done
let t_code = t_done + 1u
meas tran b4 find v(c4) at=$&t_code
meas tran b3 find v(c3) at=$&t_code
meas tran b2 find v(c2) at=$&t_code
meas tran b1 find v(c1) at=$&t_code
meas tran b0 find v(c0) at=$&t_code
let code_final = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "code_final = $&code_final"
* the trim code against time, for the datasheet's calibration transient
let code_v = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / $&vl
wrdata top_calibration.dat code_v

* tone after calibration
let t_thd = t_done + 2u
let t_end = t_thd + 6u
meas tran idd_avg avg i(vvdda) from=$&t_thd to=$&t_end
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "$&t_thd $&t_end" > top_window.dat
wrdata top_tone.dat v(bp)

* DC of cp - cn over the same whole periods, beside this sample's f0
meas tran cpcn_avg avg v(xdut.xcore.cp) from=$&t_thd to=$&t_end
meas tran cncp_avg avg v(xdut.xcore.cn) from=$&t_thd to=$&t_end
let cpcn_tone_mv = (cpcn_avg - cncp_avg) * 1e3
echo "cpcn_tone_mv = $&cpcn_tone_mv"

* mismatch signature: six bias lines, which carry no tone, against vcm
foreach line ibd1 ibd2 ia ib ibr1 ibr2
  meas tran line_avg avg v(xdut.xcore.$line) from=$&t_thd to=$&t_end
  meas tran vcm_avg avg v(vcm) from=$&t_thd to=$&t_end
  let signature_mv = (line_avg - vcm_avg) * 1e3
  echo "signature_$line = $&signature_mv"
end

* strobe instants of the five trials: the bench checks that the search kept
* one tone phase, since a tone_sync missed or taken twice moves it by tclk;
* echo's 6 digits give them to 0.1 ns
foreach k 1 2 3 4 5
  meas tran t_strobe when v(strobe)=$&half rise=$k
  echo "strobe_time_$k = $&t_strobe"
end

.endc
.end
