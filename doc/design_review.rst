.. ==========================================================================
.. design_review.rst  --  review table of the biquad
.. ==========================================================================

Design review
=============

The plan was reviewed by reading before any design work. Each finding is
listed with its failing case, severity, the fix taken or the reason for none,
and the run or test that covers it. Findings R1 to R8 came from that review,
C1 to C5 from a second reading of the plan, B1 to B7 from building the first
whole circuit and B8 to B11 from its later runs, and P1 onwards from the
review of the plan changes that B1 to B7 caused. A figure found while
building the first circuit comes from the schematic, before any block was
drawn, from the bench named beside it; a figure added later names its run.

1 Findings of the first review
------------------------------

The findings below were already folded into the plan when design began.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss, 3.0 V, -40 C a PMOS V_SG above a vcm-level node pushes the upper devices out of saturation.
     - blocker
     - One body-tied NMOS V_GS above every vcm-level node. The DOCCII senses its upper output device through a fold, the MO-CCCA through a lifted PMOS diode.
     - headroom row, every corner (104.2, 121.8 and 71.4 mV smallest margin at tt, slow_cold and fast_hot, extracted blocks, by hand)
   * - R2
     - The ADC's sampling load on bp skews the comparator.
     - blocker
     - Matched pair cp, cn for the comparator alone. The top deck at tt, run once by hand without the ADC load, ended at code 18, as it did with the load (both on the netlist with R14 = 8.24 kOhm).
     - top bench (ADC load on lp, bp, hp); the run by hand without it
   * - R3
     - The high-pass loop oscillates above a few MHz.
     - blocker
     - 3 pF MIM from the R2 tap to vss; bootstrapped DOCCII output gates; regulated MO-CCCA input (B1).
     - stab bench at codes 0, 14, 31, every corner; planted fault chp_typo, which the Q row catches (Q 1.20 at tt)
   * - R4
     - The trim span fails at a 1.70 % step.
     - major
     - Geometric law with R_X1 inside R1 and R_X2/K left out of R2's string; switch bodies at vcm.
     - trim bench, every corner (B5)
   * - R5
     - The f0 budget was undercounted.
     - major
     - Budget taken at fast_hot; the DC offset of cp - cn is printed for each sample.
     - top bench cpcn_offset_mv; f0_cal_mismatch (B6)
   * - R6
     - The strobe phase depended on the reset release edge.
     - major
     - tone_sync locks the logic's tone phase; reset may be released on any edge.
     - top bench releases reset 3 clocks after a crossing; the logic bench releases it on each of the 8 clock phases of a tone period (logic_bench)
   * - R7
     - The logic supply pin shared the analog supply's name.
     - minor
     - Pins vdda and vddd; every deck feeds vddd from {vdd_logic}.
     - read in every deck of benches/
   * - R8
     - The noise target gave less range than stated.
     - minor
     - Band-pass noise target 4 pA/rtHz; the dr bench prints the noise and the 1 % THD input.
     - dr bench, every corner

2 Cases of the second reading
-----------------------------

Each case was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - C1
     - The loop gain is near zero at f0 and crosses unity three times, so a bench that takes the first crossing reads about 90 deg.
     - major
     - Fixed. The margin is taken at the last falling unity crossing, and the measurement fails when there is none.
     - measure_test.tcl (pm_last_crossing, pm_never); stab bench
   * - C2
     - The clock edge that marks the tone's zero crossing was undefined.
     - major
     - Fixed. The MCU raises tone_sync on the clock edge at the rising zero crossing; the logic's edge that samples it lies one clock later, and the strobe rises on the crossing edge 8 clocks after that. The datasheet asks for the tone's crossing within 1 ns of that clock edge, and the f0 budget holds it at 0.30 % per ns (lock phase slope from the model bench's AC at slow_cold and fast_hot, by hand).
     - top bench; datasheet, sections 3 and 5
   * - C3
     - The routed logic's strobe delay is in no bench.
     - major
     - Fixed. The flow bench reports the routed clock-to-pin delays of strobe and sample at the slow, fast and typical Liberty corners; the top and model benches apply them at each analog corner from flow/routed_delays.tcl, and the flow bench holds the routed figures within 0.1 ns of that table.
     - flow bench (rows logic_setup, logic_hold, delay_table); top and model benches
   * - C4
     - A 40 nA output offset needs mirrors too slow for the strobe budget.
     - major
     - Made moot by correlated double sampling (V2): the offset of cp - cn still reaches tens of mV under mismatch, but the comparator now decides on its change between the two crossings, so the output offset no longer sets f0 (see B6).
     - f0_cal_mismatch
   * - C5
     - No run paired high VDDA with low VDDD for the level shifters.
     - major
     - Fixed as a row. The level shifter switches in 0.77 ns and 0.96 ns at ss, -40 C, 3.6 V, 1.62 V. The sf crossing was run by hand (0.68 ns and 0.87 ns) because the sign-off corners carry no sf process.
     - rows ls_cross_rise and ls_cross_fall

3 Findings while building
-------------------------

The faults below were met in simulation while the first whole circuit was
built. Their causes and the runs that showed them are in the design failures
note.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - B1
     - First whole core: phase margin -80 deg at 13 MHz (stab, tt). The DOCCII's X follower rang with C2, the MO-CCCA's input was inductive.
     - blocker
     - Bootstrapped DOCCII output gates, regulated MO-CCCA input, 3 pF tap pole.
     - stab bench, every corner; planted fault chp_typo (Q row)
   * - B2
     - The MO-CCCA stayed off against the bias cell's real sinks.
     - blocker
     - Self-starting cascode gate feed and a pull-down on the PMOS cascode gate.
     - startup bench, every corner
   * - B3
     - bp leads at its peak (R_X2, tap pole), and the ADC load lags bp but not cp and cn; the first search ended near 870 kHz.
     - blocker
     - 3.5 pF on each of cp and cn. The lag is an RC of poly and MIM and moves with their corners, which the f0_cal rows cover.
     - top bench (f0_cal_khz)
   * - B4
     - Q = 0.79 with R_X2 and the tap pole.
     - major
     - IB/IA = 4.
     - ac bench, every corner; q_untrimmed
   * - B5
     - Trim step 1.81 % at slow_cold with the down span -24.9 % at fast_hot.
     - major
     - Fixed on the second circuit (V4): with the fixed share of R1 cut and R_X1 following the poly, the step reads 1.754, 1.765 and 1.743 % at tt, slow_cold and fast_hot (fresh-clone run of commit 2849b04). It still reads 1.813 % at one crossing of passives against transistors (pending crossing-trim).
     - trim bench (trim_step); make crossings
   * - B6
     - cp - cn offset of tens of mV under mismatch.
     - blocker
     - Fixed on the second circuit by correlated double sampling (V2): offsets of cp - cn up to 113 mV under mismatch still calibrate, 981.3 to 1000.4 kHz over 8 samples at tt (fresh-clone run of commit 2849b04).
     - ac and top benches with samples (f0_cal_mismatch)
   * - B7
     - The d_cosim logic hung once an output port wider than 32 bits set its bit 7, and could not restart after the transient.
     - major
     - Two output ports of at most 32 bits. The AC of the calibrated filter runs in a second ngspice process, and the DC of cp - cn must agree between the two runs within 1 mV.
     - top bench (top_run.tcl)
   * - B8
     - sample and strobe left the d_cosim wrapper with no delay, and the XSPICE buffers of the top bench gave them their whole routed delay: the search ended at code 23 (1058.6 kHz) at fast_hot, and done rose at 1 ns while the wrapper's other outputs were unknown.
     - blocker
     - Every output of the wrapper keeps its 0.45 ns flop delay, and the buffers add only the rest of the routed delay. The search ends at code 14 at tt and code 27 at fast_hot again.
     - top and model benches at every corner (f0_cal, cal_time, model_agreement)
   * - B9
     - The model's comparator judged cp - cn with no filter noise, so its calibration could not show a decision taken on noise; a noise run of the whole IP from its own operating point fell back to a transient op, as the dr bench's did.
     - major
     - The model bench runs a .noise of cpl - cnl at code 14 with ngspice's rshunt at 1 TOhm and the .nodeset of its operating point, checks its gain against its own AC sweep within 1 %, and gives the model the rms noise from 10 kHz to 20 MHz and its correlation over the 0.5 us between sample and strobe (547.8 uV, -0.039 at tt, by hand).
     - model bench at every corner (cpcn_noise_uv, model_agreement); planted fault ia_mirror_unit (model_q)
   * - B10
     - The top bench fed clk and tone_sync to d_cosim through threshold bridges, with tone_sync 0.5 ns after the clock. The bridges act only at analog time points (at 25 of 432 edges at fast_hot the clock was seen 0.5 ns late, at tone_sync's own crossing), and d_cosim drops an input that comes later in one time step than the logic's outputs at 0.45 ns. The fresh-clone CI run of commit 4df795b on the CI machine ended at fast_hot with 1394.5 kHz, where runs on this machine ended at codes 26 and 27 (failures note, item 32).
     - blocker
     - The clock and tone_sync are digital sources with exact edges; the MCU's port changes tone_sync and rst_n 10 ns after the clock edge; the transient's steps are at most d_cosim's output delay of 5 ns, so d_cosim never cuts a step after an output of the logic (with 5 ns steps and the default 1 ns delay the planted fault ia_mirror_unit made the logic's time run backwards in run J), and the logic's clock table leads the MCU's by that delay, so strobe and sample reach the IP at the routed delay. The top and model benches fail when a trial's strobe leaves the tone phase of the first by more than 1 ns.
     - top and model benches at every corner (strobe_drift_ns); tests drift_*; run L (fresh-clone CI of commit 2d063a0, faults 3 of 3 caught)
   * - B11
     - 5 pF at iin gave 31.4 deg at fast_hot, and code 14 held at tt from 27 to 85 C read 952.4 kHz.
     - major
     - The datasheet names the iin source, output load and held code.
     - by hand, extracted blocks

4 Review of the plan changes
----------------------------

The changes B1 to B7 were reviewed by reading, from the specification and a
list of the changes alone. The findings below were reported with their
failing cases worked out by hand; none was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - P1
     - With the search ending at code 18 at tt, fast passives at -40 C with R_X at 1.6 kOhm need f0 lowered by 37 %, beyond code 31.
     - blocker
     - R14 raised from 8.24 to 8.69 kOhm, so the untrimmed f0 at tt is 1017 kHz and the search centres near code 15. At the crossings (section 7) the untrimmed f0 runs from 775 to 1280 kHz and the search ends at codes 1 and 28, within range.
     - top bench at every corner; top bench at two crossings (section 7)
   * - P2
     - The 3.5 pF lag on cp and cn is a poly-MIM RC that the trim does not correct, while the lead it cancels comes from R_X2; over corners the lock moves by an estimated 4 %.
     - blocker
     - Still open. The lag must follow its cause (trimmed loads or an R_X replica).
     - f0_cal at slow_cold and fast_hot
   * - P3
     - Untrimmed Q at 0.91 leaves 0.03 above its limit, which low poly at -40 C may take (estimate).
     - major
     - Confirmed at the crossings: Q reads 0.844 at ss with low R and C at 85 C and 1.141 at ff with high R and C at -40 C (section 7; failures note, item 26). Open after three attempts on schematics, the best of which met Q at both crossings but cut the phase margin at fast_hot, code 31, to 43.6 deg; pending row crossing-q.
     - q_untrimmed, every corner; ac bench at the crossings
   * - P4
     - The search truncates, so the final f0 lies up to one step above the threshold, and the offset adds 1.6 % at 3 sigma.
     - major
     - Open. The threshold must sit half a step below the tone.
     - f0_cal, f0_cal_mismatch
   * - P5
     - Strobe latency is not in the phase budget; 1 ns costs 0.34 % of f0.
     - major
     - Same as C2 and C3: the strobe rises on the crossing edge, the benches apply the routed delays, and the clock to tone skew is in the f0 budget.
     - flow, top and model benches; datasheet, section 5
   * - P6
     - The trim law's design ratio gives a 1.85 % ideal step.
     - minor
     - Already B5; the measured steps are 1.71 to 1.81 %.
     - trim bench
   * - P7
     - A start-up pull-down with its gate on a supply node would keep bleeding about 10 uA.
     - major
     - Not a fault here: its gate is on vcn and it carries about 0.5 uA.
     - startup bench
   * - P8
     - The band-pass peak is not the pole frequency when the R_X2 zero is present (about 1.5 %, estimate).
     - minor
     - f0 is defined as the band-pass magnitude peak at the bp pin with the ADC's load, and the README says so.
     - ac and top benches
   * - P9
     - One DC value of cp - cn does not prove that both top runs drew the same mismatch.
     - minor
     - The two top runs are compared on six bias lines against vcm (V12).
     - top_run.tcl

5 Second round: the first circuit over corners and mismatch
-----------------------------------------------------------

The first circuit's corners and mismatch gave the findings V1 to V12, and the
review of the plan changes that followed gave S1 to S5. Each is listed with
what was built for it and the run that covers it. Figures come from the
schematic unless they name the extracted DOCCII.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - V1
     - The fixed 3.5 pF lag on cp and cn moved ±5 deg over the corners while R_X2 moved ±2 %; f0_cal read 1027 and 969.95 kHz.
     - blocker
     - Two parts. A quarter-scale replica of the conveyor's follower and X stage (cell lag) follows cp's tap into a MIM, with a time constant of 0.67 to 0.70 of R_X2 C2 over the corners (lag cell bench). Comparator load strings (trim_rc) share the trim code and carry a MIM on their taps, so that share is constant after trim. The lock table is below.
     - f0_cal and f0_cal_typical (top bench)
   * - V2
     - The DC offset of cp - cn decided the search under mismatch.
     - blocker
     - Correlated double sampling: 1 pF sampling capacitors reset to vcm from the rising to the falling crossing, matched dummies switched in when sample opens, and the logic's sample output. A 126 mV offset still calibrated (top bench by hand, one sample).
     - f0_cal_mismatch; the top bench prints cpcn_tone_mv beside f0
   * - V3
     - K sat on compression; the worst of 30 samples gave Q 0.832.
     - major
     - No shifter and no bypass capacitor, so K is flat to 1 % up to 20 MHz (1.745 at 10 kHz, 1.762 at 1 MHz, schematic). The ac bench prints K at 1 kHz and at 1 MHz from a second MO-CCCA fed as in the mocca bench: 1.744 and 1.746 at tt (by hand, extracted MO-CCCA). K follows IB/IA only with a slope of 0.22, since the device ratio sets it. Three attempts at the law reached a slope of 0.82 at best, at a phase margin of 43.8 deg at code 31 (failures note, item 31; pending row k-law).
     - q_untrimmed, q_untrimmed_mismatch; mocca bench; pending k-law
   * - V4
     - A third of R1 was not poly.
     - major
     - Tap gates twice as wide (235 Ohm at tt). R_X1 stays near 2.3 kOhm, because a lower R_X cost the high-pass loop its margin, but DOCCII 1 now takes a constant-gm share of its bias so that R_X1 follows the poly. The trim bench prints fixed_share_pct.
     - trim bench, both span rows and trim_step
   * - V5
     - Dynamic range 52.1 dB.
     - blocker
     - Class-AB conveyor outputs without the 6/23 branch, gm/Id near 5 mirrors with L of 2 um on NMOS, RC-filtered nc line. The conveyors' noise at bp fell from 293 and 252 uV to 122 and 104 uV (by hand, tt). The constant-gm share of DOCCII 1's bias is filtered on its mirror gate (failures note, item 18). The dr bench prints the ten largest contributors; it read 65.6 dB and 313.7 uV rms at tt with both blocks extracted.
     - dr bench, every corner
   * - V6
     - The filter's DC state formed 8 us after power-up.
     - major
     - C1 and C2 are held at vcm while rst_n is low, and the bias filters are bypassed. The startup bench follows n1, x2 and bp and prints the release step (release_step_mv, release_shift_pct).
     - startup row; the startup bench prints release_shift_pct and release_edge_pct
   * - V7
     - NMOS with bodies off vss had no isolated well.
     - major
     - The drawn DOCCII and MO-CCCA have their isolated p-wells in deep N-well, ringed by N-well on vdda, with their own taps; their schematics lost the fixed well capacitors when the extraction took them over.
     - lvs of both blocks; planted faults docc_pwell_tap and mocca_o5_drain
   * - V8
     - M43's claim did not hold.
     - minor
     - The 6/23 branch and M43 are gone.
     - docc bench (gain_error_pct)
   * - V9
     - docc, mocca and bias were typed out by Python.
     - minor
     - Their schematics are the edited source; the generators are gone.
     - make generated and the diff in make check
   * - V10
     - Benches saved every node.
     - minor
     - ac, trim, stab and dr save only what they measure.
     - read in the decks
   * - V11
     - biquad_core.spice gave reasons per group.
     - minor
     - A reason beside each device.
     - read in the file
   * - V12
     - The two top runs were matched on cp - cn alone.
     - minor
     - Six bias lines (ibd1, ibd2, ia, ib, ibr1, ibr2) are compared against vcm; the bench fails when one differs by more than 0.3 mV (signature_mv), against about 1 mV between two draws and 0.17 mV between the two runs of one draw (ia, slow_cold). cp - cn is not compared, because its tone average holds the rectified tone (1.08 mV off its operating point at slow_cold with no mismatch).
     - top bench; tests signature_*
   * - S1
     - The sampling capacitor's load on cp changes between the two instants.
     - major
     - Matched dummy capacitor and gate load; the change is 1.0 to 3.4 fF (comp cell bench). The shifters move by 0.35 to 0.39 ns over the corners.
     - comp bench; f0_cal
   * - S2
     - One lag cannot track a lead of unlike parts.
     - major
     - The two-part network of V1.
     - lock table below; f0_cal
   * - S3
     - R_X is not 1/gm of the X pair.
     - major
     - Measured: R_X is 1.04 to 1.10 times 1/(gm_n + gm_p) of the X pair, d ln R_X / d ln I is -0.91/-0.94 (tt), -0.93/-0.95 (slow_cold) and -0.85/-0.91 (fast_hot) for +20 %/-20 % of bias. The replica was built for the lock; the constant-gm share is used for R_X1 only.
     - conveyor cell bench by hand
   * - S4
     - Bias filters at 50 kHz broke the startup row.
     - blocker
     - Filters bypassed while rst_n is low, and the constant-gm start-up no longer oscillates at slow_cold; the bias settles 1.31, 1.82 and 0.84 us after VDDA at 90 % at tt, slow_cold and fast_hot (startup bench, schematic).
     - startup row
   * - S5
     - Degeneration does not fit a swinging output at slow_cold.
     - major
     - No degeneration on any swinging output. The Z+ halves keep 164 and 227 mV at ±24 uA of X current at slow_cold (conveyor cell bench).
     - headroom row, which probes both conveyors and the MO-CCCA in their extracted netlists

6 Lock error
------------

The lock error is the frequency where cp - cn is in phase with the input
against the band-pass peak, at the code nearest 1 MHz. A search that keeps a
bit while f0 lies above the tone ends up to one step above it, so the lock is
aimed half a step (about +0.9 %) above the peak. The table below was run by
hand with a full DOCCII biased at 2 uA standing in for the lag cell and
baseline amplifier and conveyors; it showed that the two-part network tracks.
The final network (lag cell, 4 pF tap pole, 1 pF sampling front end) is
judged by f0_cal at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - band-pass peak (kHz)
     - lock error (%)
   * - tt
     - 15
     - 998.3
     - +0.74
   * - slow_cold
     - 3
     - 1025.1
     - +0.07
   * - fast_hot
     - 29
     - 968.6
     - +0.47

A lock bench on the final network (lag cells, 32 um tap MIMs, 4/0.5
sampling switches, 4 pF tap pole, schematic cells) holds the core at a
fixed code from its operating point, drives the tone and the logic's sample
and strobe timing through the real comparator, and finds the tone frequency
where the judgement flips. The table below gives that flip against the
tone; a negative error ends the search at or just above 1 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - flip (kHz)
     - lock error (%)
     - search ends at
   * - tt
     - 992.0
     - -0.80
     - code 15, 1006.0 kHz
   * - slow_cold
     - 996.6
     - -0.34
     - code 5, 1006.8 kHz
   * - fast_hot
     - 991.4
     - -0.86
     - code 28, 1001.8 kHz

The lock bench was run before the tap pole went to 3 pF and before the
blocks were extracted. With both blocks extracted and the release 14.6 us
after VDDA at 90 %, 32 um tap MIMs ended the search at code 15 (970.6 kHz)
at tt, so the judgement flipped 3 to 4.5 % below the tone. The tap MIMs
are now 36 um, and the search ends at code 14 (987.4 kHz) at tt, code 2
(992.4 kHz) at slow_cold and code 27 (988.0 kHz) at fast_hot (failures
note, item 22). At the crossings the search ends as given in section 7.

7 Crossings
-----------

Each block's shortest bench ran once at the six crossings of the
specification's ranges (make crossings, by hand, on the blocks of commit
6e33bfb, whose GDS the reorganised layout scripts of d2b7275 draw again
unchanged; the DOCCII and the MO-CCCA extracted, every other block
schematic). The
crossings are: ss, 3.6 V, -40 C with high R and C (ss_hv_cold); ff, 3.0 V,
85 C with low R and C (ff_lv_hot); ss, 3.0 V with low R and C at -40 C and
85 C (ss_rclow_cold, ss_rclow_hot); ff, 3.6 V with high R and C at -40 C
and 85 C (ff_rchigh_cold, ff_rchigh_hot). The logic supply is 1.62 V on ss
and 1.98 V on ff. A figure outside its row's limit is marked "miss".

.. list-table::
   :header-rows: 1

   * - crossing
     - untrimmed f0 (kHz)
     - Q
     - largest step (%)
     - spans up / down (%)
     - phase margin, codes 0 / 14 / 31 (deg)
   * - ss_hv_cold
     - 829.3
     - 1.108
     - 1.799
     - +27.97 / -26.06
     - 60.0 / 53.9 / 48.9
   * - ff_lv_hot
     - 1207.5
     - 0.900
     - 1.715
     - +26.67 / -25.03
     - 75.1 / 64.0 / 53.5
   * - ss_rclow_cold
     - 1280.1
     - 0.996
     - 1.709
     - +26.30 / -24.89 (miss)
     - 72.9 / 62.5 / 52.7
   * - ss_rclow_hot
     - 1181.8
     - 0.844 (miss)
     - 1.691
     - +26.30 / -24.72 (miss)
     - 81.4 / 70.6 / 59.8
   * - ff_rchigh_cold
     - 838.0
     - 1.141 (miss)
     - 1.813 (miss)
     - +28.29 / -26.25
     - 55.2 / 50.1 / 45.8
   * - ff_rchigh_hot
     - 775.0
     - 1.038
     - 1.781
     - +27.55 / -25.81
     - 65.0 / 58.2 / 52.2

The other benches at the same crossings:

.. list-table::
   :header-rows: 1

   * - crossing
     - headroom (mV)
     - start-up settle (us)
     - blocks awake (us after VDDA at 90 %)
     - comparator offset, no mismatch (mV)
     - level shifter rise / fall (ns)
   * - ss_hv_cold
     - 96.1
     - 2.62
     - 10.7
     - 0.09
     - 0.77 / 0.96
   * - ff_lv_hot
     - 104.6
     - 1.65
     - 7.3
     - -0.30
     - 0.86 / 0.85
   * - ss_rclow_cold
     - 122.1
     - 2.30
     - 7.8
     - 0.09
     - 0.94 / 1.04
   * - ss_rclow_hot
     - 101.1
     - 1.95
     - 7.6
     - 0.09
     - 1.14 / 1.18
   * - ff_rchigh_cold
     - 115.4
     - 2.28
     - 10.6
     - 0.09
     - 0.59 / 0.64
   * - ff_rchigh_hot
     - 70.9
     - 1.71
     - 10.8
     - 0.09
     - 0.72 / 0.77

The top bench ran at the two passive crossings that stretch the trim
range most. At ss_rclow_cold the untrimmed f0 is 1280.1 kHz and the
search ends at code 28, 1011.6 kHz (code 29 gives 994.7 kHz, so the
judgement flips between -0.5 and +1.2 % of the tone); THD -51.4 dBc, VDDA
current 348.1 uA. At ff_rchigh_hot the untrimmed f0 is 775.0 kHz and the
search ends at code 1, 971.6 kHz (code 2 gives 954.9 kHz, so the flip
lies between -4.5 and -2.8 %); THD -57.5 dBc, VDDA current 415.2 uA.
Both meet f0_cal, the second by 1.6 kHz: at that crossing the lock sits
lower than at fast_hot (between -2.9 and -1.2 %), because the lag cell
follows R_X2 C2 while the poly that sets most of the pole moves the other
way.

The misses have one cause, the transistors' share of R1 and R2 (failures
note, item 26). They stand in the pending list as crossing-q and
crossing-trim; no row of biquad.toml was added for them, because its
corners come from the locked limits and carry no separate R and C corner.

