# sirq biquad: self-calibrating current-mode biquad on sky130

The IP is a second-order current-mode filter for the analog front end of a small sky130 microcontroller. It takes the current of a sensor stage and gives low-pass, band-pass and high-pass voltages to the MCU's SAR ADC at once. Its pole frequency is 1 MHz with Q near 1. At start-up a 5-bit SAR search trims R1 and R2 until the band-pass output, seen through a matched comparator pair, is in phase with a clock-locked 1 MHz calibration tone. The analog path is built of g5v0d10v5 devices on VDDA (3.0 to 3.6 V); the search logic runs on VDDD (1.62 to 1.98 V).

## 1 Block diagram

The signal path and the calibration loop are shown below.

```
 iin ──► in ──┬── MO-CCCA (K near 1.75) ───┬─ o1 ──► n1 ── C1 ── vss          (held at vcm in reset)
              │                           ├─ o2 ──► R2 string ── foot gate ── vcm
              │                           ├─ o3 ──► bp ── 20k ── vcm ──► ADC
              │                           ├─ o4 ──► cp ── load string ─ tap cpt ── MIM ── lag replica ─ cpl ─┐
              │                           └─ o5 ──► cn ── load string ─ tap cnt ── MIM ── lag replica ─ cnl ─┤
              │                                        sampling caps reset to vcm, dummies ─ StrongARM ─ latch ─ decision
              ├◄─ Z- ─ DOCCII 1 (Y = n1, X ── R1 string ── tap gate ── vcm) ─ Z+ ──► lp ── 20k ──► ADC
              └◄─ Z- ─ DOCCII 2 (Y = R2 tap || 3p, X ── C2 ── vss)        ─ Z+ ──► hp ── 20k ──► ADC
 clk, rst_n, tone_sync ──► cal_search (VDDD) ── one-hot code ──► 32 level shifters ──► all four strings
                               ├─ sample ──► level shifter ──► reset switches and dummies
                               └─ strobe ──► level shifter ──► StrongARM
 iref ──► cascode bias mirrors (+ constant-gm share for DOCCII 1) ──► IA, IB, the conveyors and the replicas
```

## 2 Results

The second circuit is built, and its DOCCII and MO-CCCA are drawn. Every whole-circuit bench simulates the two blocks' extracted netlists (Magic, capacitance only); the bias, the lag replicas, the trim strings, the level shifters and the comparator are simulated from their schematics. The headroom row finds each probed device of the conveyors and the amplifier in their extracted netlists by its size and nets. The figures below come from run E, a whole CI run in a fresh clone of commit 2849b04 with an empty HOME, unless they name another run. The top bench's rows come from run L, a whole CI run in a fresh clone of commit 2d063a0 with an empty HOME, after the bench's MCU clock and tone_sync became digital sources whose edges lead by d_cosim's output delay (failures note, item 32), so that strobe and sample reach the IP at the routed delay, 1 ns earlier than in run E: its calibrated codes and f0 at the three corners and at 7 of the 8 mismatch samples equal run E's, and mismatch sample 3 ended at code 11 (1000.7 kHz) where run E ended at code 12 (984.1 kHz). Of the other rows, every figure of the table but the last two read the same in run C (commit 28525db), where the dr bench's tt noise run found a wrong operating point and the model bench was not yet in the configuration. Runs by hand use `signoff sim`, one bench at one corner, or `signoff run` on one configuration. The datasheet (doc/datasheet.rst) gives every figure with its bench and its curves.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| untrimmed band-pass Q | 0.88 to 1.12 | 1.021 (0.982 to 1.068 over 30 mismatch samples) | 1.075 | 0.928 | run E, ac bench |
| untrimmed f0 (kHz) | | 987.4 | 807.8 | 1236.2 | run E, ac bench |
| largest f0 step (%) | at most 1.8 | 1.754 | 1.765 | 1.743 | run E, trim bench |
| trim spans (%) | at least +25 and at most -25 | +27.12 / -25.47 | +27.12 / -25.57 | +27.26 / -25.41 | run E, trim bench |
| phase margin, codes 0, 14, 31 (deg) | at least 45 | 66.9 / 58.3 / 50.4 | 67.1 / 59.7 / 53.1 | 70.7 / 59.7 / 49.8 | run E, stab bench |
| bias settling after VDDA at 90 % (us) | at most 10 | 2.07 | 2.73 | 1.36 | run E, startup bench |
| smallest device margin (mV) | at least 50 | 104.2 | 121.8 | 71.4 | run E, headroom command |
| f0 after calibration (kHz) | 970 to 1030 | 987.4, code 14 | 992.4, code 2 | 988.0, code 27 | run L, top bench |
| f0 after calibration, 8 mismatch samples at tt (kHz) | 970 to 1030 | 981.3 to 1000.7 | | | run L, top bench |
| calibration time (us) | at most 48 | 28.74 | 28.74 | 28.74 | run L, top bench |
| band-pass THD, 10 uA at 1 MHz (dBc) | at most -40 | -59.0 | -50.6 | -54.8 | run L, top bench |
| VDDA current from the transient (uA) | at most 400 at tt | 384.1 | 330.9 | 439.4 | run L, top bench |
| comparator offset sigma, 30 samples (mV) | at most 3 | 2.15 | | | run E, comp bench |
| dynamic range, 10 kHz to 2 MHz (dB) | at least 58 | 65.4 | 64.7 | 64.4 | run E, dr bench |
| model's calibrated f0 against the transistors' (%) | at most 2 | 1.74 | 1.72 | 1.74 | run E, model bench |

The dynamic range is the band-pass output at 1 % THD against the output noise from 10 kHz to 2 MHz at the code nearest 1 MHz (304.9, 308.3 and 284.6 uV rms at tt, slow_cold and fast_hot; run E, dr bench, extracted blocks). The noise spectrum peaks at the filter's f0 at every corner (986, 995 and 995 kHz); in run C the tt noise run had found its operating point only by ngspice's transient fallback, which a 1 TOhm shunt on every node of the dr bench now prevents (failures note, item 27). In run E all three configurations ended SIGNOFF PASS: the biquad with every row of its configuration met, its three planted faults caught and the lock equal; the drawn DOCCII with a gain error of 2.48, 2.22 and 2.73 % at tt, slow_cold and fast_hot on the extracted netlist (limit 3 %); and the drawn MO-CCCA with a gain spread of 0.72, 0.64 and 0.78 % (limit 2 %). Both drawn blocks have zero DRC errors, an LVS match and their planted fault caught. The parts not built yet, which no row of the sign-off judges, are listed in `signoff/pending` (see below).

### THD against amplitude

The band-pass THD at 1 MHz against the input tone's amplitude is given below. The three corner columns come from the dr bench of run E (10 us transients at the code nearest 1 MHz, harmonics 2 to 9 over the last 6 us; schematic with the extracted DOCCII and MO-CCCA). The model column comes from `make model-thd` by hand, with the model bench's parameters of run E at tt (code 14).

| input (uA peak) | tt (dBc) | slow_cold (dBc) | fast_hot (dBc) | model, tt (dBc) |
|---|---|---|---|---|
| 2 | -73.7 | -64.4 | -69.1 | |
| 5 | -65.6 | -56.4 | -61.1 | -80.8 |
| 10 | -59.1 | -50.4 | -54.8 | -68.8 |
| 15 | -54.8 | -47.2 | -50.8 | -61.8 |
| 20 | -51.3 | -45.2 | -47.7 | -56.8 |
| 30 | -44.9 | -43.0 | -42.4 | -49.9 |
| 40 | -39.5 | -36.0 | -38.6 | -45.0 |
| 60 | -28.9 | -22.4 | -30.4 | -38.4 |

The specification's THD limit (at most -40 dBc at 10 uA, stretch -50 dBc) is judged by the top bench after the calibration (-59.0, -50.6 and -54.8 dBc in the results table, run L); the dr bench's figures at 10 uA agree with them within 0.3 dB. The input at 1 % THD is 39.0, 33.9 and 35.9 uA peak (805.7, 746.8 and 668.6 mV peak at bp). The model's only nonlinearity is a compression law fitted to the fundamentals of two tones, so its THD holds odd harmonics only and lies 5 to 15 dB below the transistors' at tt from 5 to 40 uA: it bounds the compression, not the distortion of the IP. The datasheet's section 7 draws both.

At the six crossings of the specification's ranges (make crossings, by hand, extracted blocks; design review, section 7) every block works and the top bench calibrates at both passive crossings it ran (1011.6 kHz at ss with low R and C at -40 C, 971.6 kHz at ff with high R and C at 85 C). Three rows miss there: untrimmed Q reads 0.844 and 1.141, the largest trim step 1.813 % and the downward span -24.72 % at the worst crossings. Their common cause is the transistors' share of R1 and R2 (failures note, item 26); they stand in `signoff/pending` as crossing-q and crossing-trim. The ac bench also prints K at 1 kHz and at 1 MHz from a second MO-CCCA fed as in its own bench: 1.744 and 1.746 at tt (by hand, extracted).

The search logic has an MCU interface (restart, a code override, and status: done, a missing tone, a result at code 0 or 31). Its stock OpenROAD flow on sky130_fd_sc_hd meets setup with 0.136 ns and hold with 0.168 ns of slack at the slow and fast corners with a 5 % derate, with no routing violation (369 cells). The routed clock-to-output delays of strobe and sample (1.60 and 1.78 ns slow, 0.79 and 0.86 ns typical, 0.54 and 0.58 ns fast) are what the top and model benches apply at each corner, and the flow checks the table they read within 0.1 ns (0.0003 ns). In the top bench the logic's clock table leads the MCU's clock by d_cosim's own output delay of 5 ns, so strobe and sample reach the IP at the routed delay after the MCU's clock edge. The self-checking logic bench around the real-number model read 0 failures over 174 cases (2077 checks), the planted polarity slip was caught, and the Icarus reset test read 0 unknown outputs over 463 samples. All of these come from run E; the flow and logic figures read the same in run D (commit 3f7515f).

The real-number model (model/) takes every parameter from simulations of the whole IP at its corner, the filter noise at the comparator's input included (548, 478 and 602 uV rms at tt, slow_cold and fast_hot; run E, model bench, extracted blocks), and runs the same search RTL. Its search ends one code lower than the transistors', one trim step higher in f0, at every corner: 1.74, 1.72 and 1.74 % apart (limit 2 %; run E, model bench). The planted bias fault, one unit of IA's output mirror left out, raised the model's Q at its calibrated code from 1.016 to 1.140 and was caught by the model_q row (limit 1.12; run E, fault check). Over 1,000 mismatch draws of the calibration at tt (make model-yield by hand, run E's parameters), every f0 ended within 3 % of 1 MHz, from 984.8 to 1011.1 kHz.

The MCU must hold rst_n low for at least 14.6 us after VDDA reaches 90 %, as the top bench does. The bias currents settle within 2.8 us of VDDA at 90 % at every corner (run C), but the DOCCII's and the MO-CCCA's own references charge their filter capacitors for up to 10 us (startup bench, blocks_awake_us), and a release before that latches the filter for up to 28 us (failures note, item 22).

f0 is the frequency of the band-pass magnitude peak at the bp pin, with the ADC's sampling load (2 pF behind 1 kOhm) on bp, lp and hp, and iin driven from 1 MOhm to vcm with 2 pF.

## 3 Use

Two commands on a fresh machine, from the repository root. The first runs the calibration at the typical corner and prints f0 before (`f0_untrimmed_khz`) and after (`f0_cal_khz`) the trim; the second is the test command, which builds everything from source, runs the project's own tests and the whole sign-off:

    make calibrate
    make check

Further targets run what CI does not: `make crossings` (the block benches at the range crossings), `make flow`, `make logic` and `make reset` (the search logic's own benches alone), `make model` (builds the model's calibration bench), `make model-yield` and `make model-thd` (the model's long records: 1,000 mismatch draws of the calibration, THD against amplitude) and `make plots` (the datasheet curves from the last whole sign-off run and the long records). The datasheet is doc/datasheet.rst.

The project needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog 13, Tcl 8.6, Python 3 (KLayout's Python module for the layout picture), OpenROAD with its flow under `FLOW_HOME`, gnuplot for `make plots` (installed by the target), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. In run E each of the three configurations ended SIGNOFF PASS, as they did in runs L and M (fresh-clone CI of commits 2d063a0 and 346fe83, after the top bench's last change), whose sign-off figures read the same as each other. Three items stay open outside the sign-off's rows and are listed in `signoff/pending`, which CI prints: K does not yet follow the translinear law (d ln K / d ln (IB/IA) is 0.21 to 0.22; three attempts reached 0.82 at best, at a cost in phase margin, failures note, item 31), and untrimmed Q and the trim step and span miss at the crossings of passives against transistors, which `make crossings` runs by hand.

## 4 Contents

The repository is organised as follows.

| folder | content |
|---|---|
| xschem/ | leaf cells as xschem schematics, and gen_trim.tcl, which types out the regular trim strings |
| layout/ | Magic Tcl scripts that draw the DOCCII (docc.tcl) and the MO-CCCA (mocca.tcl), with the drawing rules and steps both use in shared/draw.tcl; the GDS is built into build/gds |
| spice/ | hand-written SPICE above the leaf cells (comparator, biquad_core, biquad) and the generated trim.spice |
| rtl/ | cal_search.sv, the search logic with its MCU interface, and its d_cosim wrapper |
| tb/ | the logic bench (self-checking, around the model) and the reset test, both in Icarus |
| model/ | the real-number SystemVerilog model of the biquad, its calibration bench and its description |
| flow/ | the script, configuration and constraints of the search logic's OpenROAD flow on sky130_fd_sc_hd |
| benches/ | ngspice testbenches of the sign-off rows, and crossings.toml for the range crossings run by hand (make crossings); benches/cell/ holds each leaf cell's own bench |
| scripts/ | measurement code in Tcl, the two-run top bench, the headroom, model, logic, reset and flow commands, and the generators of the layout pictures and the datasheet plots |
| signoff/ | the configurations (biquad, docc, mocca), the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| doc/ | the datasheet with its curves, the design review table, the design failures and the two layout pictures |
