.. ==========================================================================
.. failures.rst  --  design failures met and how they were fixed
.. ==========================================================================

Design failures
===============

Each failure below was met while building the biquad. The run named with it
is the one that showed it. Every figure here comes from schematic
simulation unless it says that it comes from the extracted DOCCII or
MO-CCCA, or from the real-number model.

1. MO-CCCA dead at power-up
---------------------------

The first MO-CCCA drew no current from its ia and ib pins once it was fed by
the bias cell's cascode sinks instead of ideal sources (startup bench, tt: ia
and ib fell to 9 nA and 17 nA after the ramp). Its cascode gate generators
vcp, vcn and vmc each needed another's current, so the all-off state was
stable. Pvnc now has its gate at vss, so vcn forms from ia alone, and two
1/20 NMOS (Nsu1, Nsu2) pull vcp and vmc down at power-up. The startup bench
now settles before VDDA reaches 90% at all three corners.

2. d_cosim hangs on a wide output port
--------------------------------------

ngspice 45 hung without a message once the search logic set bit 7 of its
39-bit output vector. Small tests showed the hang for any output port wider
than 32 bits with bit 7 set, and never for ports of 32 bits or fewer. The
co-simulated wrapper now has two output ports, status[6:0] and taps[31:0].
The logic also could not restart after the transient, so the AC of the
calibrated filter runs in a second ngspice process. In a clone whose path
held capitals, Icarus found no library (ngspice lowers the case of sim_args)
and the mismatch runs hung until their time-out; the top bench now links the
library into its run folder under a lower-case name.

3. Unstable current loop at first integration
---------------------------------------------

The first whole core had a phase margin of -80 deg at 13 MHz (stab bench,
tt). The loop gain flattens near K R2/R_X2, about 5, above 5 MHz, and two
blocks added far more lag there than their bandwidth suggested. The DOCCII's
X follower rang with C2 near 8 MHz because the gates of its output pair were
fed only through the translinear loop's high-impedance nodes, and the
MO-CCCA's input impedance was inductive (1 kOhm at 1 MHz, 10 kOhm at 25 MHz)
because the gates of its input pair followed the input through C_gs. The
DOCCII's output gates are now bootstrapped to Y by 2.5 pF MIM capacitors, the
MO-CCCA has a regulated input of about 0.9 kOhm, and the 3 pF high-pass loop
pole of the plan sits on the R2 tap. The stab bench now shows 48 to 73 deg at
codes 0, 14 and 31 over the three corners.

4. Band-pass output not in phase at the pole frequency
------------------------------------------------------

R_X of the second DOCCII is in series with C2 and puts a zero at
1/(C2 R_X2), near 4 MHz, into the band-pass transfer. At the pole frequency
the band-pass output therefore leads the input, and the frequency at which
it is in phase lies 9 to 12% above the band-pass peak (ac bench, tt). A
search that locks the phase alone would leave f0 about 10% low. The ADC's
2 pF behind 1 kOhm lags bp by a further 14 deg, which cp and cn do not see.
The first whole-circuit run, with neither effect compensated, ended at code 26
with f0 near 870 kHz (top bench, tt). Each of cp and cn now carries a 3.5 pF
MIM to vss, a lag of about 24 deg at 1 MHz, so cp - cn is in phase at the
band-pass peak. With the later R14 of 8.69 kOhm the search ends at code 15
with f0 = 999.75 kHz (top bench, tt).

5. Q low once R_X and the loop pole were in
-------------------------------------------

With R_X2 at 2.3 kOhm and the 3 pF tap pole, Q fell to 0.79 at tt (ac
bench). The bias now feeds IB/IA = 4 instead of 2, which re-centres K and
gives Q = 0.91 to 0.95 over the three corners, with the phase margin still
above 48 deg.

6. Trim step outside its window at the corners
----------------------------------------------

The f0 step per code changes with the process corner, because R_X and the
gates' R_on do not follow the poly. Three trim laws were tried (trim bench at
tt, slow_cold and fast_hot):

1. ratio 1.0201, no correction: step 1.80 / 1.84 / 1.75 %, fast_hot down span
   -24.97 %;
2. ratio 1.0203 with a falling ratio along the code: 1.77 / 1.82 / 1.71 %;
3. R_X2/K left out of R2's string, ratio 1.01849: 1.75 / 1.81 / 1.71 %,
   fast_hot down span -24.88 %.

Even steps along the code were reached, but the step at slow_cold and the span
at fast_hot cannot both be met with one law while the corners differ by about
6 % in step. The rows stay pending with these figures.

7. Output offsets under mismatch
--------------------------------

Under mismatch the DC offset of cp - cn reaches tens of mV (ac bench, 30
samples), against about 8 mV per percent of f0. The mirrors that carry o1, o4
and o5 are sized for bandwidth, not for 40 nA. f0_cal_mismatch and
q_untrimmed_mismatch stay pending.

8. R_X that moves against the poly
----------------------------------

The redesigned DOCCII's R_X at 1 MHz came to 2270, 1949 and 2514 Ohm at tt,
slow_cold and fast_hot on a constant 10 uA bias (conveyor cell bench), so
the non-poly share of R1 fell where the poly rose. That spreads the trim
step further than the first circuit's flat R_X did, and it lowered Q at
fast_hot to 0.880 (ac bench). d ln R_X / d ln I measured -0.85 to -0.95.
DOCCII 1 now takes 72 % of its bias from a constant-gm cell with a poly
resistor, which brings R_X1 plus the tap gate to +8.7 % and -10.5 % against
the poly's +9.8 % and -11.2 % (run by hand, bias and conveyor alone).
DOCCII 2 and the lag replicas stay on the constant bias, because a lower
R_X2 at fast_hot took the phase margin at code 31 from 48 to 28 deg (stab
bench, fast_hot).

9. Phase margin lost to the higher K
------------------------------------

The new MO-CCCA needs K near 1.75 for Q near 1, and with the 3 pF tap pole
the whole core had 27.9 deg at code 31 (stab bench, tt). The tap pole is
now 4 pF (45 by 45 um), which gives 47.0 to 70 deg over the codes and
corners at a Q of 0.88 to 0.94 (stab and ac benches). The margin and Q now
trade against each other through the tap pole and K, and neither has room
left at fast_hot.

10. Extracted DOCCII in the whole circuit
-----------------------------------------

With the drawn DOCCII's extracted netlist in the core, Q fell to 0.852 and
the phase margin at code 31 to 43.9 deg at fast_hot (ac and stab benches,
extracted DOCCII). Two causes were found. The schematic wrote the loop and
X-pair devices as wide multi-finger devices (nf of 4 to 20), while the
layout draws them as 5 and 7 um single-finger units, and ngspice biases the
two differently: R_X at 1 MHz read 2526 Ohm from the schematic against
2769 Ohm from the extraction at fast_hot, which cost about 2.6 % of Q. The
extracted wiring on the loop nodes (a, b and y carried 231 to 339 fF
against 0 to 10 fF estimated) cost about 3 % more. The schematic now
writes the drawn units, the bootstrap capacitors CB1 and CB2 shrank from
35 to 16 um a side, MU2 and MT3 moved next to the mirror gates they drive,
and the tap pole xchp went from 4 to 3 pF. With both blocks extracted, Q
reads 1.020, 1.053 and 0.926 and the smallest phase margin 55.9, 58.2
and 54.6 deg at tt, slow_cold and fast_hot (ac and stab benches by hand,
extracted DOCCII with the schematic MO-CCCA). The schematic itself now
misses the margin at fast_hot (43.1 deg), so the whole-circuit benches
simulate the extracted blocks.

11. Well diodes that upset the operating point
----------------------------------------------

The kit's pw2dn, ps2dn and pw2nd diodes drew microamps at the operating
point, or stalled a transient, wherever no ideal source drove their nodes
(block benches). The deep N-well junctions of the schematics are fixed
capacitors at the kit diodes' reverse-bias values instead, until the
extraction replaces them.

12. Reset release disturbs the IA line
--------------------------------------

Releasing rst_n opens the bypass of the MO-CCCA's bias filters and moves
its IA current by about 4 %, which has not settled 12 us later (startup
bench, tt, release_shift_pct). The bias settles within 1.4 us of VDDA at
90 % while reset is held. Item 20 gives the cause.

13. Slow decks
--------------

With the new blocks the operating point of the whole core needs gmin
stepping, and the trim bench took about 75 s a code. The decks no longer
compute an operating point of their own before each AC or noise analysis,
since ngspice computes one for it.

14. Bias settling at slow_cold
------------------------------

The startup row, met by the first circuit, read 10.20 us at slow_cold on the
second (fresh-clone run, startup bench); tt and fast_hot settle well inside
10 us. Item 19 gives the cause and the fix.

15. Noise analysis with a save list
-----------------------------------

With a save list of node voltages ngspice ran no noise analysis at all
("no data saved for Noise analysis"), so the dr rows gave no figure in the
fresh-clone run. The dr bench clears the list before its two noise runs and
saves the band-pass output alone again for the tone runs.

16. Noise contributors named two ways
-------------------------------------

ngspice 45 names a kit MOSFET's entries in the noise summary with dots
(onoise_total.m.x...) and a resistor's with underscores, and the ranking
read only the second form, so it listed resistors alone. It now reads both,
and its test cases carry the names as ngspice printed them in the dr bench.

17. Run signature on lines that move
------------------------------------

The two top runs were compared on cp - cn and four bias lines. At
slow_cold, with no mismatch, cp - cn's tone average differed from its
operating point by 1.08 mV (the rectified tone), and ibd1 by 1.93 mV,
because the constant-gm cell's start-up loop oscillated (item 19), and the
bench failed as if the runs had drawn two mismatch samples. The signature
now uses six bias lines and leaves cp - cn out.

18. Constant-gm noise in the band-pass output
---------------------------------------------

With DOCCII 1 taking 72 % of its bias from the constant-gm cell, the dr
bench at tt gave 57.09 dB (865.7 uV rms, row limit 58 dB), and the
constant-gm cell's diode Mgn1 alone made 65 % of the output noise power,
because the share reached DOCCII 1 unfiltered. A filter of two long NMOS in
triode (about 1.4 MOhm) and a 4.1 pF MIM on the gate of the share's mirror,
bypassed while hold is high, brought the output noise of the same deck
from 1081 to 443 uV rms (noise runs alone, by hand, tt).

19. Start-up loop of the constant-gm cell
-----------------------------------------

The startup row read 10.20 us at slow_cold because ibd1 never settled: the
start-up pull-down Mst2 (1/1, gate on gn near 1.05 V at ss, -40 C) could
hardly sink the pull-up Mst1, so st sat near the threshold of Mst3 and the
loop oscillated, with ibd1 between 8.4 and 11 uA (startup bench, whole
biquad). Mst2 is now 8/1 and holds st at 9 to 18 mV at every corner;
settle_us reads 1.31, 1.82 and 0.84 us at tt, slow_cold and fast_hot. The
stable point at slow_cold carries 7.73 uA in ibd1, not the 9.20 uA that
the oscillating cell's operating point gave.

20. Release disturbance that was the integrator
-----------------------------------------------

The 4 % move of the IA current after the release (item 12) was the
trapezoidal rule's step-to-step ringing in the ammeter current, while the
bias sink's drain current stayed the same to six digits. The startup bench
runs with Gear integration, and release_shift_pct is judged from 100 ns
after the release; the charge that the hold edge pushes through the pin
capacitance in under 1 ns is printed on its own as release_edge_pct
(2.97, 1.36 and 5.48 % at tt, slow_cold and fast_hot). The shift reads
below 0.001 % at the three corners.

21. Lock aimed above the tone
-----------------------------

The top bench at slow_cold ended at code 1 (about 1060 kHz). A lock bench
at a fixed code, with the logic's sample and strobe timing through the
real comparator, put the judgement's flip at +2.1, +3.5 and +1.8 % above
the tone at tt, slow_cold and fast_hot, against about -0.9 % intended.
The tap MIMs xccpt and xccnt had been sized from the stand-in lock table,
and the 1/0.5 sampling switches of the comparator (4.5 kOhm at tt, 6.4 kOhm
at slow_cold) made the sampling instant early behind the 1 pF capacitors.
With 4/0.5 switches and 32 um tap MIMs the flip lies at -0.80, -0.34 and
-0.86 % (lock bench, schematic cells, 4 pF tap pole).

22. Core saturated after the release
------------------------------------

The same top bench at slow_cold still ended at code 3 (1044 kHz) with the
lock mended: after rst_n rises at 5.39 us, x2 ramps to about 2.19 V and n1
falls to vss near 10 us, and the core only recovers between 24 and 35 us,
so the first trials are judged on a saturated filter (reset bench at a
fixed code, schematic cells). With the search's first trial delayed by 18
more periods the run ended at code 5 (1006.8 kHz), but the calibration
then takes 46.75 us against the 48 us limit, so that is not taken. The
cause is not found yet; a release 6 us later (11.4 us) gave the same code 3
(top bench, slow_cold, extracted blocks), so it is not the bias settling.
With both blocks extracted the top bench ends at code 16 (955.0 kHz) at tt
and code 0 at slow_cold, and tap MIMs of 35 and 38 um give the same code
at tt. f0_cal_typical and f0_cal stay in the pending list.

The cause was then found in the drawn blocks' own start-up. While hold is
high, the DOCCII's NMOS reference nc charges its 45 um filter MIM from
about 1 uA, and the MO-CCCA's nref charges Cfn from 2 uA, while their PMOS
sources are already on. Both blocks drive tens of uA into the filter
until they settle, 7.9, 10.0 and 8.2 us after VDDA at 90 % at tt,
slow_cold and fast_hot (blocks alone, extracted). A release before that
pulls n1 below the range of DOCCII 1, whose class-AB X stage then sources
about 95 uA, and the loop holds n1 at vss until C2 has drained through
DOCCII 2's X, 18, 28 and 7 us after the release (core at a fixed code,
extracted blocks). The top bench now releases rst_n 14.6 us after VDDA at
90 %, and the core stays in its range at every corner. Four times the
current in the DOCCII's nc branch (MB4, MB8, MB5) and the MO-CCCA's nr
branch would bring the blocks up in about 4.5 us for about 12 uA more
(copies of the extracted netlists with the devices added), but that
change to the drawn blocks is not made yet. With the late release the
search ends at code 15 (971.1 kHz) at tt and code 3 (971.7 kHz) at
slow_cold, and still at code 29 (959.6 kHz) at fast_hot (top bench,
extracted blocks, before the trim law of item 23 and the MO-CCCA change of
item 24). At tt the search kept code 15 although code 14 gives 987.6 kHz,
and refused code 16, so the judgement flips between about 955 and
971 kHz, 3 to 4.5 % below the tone, against -0.3 to -0.9 % in the lock
bench on schematic cells, so the lock network had to be set again on the
extracted blocks.

The tap MIMs xccpt and xccnt set the lock's phase. With the late release,
24, 32, 36 and 40 um ended the search at codes 18, 15, 14 and 12 at tt
(921.7, 970.6, 987.4 and 1022.0 kHz, top bench, extracted blocks). They
are now 36 um. The fresh-clone run with 36 um ends at 987.4 kHz (code
14) at tt, 992.4 kHz (code 2) at slow_cold, 988.0 kHz (code 27) at
fast_hot and 981.3 to 1000.4 kHz over the 8 mismatch samples, against
959.7 to 972.6 kHz with 32 um.

23. Trim range after the extraction
-----------------------------------

With both blocks extracted, R_X1 is higher than the trim law assumed
(r_x 2260 Ohm) and the fixed share of R1 reads about 40 %. The largest step
fell to 1.731 and 1.711 % at slow_cold and fast_hot, but the down span at
fast_hot reads -24.98 % (limit -25 %), and code 0 reaches only 1021.7 kHz
at slow_cold (trim bench, extracted blocks). The law was also tried at a
ratio of 1.01830 before the extraction: step 1.793 % at slow_cold, down
span -24.991 % at fast_hot. The law must be set again on the extracted
R_X.

The f0 of every code at slow_cold and fast_hot fits f0 = A / (R(c) + D)^p
to 0.02 %, with D of 640 and 270 Ohm. From that fit the string's ratio was
raised to 1.0189 and its tilt to -0.00001 per code, which gave a largest
step of 1.744 % and spans of +27.30 and -25.43 % at fast_hot, and 1.765 %,
+27.12 and -25.58 % at slow_cold (trim bench by hand, extracted blocks).

24. Phase margin lost to the drawn MO-CCCA
------------------------------------------

With the MO-CCCA's extracted netlist in place of its schematic, the phase
margin at code 31 fell from 54.6 to 16.1 deg at fast_hot (stab bench).
Deleting the extracted capacitors of one net group at a time showed the
signal nodes of the input regulation loop and the class-AB mirrors (in, q,
a, b, dn, gp, g1, gpp, gnn) as the cause: with theirs removed the margin
read 60.2 deg, while the large capacitances of the bias and filter nets
(each already carrying a MIM) did not matter. Their loads are mostly the
wells of source-tied bodies and long trunks. Moving the input core and the
gp sinks next to D1, X1 and Nf cut q from 153 to 127 fF and g1 from 90 to
68 fF, and the margin at code 31 rose to 25.5, 35.4 and 44.3 deg at
fast_hot, tt and slow_cold (stab bench by hand, extracted blocks), still
short of 45 deg. The remaining loads come from the body wells, so a device
or compensation change in the MO-CCCA is needed.

The loop was then traced to the 2 pF of the sensor at iin. Above the
bandwidth of the MO-CCCA's input regulation loop its input looks
inductive, and the extracted loads on q, a and b had slowed that loop from
about 60 to about 20 MHz, so the input resonated with the 2 pF near
35 MHz and lifted the loop gain where its phase falls fast. N3 and P2 now
sit in the wells of Mn and Mp with their bodies on in, so no well hangs on
q (q fell from 127 to 94 fF), and the input loop's bias was doubled (Pq 30
units, Pc, Nsa, N3 and P2 twice as wide, Nsr and Nsrc 31 units). The
margin at codes 0, 14 and 31 reads 66.8, 58.3 and 50.6 deg at tt, 66.9,
59.8 and 53.3 at slow_cold and 70.5, 59.8 and 50.0 at fast_hot (stab bench
by hand, extracted blocks), and Q moved by less than 0.005. The MO-CCCA
takes about 22 uA more (its own bench at tt, schematic).

25. Headroom deck that never ended
----------------------------------

The headroom row was not judged in CI. Its deck took the smallest of 27
margins in one nested min() of ngspice's let. Without that line the deck
ended in 41 s at tt, with it the run was still busy after 15 minutes. The
command also ran the deck on the schematic netlists, which signoff rejects
because it never reads the circuit under test. The smallest margin is now
taken by the command, and the deck runs on signoff's netlist, in which
each probed device is found by its size and nets, because Magic numbers
the devices of a drawn block. The row reads 133.6 mV at slow_cold
(headroom bench by hand, extracted blocks).

26. Rows missed at the crossings of passives against transistors
-----------------------------------------------------------------

The block benches were run once at the six crossings of the specification's
ranges, with both conveyors and the MO-CCCA extracted (make crossings, by
hand; figures in the design review, section 7). Every block works at every
crossing, but three rows miss where poly and MIM move against the
transistors:

- untrimmed Q reads 0.844 at ss, 3.0 V, 85 C with low R and C, and 1.141
  at ff, 3.6 V, -40 C with high R and C (ac bench; limits 0.88 and 1.12);
- the largest trim step reads 1.813 % at ff with high R and C at -40 C
  (trim bench; limit 1.8 %);
- the downward span reads -24.89 % and -24.72 % at ss with low R and C at
  -40 C and at 85 C (trim bench; limit -25 %).

Cause: R_X of the two conveyors and the trim gates' R_on are 37 to 43 % of
R1 and R2 at these crossings (the trim bench's fixed_share_pct), against
the 18 % that the plan asked for. That share follows the transistors and
the bias, not the poly, so where the poly moves one way and the
transistors the other, the R_X share of each resistor changes: R_X1 takes
a constant-gm share of its bias and follows the poly, R_X2 does not, so
the ratio that sets Q moves with it, and the f0 step per code scales with
the poly's share. A trim law cannot serve both ends: the step spreads
from 1.69 to 1.81 % over the crossings (7 %), while the window between
the downward span and the largest step is 1.707 to 1.8 % (5.4 %).

Fix, not made yet: a lower R_X in both conveyors (about a third of the
present value, by a larger X-stage current or gm/Id) and the same
constant-gm share in R_X2 as in R_X1. A lower R_X2 cost the high-pass
loop its margin before (item 8), so the MO-CCCA's regulation loop and the
tap pole must be re-centred with it. Until then the three rows at these
crossings stand in the pending list.

Three attempts were made in a scratch copy, with every block from its
schematic (the schematic reads Q 0.905 at ss_rclow_hot where the extracted
blocks read 0.844); none landed. The table below gives their figures
(crossing benches of make crossings, run by hand on schematics; stab bench
at fast_hot).

.. list-table::
   :header-rows: 1

   * - figure
     - schematic today
     - attempt 1
     - attempt 2
     - attempt 3
   * - Q, ss_rclow_hot / ff_rchigh_cold
     - 0.905 / 1.127
     - 0.987 / 1.078
     - 0.982 / 1.074
     - 0.910 / 1.134
   * - largest step at ff_rchigh_cold (%)
     - 1.852
     - 1.799
     -
     - 1.815
   * - spans at ss_rclow_hot, up / down (%)
     - +25.72 / -24.48
     - +24.93 / -24.29
     - +24.72 / -24.15
     - +25.38 / -24.31
   * - fixed share, ss_rclow_hot / ff_rchigh_cold (%)
     - 39.2 / 32.3
     - 40.1 / 35.8
     - 40.9 /
     - 40.1 / 35.8
   * - phase margin at fast_hot, code 31 (deg)
     - 55.2
     - 43.6
     -
     - 55.2

Attempt 1 fed DOCCII 1 wholly from the constant-gm cell (Mgo_ibd1 9.75/2,
the iref share removed) and gave DOCCII 2 the 72 % constant-gm share that
DOCCII 1 had. Q and the step came back within their limits at the
crossings and the trim rows held at tt, slow_cold and fast_hot, but both
spans missed at ss_rclow_hot and R_X2, now following the low poly at
fast_hot, cost the high-pass loop its margin at code 31. Attempt 2 moved
the constant-gm cell towards strong inversion (Mgn1 and Mgn2 at 2/2, a
longer Rg) so that its current falls faster than 1/Rg; the spans at
ss_rclow_hot moved the wrong way. Attempt 3 kept attempt 1's change for
DOCCII 1 alone and left DOCCII 2 on iref; the margin came back, but Q and
the step missed again at ff_rchigh_cold.

The step per code follows 0.027 to 0.028 times the poly's share of R1 at
every crossing, so the step and the downward span both hold only for a
fixed share between about 36 and 39 %. The share spreads over 4.3 points
at best (attempt 1) against that 3-point window, because the trim gates'
R_on does not follow the poly. A third of today's R_X (the fix above)
would bring the share near 14 % and the step to about 2.3 % (estimate from
the same fit, not simulated), so it needs new trim strings as well, and
tripling the X-stage current would add some 48 uA to the VDDA current,
which reads 384 uA of its 400 uA at tt. The rows stay pending with the
extracted figures of the whole run.

27. Operating point of the noise run at tt
------------------------------------------

In the fresh-clone run of commit 28525db the dr bench's .noise at tt found
its operating point only through ngspice's transient fallback, after
dynamic gmin, true gmin and source stepping had failed. Its output noise
spectrum peaks near 1.7 MHz and carries about three times the noise below
100 kHz of slow_cold and fast_hot, which peak at 1 MHz as the filter
should. The row read 65.0 dB on it.

Cause: with strobe and sample low, the comparator's input gates (ap and
an, behind the sampling MIMs) have no DC path but the leakage of the open
sampling switches. The op and ac runs of the bench converge with them, but
a noise analysis sets the circuit up again with internal drain and source
nodes on every device with tnoimod = 1, and there Newton fails on these
two gates from every start tried. Code 14 selected from the first
analysis, a converged operating point of that code just before, and a
.nodeset of every node from it all ended in the transient fallback, whose
10 us run leaves the bias filters unsettled. A 1 GOhm from ap and an to
vcm in a copy of the comparator made it converge (dr deck by hand, tt).

Fix: the dr bench sets ngspice's rshunt to 1 TOhm, which gives every node
a DC path. Both noise runs now converge by dynamic gmin stepping, as every
other analysis of the deck does. Against the operating point without the
shunt, the outputs and integrator nodes move by less than 0.4 mV, the
MO-CCCA's input by 2.3 mV and the comparator's floating gates from 1.650
to 1.430 V (op at code 14, tt). At tt the spectrum peaks at 986 kHz and
the row reads 65.43 dB (304.9 uV rms, 805.7 mV full scale, code 14); at
slow_cold it peaks at 995 kHz and reads 64.68 dB (code 1, dr bench by
hand, extracted blocks). The post script prints the peak as noise_peak_khz
and fails when the spectrum has no peak between 300 kHz and 3 MHz. The
fresh-clone run of commit 2849b04 confirmed it: 65.43, 64.68 and
64.41 dB with peaks at 986, 995 and 995 kHz at tt, slow_cold and
fast_hot.

28. Planted layout faults after the drawing steps moved
-------------------------------------------------------

When the drawing steps shared by the DOCCII and the MO-CCCA moved into
layout/shared/draw.tcl, the patches of the two planted layout faults still
named the old lines of docc.tcl and mocca.tcl. The fresh-clone run failed
on the DOCCII's fault check, because the patch no longer applied. Both
patches now change the shared steps, and both faults are caught again
(signoff run on docc and mocca, by hand).

29. Zero-delay logic outputs through d_cosim
--------------------------------------------

The first way of applying the routed strobe and sample delays took them
out of the d_cosim wrapper's 0.45 ns flop delay and gave the whole routed
delay to XSPICE buffers in the top bench. With sample and strobe leaving
Icarus at the instant of the clock edge, the search at fast_hot ended at
code 23 (1058.6 kHz) instead of code 27, because the trial at code 24,
whose lock lies 5 % above the tone, was judged low (model bench, fast_hot,
by hand). The same version raised done and the code outputs for 0.45 ns
at the start, while the wrapper's other outputs were still unknown, so the
top bench read a calibration time of -16.4 us. The wrapper now delays every
output by 0.45 ns again and the bench's buffers add only the rest of the
routed delay. The top bench then ends at code 14 (987.4 kHz) at tt and
code 27 (988.0 kHz) at fast_hot, as before (by hand).

30. Two decks writing one file
------------------------------

The first version of the calibration transient's record had the top deck
write the trim code against time to top_code.dat. The second deck of the
top bench, the AC run at the calibrated code, already writes its code to a
file of that name, so the record left after the bench held one number and
the plot script stopped on it (top bench by hand, tt). Before that, the
record held only the code at time zero, because a vector divided by the
one-point vector of a measurement keeps one point in ngspice; the level is
now divided by the measured value as a number. The record is named
top_calibration.dat.

31. K on the translinear law
----------------------------

The MO-CCCA's gain K follows IB/IA with a slope d ln K / d ln (IB/IA) of
0.21, not 1 (cell bench, schematic, tt, IB/IA from 1.5 to 2.5). Its main
translinear pairs D1/X1 and Pf/Y1 run in moderate inversion for speed, so
their width ratio sets K, and the weak-inversion replicas D1r/X1r and
Pfr/Y1r move the wells of X1 and Y1 by only a few mV. Three attempts were
made on the schematic in a scratch copy; none landed. The table below
gives their figures at tt (cell bench; the last two rows from the ac and
stab benches with the MO-CCCA from its schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - today
     - attempt 1
     - attempt 2
     - attempt 3
   * - slope, IB/IA 1.5 to 2.5
     - 0.21
     - 0.73
     - 0.50
     - 0.82
   * - K at IB/IA = 2, 10 kHz
     - 1.758
     - 1.615
     - 1.593
     - 1.678
   * - -3 dB bandwidth of o3 (MHz)
     - 188
     - 108
     - 68
     - 65
   * - output offset of o1 (nA)
     - -1083
     - -1988
     - -12753
     - -2525
   * - untrimmed Q (ac bench)
     - 1.037
     -
     -
     - 1.040
   * - phase margin, codes 0 / 14 / 31 (deg)
     - 68.0 / 61.9 / 56.6
     -
     -
     - 57.9 / 50.5 / 43.8

Attempt 1 ran the main pairs at the replicas' current density (D1 and Pf
24 units of 3/1, X1, Y1, No5 and Po5 28 units, X1r and Y1r 4 units), so
that the main ratio is 7/8 of the replicas' and K = 0.875 IB/IA. Attempt 2
took attempt 1 to L = 0.5 with twice the width; gm/Id did not rise, and Pf
and No1 left saturation. Attempt 3 took attempt 1 to three times the units
at L = 1, with a wider Nf for Pf's headroom and twice the current in the
gp driver.

Cause: the well loops force the replicas' DC current ratio to IB/IA, and
the main pairs follow it at DC, but the filter sees the small-signal ratio
gm(X1)/gm(D1). Outside deep weak inversion gm/Id falls as the current
density rises, and X1's density rises with K, so the slope tracks the
inversion level: 0.73 at 8 times the area, 0.82 at 24 times. A slope near
0.95 would take about 20 times more area again, and the pole on g1 and gp
falls with it. Attempt 3 already costs the loop its margin at code 31
(43.8 deg against 45). The row stays pending as k-law with attempt 3's
figures, and the MO-CCCA stays as drawn.

32. tone_sync lost between the MCU and the logic
------------------------------------------------

The fresh-clone CI run of commit 4df795b on the CI machine failed f0_cal
at fast_hot with 1394.5 kHz, about code 7, where runs H and I of the same
commit on this machine had ended at code 27 (988.0 kHz). Seven more runs of
run I's fast_hot deck on this machine (two unchanged; five saving more
nodes, one of them sharing its core with a busy loop and one without the
FMA paths of the maths library) ended at code 26 each time (by hand), so
the search at fast_hot did not repeat from one run to the next. The CI
run's folders are not kept, so which of its edges went wrong is not known.

Cause: the top bench drove clk and tone_sync as analog pulses with 1 ns
edges through threshold bridges into d_cosim, with tone_sync crossing
VDDD/2 0.5 ns after the clock. Two things made the logic's view of
tone_sync depend on where the analog time points fell:

- The bridges act only at analog time points, and tone_sync's edges began
  where clk crossed VDDD/2. In a record of every time point of a run at
  fast_hot, clk read exactly VDDD/2 on that breakpoint at 25 of 432 edges
  and was first seen 0.5 ns late, at the instant of tone_sync's own
  crossing (by hand).
- d_cosim drops an input that comes later in one time step than one of the
  logic's own outputs. The logic's outputs leave 0.45 ns after the clock
  edge, just before tone_sync's edge. In a small deck of digital sources
  into a probe module run by d_cosim, tone_sync 0.5 ns after the clock
  reached the probe at none of 9 crossings, while 0.3 ns and 5 ns reached
  it at all 9 (by hand).

A tone_sync missed or taken on a second edge moves the strobe of that trial
by a clock, 45 degrees of the tone; the phase of cp - cn falls by about 120
degrees per unit of ln f, so that moves the judged lock by tens of percent
of f0.

A first fix kept analog pulses, with 0.1 ns edges and tone_sync 0.5 ns
after the clock. The clock was still seen up to 450 ps late, at 4 of 160
edges of a 20 us record at fast_hot, because the simulator stepped from
the start of the clock's ramp to the start of tone_sync's (by hand). A
second fix made the clock and tone_sync digital sources with tone_sync
0.5 ns after the edge; the logic then never saw tone_sync at all, and the
search ended on the missing-tone flag (top bench at three corners, by
hand), which is how the dropped input was found.

A third version, digital sources with tone_sync and rst_n 10 ns after the
clock edge and time steps of up to 5 ns, calibrated every corner and
mismatch sample of the fresh-clone run J (commit c4f7e1a) as before, but
its planted fault ia_mirror_unit was not caught: the model bench's top deck
under that fault printed 14 time reversals of the Icarus shim (the logic
at 25.01095 us asked to go back to 25.01092 us) and the bench failed on
them instead of giving the model's Q. d_cosim delivers each output of the
logic 1 ns, its output delay, after the logic gives it; when the time step
in which the logic gave an output ran on past it by more than that, d_cosim
cuts the step short, drops the inputs that came later in it, and the step
that the simulator then takes may end before the logic's time. The analog
clock of the first bench had kept the steps after each clock edge short;
the digital clock sets no such step. The same faulted deck, run again on
this machine, printed 14 time reversals with steps of up to 5 ns and none
with steps of up to 1 ns, and ended at code 7 and code 8 (by hand).

Fix: the clock and tone_sync are XSPICE digital sources, whose tables of
edges the top deck writes before its transient, so the logic sees each edge
at its own instant. The transient's steps are at most d_cosim's output
delay (1 ns at first, 5 ns after the mend below), so every output of the
logic is delivered inside its own step and d_cosim never cuts one. The MCU's port changes tone_sync and rst_n
10 ns after the clock edge. Both benches that run the top deck (top and
model) fail when the strobe of any trial leaves the tone phase of the first
by more than 1 ns, the tone-to-clock allowance of the interface.

Found on the way: d_cosim's output delay of 1 ns came on top of the
wrapper's 0.45 ns and the routed delay that the bench adds, so the top
bench's strobe and sample reached the IP about 1 ns later than the routed
logic would drive them (strobe 1.9 ns after the clock edge at tt, by hand).
At about 0.3 % of f0 per ns of common delay this moved the transistors'
calibration against the silicon the flow describes. The 1 ns steps also
cost time: each run of the top deck took 25 to 32 minutes in run K, against
7 to 9 minutes in run J, on this machine with the rest of CI beside it.

Mend of both: d_cosim's output delay is set to 5 ns, the longest time step
of the transient, and the logic's clock and tone_sync tables lead the MCU's
edges by the same 5 ns. The logic's outputs then reach the IP at the routed
delay after the MCU's clock edge, and every output is still delivered
inside its own step. rst_n and the decision reach the logic 5 ns later in
its own time, which the search does not feel: rst_n is taken 115 ns after
its release on the same edge as before, and the decision is read about
120 ns after its strobe. With it the strobe rose 0.9, 1.7 and 0.6 ns after
the MCU's clock edge at tt, slow_cold and fast_hot, the codes (14, 2, 27)
and f0 equalled run K's, each run of the top deck took about 7 minutes
alone, and the model bench under the planted fault ia_mirror_unit printed
no time reversal at tt and slow_cold and missed model_q there (1.140 and
1.162); at fast_hot it stopped before its top deck, on the model's fit of
code 0 under the fault (top bench at three corners and faulted model bench
at three corners, by hand).
The fresh-clone CI run L of that commit (2d063a0, empty HOME) ended
SIGNOFF PASS on all three configurations in 50 minutes, with the three
planted faults caught.
