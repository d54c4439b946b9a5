.. ==========================================================================
.. datasheet.rst  --  sirq self-calibrating current-mode biquad, sky130
.. ==========================================================================

sirq biquad: self-calibrating current-mode biquad
=================================================

1 Description
-------------

The biquad is a second-order current-mode filter for the analog front end of
a sky130 microcontroller. It takes a sensor current and gives low-pass,
band-pass and high-pass voltages to the MCU's SAR ADC at once, with a pole
frequency of 1 MHz and Q near 1. Poly resistors and MIM capacitors spread
too far over process and temperature for an untrimmed RC filter, so at
start-up a 5-bit search trims R1 and R2 together until the band-pass output
is in phase with a clock-locked 1 MHz calibration tone.

The signal path is built of two class-AB translinear-loop DOCCIIs and one
translinear multiple-output current amplifier (MO-CCCA) on g5v0d10v5
devices, from the MCU's analog supply VDDA (3.0 to 3.6 V). The search logic
runs from VDDD (1.62 to 1.98 V) and reaches the analog side through level
shifters. The DOCCII and the MO-CCCA are drawn; every figure of this
datasheet that comes from a whole-circuit simulation uses their extracted
netlists (Magic, capacitance only), with the other blocks from their
schematics.

1.1 Block diagram
~~~~~~~~~~~~~~~~~

The input current, the low-pass feedback of DOCCII 1 and the high-pass
feedback of DOCCII 2 are summed at the MO-CCCA input, whose five outputs
feed the integrator C1, the R2 string, the band-pass load and the pair of
outputs that only the comparator sees.

::

    iin --> in --+-- MO-CCCA --+-- o1 --> n1 -- C1 -- vss         (held at vcm in reset)
                 |             +-- o2 --> R2 string -- foot gate -- vcm
                 |             +-- o3 --> bp -- 20k -- vcm --> ADC
                 |             +-- o4 --> cp -- load string, MIM, lag replica --+
                 |             +-- o5 --> cn -- load string, MIM, lag replica --+
                 |                        sampling caps reset to vcm -- StrongARM -- latch -- decision
                 +<- Z- -- DOCCII 1 (Y = n1, X -- R1 string -- tap gate -- vcm) -- Z+ --> lp -- 20k --> ADC
                 +<- Z- -- DOCCII 2 (Y = R2 tap, X -- C2 -- vss)                  -- Z+ --> hp -- 20k --> ADC
    clk, rst_n, tone_sync --> cal_search (VDDD) -- one-hot code --> 32 level shifters --> the four strings
                                  +-- sample --> level shifter --> reset switches and dummies
                                  +-- strobe --> level shifter --> StrongARM
    iref --> cascode bias mirrors --> IA, IB, the conveyors and the replicas

With R = 10 kOhm (res_high_po) and C = 16 pF (cap_mim_m3_1) the transfer of
the band-pass output is s C1 G2 / D(s), with
D(s) = s^2 C1 C2 H(s) + s C1 G2 / K + G1 G2, so that
w0 = 1 / sqrt(R1 R2 C1 C2) and Q = K sqrt(C2 R2 / (C1 R1)) for H = 1.
H(s) is the lag of the high-pass path (R_X2 in series with C2 and the pole
on the R2 tap). The expression holds around f0. Well above f0 the
high-pass loop runs out of bandwidth and the input current reaches bp
through the MO-CCCA, so bp is not attenuated as the expression predicts
and rises again at tens of MHz.

Every output is a voltage across its own on-chip 20 kOhm load to vcm and
the ADC's sampling network (section 4).

2 Pins
------

The analog macro and the search logic together form the IP. Its pins are
listed below; the levels of the logic pins are those of VDDD.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdda, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and the one ground
   * - vddd
     - supply
     - 1.62 to 1.98 V
     - search logic supply
   * - vcm
     - input
     - 1.65 V
     - common mode; every resistor and load returns here
   * - iref
     - input
     - 10 uA
     - reference current sourced into the IP
   * - iin
     - input
     - current
     - sensor current from 1 MOhm or more to vcm, with at most 2 pF at the pin; the 10 uA peak tone during calibration
   * - lp, bp, hp
     - output
     - vcm ± 0.6 V
     - filter outputs, each across its own 20 kOhm load, with the ADC's sampling network of 2 pF behind 1 kOhm
   * - clk
     - input
     - VDDD
     - 8 MHz search clock
   * - tone_sync
     - input
     - VDDD
     - high for one clock at each rising zero crossing of the tone
   * - rst_n
     - input
     - VDDD
     - asynchronous reset, released on any clock edge
   * - restart
     - input
     - VDDD
     - high on a clock edge restarts the calibration as a reset release does
   * - override_en, override_code[4:0]
     - input
     - VDDD
     - while override_en is high the trim code follows override_code and no search runs; dropping it restarts the calibration
   * - done
     - output
     - VDDD
     - calibration ended (search finished, tone missing, or override)
   * - code[4:0]
     - output
     - VDDD
     - trim code, 14 during reset
   * - tone_missing
     - output
     - VDDD
     - the tone stopped before the search ended; code is 14
   * - at_code0, at_code31
     - output
     - VDDD
     - the search ended at an end of the trim range

3 Calibration
-------------

The MCU holds rst_n low while VDDA comes up, starts the 1 MHz tone of 10 uA
peak on iin, raises tone_sync for one clock at each rising zero crossing,
and releases rst_n on any clock edge. While rst_n is low C1 and C2 are held
at vcm, the bias filters are bypassed and the trim holds code 14. rst_n
must stay low for at least 14.6 us after VDDA reaches 90 %, because the
drawn DOCCII's and MO-CCCA's own references take up to 10.8 us to start
(section 6).

tone_sync is launched by the MCU on the clock edge at the crossing and
taken by the logic on the next edge, as rst_n is after its release; the
top bench changes both 10 ns after the launching edge.

The tone's rising zero crossing must lie within 1 ns of the clock edge on
which tone_sync rises. A skew between them moves the two sampling instants
against the tone as a delay of the logic does, and each ns of it moves f0
after calibration by about 0.30 %, because the phase of cp - cn at the
calibrated code falls by 119 to 122 degrees per unit of ln f (model bench
AC of the whole IP at slow_cold and fast_hot, by hand). The f0 budget of
section 5 holds 1 ns of skew.

After the release the logic waits 8 tone periods, then runs a 5-bit
successive approximation from the most significant bit. Each trial code
settles for 3 periods and is judged in the 4th. In that period sample holds
the comparator side of both sampling capacitors at vcm from the rising to
the falling zero crossing, and strobe fires the StrongARM at the next
rising crossing, so the comparator sees (cp - cn)(rising) - (cp - cn)(falling)
and the DC offset of cp - cn cancels. A high decision (f0 above the tone)
keeps the bit. The search ends 28.74 us after the release with done high
(top bench, run L). The code is then held, so f0 follows temperature and
supply as the untrimmed filter does. The 3 % window holds at the
temperature and supply of the calibration. With the code held, a change of
temperature across the range takes f0 out of the window, so the MCU must
raise restart after the temperature has moved.

::

    tone       /\  /\  /\  /\  /\  /\  /\  /\  /\  /\  /\  /\  /\  /\      1 MHz
    tone_sync  _|___|___|___|___|___|___|___|___|___|___|___|___|___|__    one clock each
    rst_n      __/''''''''''''''''''''''''''''''''''''''''''''''''''''''
    step          |<-- wait, 8 periods -->|<-- bit 4: 3 + 1 -->|<- bit 3 ...  -> done
    sample                                            _/''\_               rising to falling crossing
    strobe                                                  |              next rising crossing
    code       14  14                      16                  8 or 24 ...

The judgement of one trial is timed in 125 ns clocks from the clock edge at
the rising zero crossing that opens the trial's last period, as the table
below gives.

.. list-table::
   :header-rows: 1

   * - event
     - clock
   * - sample rises
     - 0
   * - sample falls, at the falling zero crossing
     - 4
   * - strobe, at the next rising zero crossing
     - 8
   * - decision taken and the next trial code applied
     - 9

A tone that stops before the search ends sets tone_missing and ends the
search with code 14; a result at code 0 or 31 sets at_code0 or at_code31,
because f0 may then still lie beyond the trim range. With override_en high
the MCU's code is applied and no search runs; when override_en falls, the
calibration starts again as after a reset release.

4 Electrical characteristics
----------------------------

The figures below come from run E, a whole CI run (`signoff run` on every
configuration) in a fresh clone of commit 2849b04 with an empty HOME, in
which all three configurations ended SIGNOFF PASS. Every figure of the
table read the same in run C (commit 28525db) but the dynamic range at tt,
whose noise run then found a wrong operating point (section 7). The
DOCCII and the MO-CCCA are simulated from their extracted layouts, every
other block from its schematic, and the search logic runs in Icarus through
d_cosim. The corners are tt (3.3 V, 27 C, VDDD 1.8 V), slow_cold (ss,
3.0 V, -40 C, poly and MIM high, VDDD 1.62 V) and fast_hot (ff, 3.6 V,
85 C, poly and MIM low, VDDD 1.98 V). iin is driven from 1 MOhm to vcm
with 2 pF. More capacitance at iin lowers the loop's phase margin below
45 deg. Every output carries the ADC's sampling network, 2 pF behind
1 kOhm, and f0 and Q are given at the pins with it. The calibration does
not see the output load, so another sampling network moves f0 and Q at the
pins: a larger capacitance takes f0 after calibration out of the 3 %
window, and no load at all takes the untrimmed Q at fast_hot below 0.88.

The rows of the top bench come from run L, a whole CI run in a fresh clone
of commit 2d063a0 with an empty HOME, after the bench's MCU clock and
tone_sync became digital sources whose edges lead by d_cosim's output delay
(failures note, item 32), so that strobe and sample reach the IP at the
routed delay, 1 ns earlier than in run E. Its calibrated codes and f0 at
the three corners and at 7 of the 8 mismatch samples equal run E's; mismatch
sample 3 ended at code 11 (1000.7 kHz) where run E ended at code 12
(984.1 kHz). The release of rst_n now lies 10 ns after its clock edge.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - bench
   * - f0 after calibration (kHz)
     - 970 to 1030
     - 987.4 (code 14)
     - 992.4 (code 2)
     - 988.0 (code 27)
     - top
   * - f0 after calibration, 8 mismatch samples (kHz)
     - 970 to 1030
     - 981.3 to 1000.7
     -
     -
     - top
   * - calibration time after reset release (us)
     - at most 48
     - 28.74
     - 28.74
     - 28.74
     - top
   * - band-pass THD, 10 uA peak at 1 MHz (dBc)
     - at most -40 (stretch -50)
     - -59.0
     - -50.6
     - -54.8
     - top
   * - VDDA current, from the transient (uA)
     - at most 400 at tt
     - 384.1
     - 330.9
     - 439.4
     - top
   * - untrimmed band-pass Q
     - 0.88 to 1.12
     - 1.021
     - 1.075
     - 0.928
     - ac
   * - untrimmed band-pass Q, 30 mismatch samples
     - 0.88 to 1.12
     - 0.982 to 1.068
     -
     -
     - ac
   * - dynamic range, 10 kHz to 2 MHz (dB)
     - at least 58 (stretch 64)
     - 65.4
     - 64.7
     - 64.4
     - dr
   * - largest f0 step between codes (%)
     - at most 1.8
     - 1.754
     - 1.765
     - 1.743
     - trim
   * - trim span up / down (%)
     - at least +25 / at most -25
     - +27.12 / -25.47
     - +27.12 / -25.57
     - +27.26 / -25.41
     - trim
   * - phase margin, codes 0 / 14 / 31 (deg)
     - at least 45
     - 66.9 / 58.3 / 50.4
     - 67.1 / 59.7 / 53.1
     - 70.7 / 59.7 / 49.8
     - stab
   * - bias settling after VDDA at 90 % (us)
     - at most 10
     - 2.07
     - 2.73
     - 1.36
     - startup
   * - comparator offset sigma, 30 samples (mV)
     - at most 3
     - 2.15
     -
     -
     - comp
   * - smallest device margin V_DS - V_DSAT (mV)
     - at least 50
     - 104.2
     - 121.8
     - 71.4
     - headroom
   * - level shifter delay, rise / fall (ns)
     - at most 1.5
     -
     - 0.77 / 0.96 at VDDA 3.6 V
     -
     - lsx
   * - model's calibrated f0 against the transistors' (%)
     - at most 2
     - 1.74
     - 1.72
     - 1.74
     - model
   * - model's Q at its calibrated code
     - 0.88 to 1.12 at tt
     - 1.016
     -
     -
     - model

The rows of the search logic (logic bench, reset test, setup and hold
slack, routing, the routed delay table) are given in section 8. Every
figure above is simulated with the DOCCII and the MO-CCCA extracted and the
other blocks from their schematics, but the two model rows, which compare
the real-number model, fitted to such simulations, with the transistors.

The dynamic range is the band-pass output at 1 % THD (805, 747 and 668 mV
peak, at 39.0, 33.9 and 35.9 uA peak input) against the output noise from
.noise at the code nearest 1 MHz (305, 308 and 285 uV rms). The noise of the
clocked comparator is not part of this figure, because ngspice has no
periodic noise analysis. The two drawn blocks meet their own rows on their
extracted netlists: the DOCCII's current gain error is 2.48, 2.22 and
2.73 % (limit 3 %) and the MO-CCCA's output spread is 0.72, 0.64 and
0.78 % (limit 2 %) at tt, slow_cold and fast_hot.

5 f0 before and after trim
--------------------------

The untrimmed f0 spreads from 808 to 1236 kHz over the three corners, and
the calibration brings it within 1.9 % of 1 MHz at the corner where the
calibration runs and over the mismatch samples. The table gives f0 at the
untrimmed code 14 and after calibration, from the top bench of run L; run E
gave the same figures but for mismatch sample 3 (code 12, 984.1 kHz,
Q 0.986).

.. list-table::
   :header-rows: 1

   * - case
     - untrimmed f0 (kHz)
     - code
     - calibrated f0 (kHz)
     - Q after calibration
   * - tt
     - 987.4
     - 14
     - 987.4
     - 1.021
   * - slow_cold
     - 807.8
     - 2
     - 992.4
     - 1.025
   * - fast_hot
     - 1236.2
     - 27
     - 988.0
     - 1.001
   * - tt, mismatch sample 1
     - 972.6
     - 13
     - 989.0
     - 1.006
   * - tt, mismatch sample 2
     - 980.5
     - 13
     - 997.3
     - 1.014
   * - tt, mismatch sample 3
     - 950.9
     - 11
     - 1000.7
     - 0.980
   * - tt, mismatch sample 4
     - 1000.4
     - 14
     - 1000.4
     - 1.005
   * - tt, mismatch sample 5
     - 984.5
     - 14
     - 984.5
     - 1.016
   * - tt, mismatch sample 6
     - 998.1
     - 14
     - 998.1
     - 1.024
   * - tt, mismatch sample 7
     - 964.4
     - 13
     - 981.3
     - 0.987
   * - tt, mismatch sample 8
     - 977.1
     - 13
     - 994.0
     - 0.991

The band-pass response before (dashed) and after (solid) the calibration
at the three corners is shown below (top bench, run E). This curve, the
calibration transient below, the two of section 7 and the yield of
section 9 are generated: scripts/plots.tcl (what make plots runs) drew
them with gnuplot from run E's own data files and the model's long
records of section 9.

.. image:: bp_response.png

The trim code during the calibration at the three corners is shown below
(top bench, run E). The logic holds code 14 through the reset and the
8-period wait, then tries one bit every 4 tone periods from the most
significant one.

.. image:: calibration.png

The f0 error after calibration is budgeted as the table below gives,
from the plan's budget (architecture, second edition, section 5.3). The
routed delays of sample and strobe are no longer a budget line, because
the top bench applies them at each corner (section 8); the MCU's clock to
tone skew (section 3) takes their place.

.. list-table::
   :header-rows: 1

   * - source
     - f0 error
   * - quantization, step at most 1.8 %, centred
     - 0.9 %
   * - lock phase over corners and crossings
     - 0.5 %
   * - load change on cp and cn between the two samples
     - 0.1 %
   * - clock to tone skew, 1 ns at 0.30 % per ns
     - 0.3 %
   * - comparator offset, 2.2 mV sigma against 11 mV per %
     - 0.6 % (3 sigma)
   * - residue of the double sampling
     - 0.2 % (3 sigma)
   * - filter noise at cp - cn at the two instants
     - 0.3 % (3 sigma)
   * - total, deterministic terms plus the root sum of the random ones
     - 2.5 %, against 3 %

The noise line is now measured: the model bench's noise run gives 478 to
602 uV rms of cpl - cnl at each sampling instant over the three corners,
nearly uncorrelated between the two (coefficient -0.06 to +0.03, run E).
The change the comparator sees then carries at most 0.85 mV rms, 0.23 %
at 3 sigma against 11 mV per %, inside its 0.3 % line.

The mismatch samples' DC offset of cp - cn reaches 113 mV, which the
correlated double sampling removes from the decision. At the six crossings
of passives against transistors the search ends at code 28 (1011.6 kHz,
ss with low R and C at -40 C) and code 1 (971.6 kHz, ff with high R and C
at 85 C); the design review, section 7, gives every crossing.

6 Power-up and reset
--------------------

While rst_n is low the filter's capacitors are held at vcm and the bias
filters are bypassed, so the release of rst_n only opens switches. The bias
currents settle within 2.8 us of VDDA reaching 90 %, but the references
inside the drawn DOCCII and MO-CCCA charge their filter capacitors for up
to 10 us (startup bench, blocks_awake_us: 8.9, 10.0 and 9.4 us at tt,
slow_cold and fast_hot; up to 10.8 us at the crossings). A release before
they are awake latches the filter for up to 28 us.

The MCU must therefore hold rst_n low for at least 14.6 us after VDDA
reaches 90 %, which the top bench does. After the release n1, x2 and bp stay
within 39.7 mV of their final values (startup bench, run E).

7 Noise and linearity
---------------------

The output noise at bp, at the code nearest 1 MHz, is shown below for the
three corners (dr bench, run E, .noise of the whole IP).

.. image:: noise_spectrum.png

The spectrum peaks at the filter's f0 at every corner (986, 995 and
995 kHz at tt, slow_cold and fast_hot). The dr bench fails when its spectrum has no peak
between 300 kHz and 3 MHz; in run C the tt noise run had found its
operating point only by ngspice's transient fallback and peaked near
1.7 MHz, which a 1 TOhm shunt on every node now prevents (failures note,
item 27).

The band-pass THD at 1 MHz against the input amplitude comes from the dr
bench's 10 us transients at the same code, over the last 6 us. The model's
THD at tt (make model-thd) is drawn beside it as a dashed line; section 9
says why it lies lower.

.. image:: thd_amplitude.png

The table below gives the same points (dr bench, run E; model from make
model-thd by hand, with the parameters of run E's model bench at tt). The
input at 1 % THD is 39.0, 33.9 and 35.9 uA peak.

.. list-table::
   :header-rows: 1

   * - input (uA peak)
     - tt (dBc)
     - slow_cold (dBc)
     - fast_hot (dBc)
     - model, tt (dBc)
   * - 2
     - -73.7
     - -64.4
     - -69.1
     -
   * - 5
     - -65.6
     - -56.4
     - -61.1
     - -80.8
   * - 10
     - -59.1
     - -50.4
     - -54.8
     - -68.8
   * - 15
     - -54.8
     - -47.2
     - -50.8
     - -61.8
   * - 20
     - -51.3
     - -45.2
     - -47.7
     - -56.8
   * - 30
     - -44.9
     - -43.0
     - -42.4
     - -49.9
   * - 40
     - -39.5
     - -36.0
     - -38.6
     - -45.0
   * - 60
     - -28.9
     - -22.4
     - -30.4
     - -38.4

8 Search logic
--------------

cal_search is synthesisable SystemVerilog on VDDD. It was taken through the
stock OpenROAD flow on sky130_fd_sc_hd, timed at the slow (ss, -40 C,
1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate and
the 8 MHz clock. The results below come from run E; run D (commit
3f7515f, the same RTL) read the same.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - worst setup slack (ns)
     - at least 0
     - 0.136 (slow), 1.386 (fast)
   * - worst hold slack (ns)
     - at least 0
     - 0.229 (slow), 0.168 (fast)
   * - routing violations
     - 0
     - 0
   * - cells, including taps
     -
     - 369
   * - cell area (um2)
     -
     - 2544.9
   * - strobe rising, clock to pin (ns)
     -
     - 1.60 (slow), 0.54 (fast)
   * - sample falling, clock to pin (ns)
     -
     - 1.78 (slow), 0.59 (fast)

The strobe and sample delays are taken on the routed netlist into the
15 fF of a level shifter's input, without the derate. OpenSTA also reads
the typical Liberty (tt, 25 C, 1.80 V) for these two delays alone. The top
and model benches apply them at each analog corner by its process, as the
table below gives (flow/routed_delays.tcl, from the flow run of commit
a6e9829 by hand). The flow bench's delay_table row holds the routed delays
within 0.1 ns of the table, and read 0.0003 ns (run E). In the top bench
d_cosim adds its own output delay of 5 ns after them, and the logic's clock
table leads the MCU's clock by the same 5 ns, which takes it out: the
strobe crossed VDDD/2 at the IP 0.9, 1.7 and 0.6 ns after the MCU's clock
edge at tt, slow_cold and fast_hot (top bench by hand, extracted DOCCII and
MO-CCCA, the other blocks from their schematics).

.. list-table::
   :header-rows: 1

   * - analog corner
     - Liberty corner
     - strobe rising (ns)
     - sample falling (ns)
   * - tt
     - tt, 25 C, 1.80 V
     - 0.787
     - 0.860
   * - slow_cold and the ss crossings
     - ss, -40 C, 1.60 V
     - 1.599
     - 1.775
   * - fast_hot and the ff crossings
     - ff, 100 C, 1.95 V
     - 0.542
     - 0.585

The self-checking logic bench runs cal_search around the real-number model
held to the trim law, over 174 cases: untrimmed f0 from -19 to +28 % in
0.5 % steps, the reset released on each of the 8 clock phases of a tone
period, restart in the wait, in a trial and after done, the override, a
tone that stops at 9 points, and the comparator offset at +3 and -3 sigma.
It read 0 failures, the Icarus reset test 0 unknown outputs, and a planted
polarity slip in the search was caught (run E, as in run D).

9 Real-number model
-------------------

The model (model/biquad_model.sv) is a state-variable form of the loop
equation with the high-pass path's lag H on the s^2 term. It reads f0, Q,
gain, the cp - cn lock frequency and the lag of H at every code, the
compression of two tones, the comparator's trip point, the level
shifters' delays and the filter noise at the comparator's input from one
parameter file, which the model bench writes from simulations of the whole
IP at its corner, and it is driven by the same cal_search RTL. The noise is
the rms of cpl - cnl from 10 kHz to 20 MHz at code 14 (.noise of the whole
IP) with its correlation over the 0.5 us between the two samples. The
model bench then runs the top deck's calibration on the transistors at the
same corner and compares the two calibrated f0 values.

The table below gives the model bench's figures at the three corners
(run E; runs L and M read the same).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - model's calibrated code and f0 (kHz)
     -
     - 13, 1004.6
     - 1, 1009.5
     - 26, 1005.2
   * - transistors' calibrated code and f0 (kHz)
     -
     - 14, 987.5
     - 2, 992.4
     - 27, 988.0
   * - f0 difference (%)
     - at most 2
     - 1.74
     - 1.72
     - 1.74
   * - model's Q at its calibrated code
     - 0.88 to 1.12 (tt)
     - 1.016
     - 1.020
     - 0.996
   * - noise of cpl - cnl, 10 kHz to 20 MHz (uV rms)
     -
     - 547.8
     - 477.9
     - 602.1

The model's search ends one code lower than the transistors', one trim
step higher in f0, at every corner: the transistors' decisions turn about
1 % below the lock frequency that their AC runs give, and the model's turn
at it. Both results lie within the f0 window.

Two long records run the model outside CI (make model-yield and make
model-thd, by hand), with the parameters of run E's model bench at tt,
which equal those of the same bench run by hand on commit d5af7b9. For the yield,
each of 1,000 draws scales f0 at every code by a factor drawn with the
untrimmed f0 sigma of the transistor circuit under mismatch (1.749 %, run E, ac
bench, 30 samples at tt), adds a comparator offset drawn with the comp
bench's sigma (2.15 mV) and runs the calibration with its own noise seed.
The table below gives the result of one run on 4 workers (28.8 minutes).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - f0 within 3 % of 1 MHz after calibration
     - 1,000 of 1,000 draws (100.0 %)
   * - f0 after calibration, smallest to largest (kHz)
     - 984.8 to 1011.1
   * - mean and sigma (kHz)
     - 998.2 and 5.36

.. image:: model_yield.png

A planted fault in the bias block, one unit of IA's output mirror left
out, raises the model's Q at its calibrated code from 1.016 to 1.140 at
tt, which the model_q row (0.88 to 1.12) catches (run E, fault check).

The model's THD against amplitude is drawn beside the transistors' in
section 7. Its only nonlinearity is the compression law fitted to the
fundamentals of two tones, so it holds odd harmonics only and lies 5 to
15 dB below the transistor circuit at tt from 5 to 40 uA: it bounds the
compression, not the distortion of the IP.

10 Layout
---------

The DOCCII and the MO-CCCA are drawn by Magic Tcl scripts with
common-centroid mirrors, dummies at the row ends, guard rings and
isolated p-wells in deep N-well for the NMOS whose body is not vss. Both
have zero DRC errors and an LVS match (signoff run on each block's own
configuration by hand, commit bc134e5, and in run E). The
DOCCII covers 53,912 um2 and the MO-CCCA 177,530 um2 (signoff's area
figures).

.. image:: docc_layout.png

.. image:: mocca_layout.png

11 Open items
-------------

Every row of the sign-off is met (run E, and runs L and M, fresh-clone CI of
commits 2d063a0 and 346fe83 after the top bench's last change). The items below lie outside its
rows and are not met yet; the pending list holds each with its reason.

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - untrimmed Q at the passive crossings
     - 0.844 and 1.141 (limits 0.88 and 1.12; make crossings, by hand); three attempts recorded in the failures note, item 26
   * - trim step and span at the passive crossings
     - 1.813 % and -24.72 % (limits 1.8 and -25 %; make crossings, by hand); three attempts recorded in the failures note, item 26
   * - K against IB/IA
     - slope 0.21 to 0.22, not 1 as the translinear law asks, because the MO-CCCA's device ratio sets K; three attempts reached 0.82 at best, with 43.8 deg of phase margin at code 31 (failures note, item 31)
