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

The second circuit is built, and its DOCCII and MO-CCCA are drawn. Every whole-circuit bench simulates the two blocks' extracted netlists (Magic, capacitance only); the bias, the lag replicas, the trim strings, the level shifters and the comparator are simulated from their schematics. The headroom row finds each probed device of the conveyors and the amplifier in their extracted netlists by its size and nets. The figures below come from run C, a whole CI run in a fresh clone of commit 28525db with an empty HOME, unless they name another run. Runs by hand use `signoff sim`, one bench at one corner, or `signoff run` on one configuration. The datasheet (doc/datasheet.rst) gives every figure with its bench and its curves.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| untrimmed band-pass Q | 0.88 to 1.12 | 1.021 (0.982 to 1.068 over 30 mismatch samples) | 1.075 | 0.928 | run C, ac bench |
| untrimmed f0 (kHz) | | 987.4 | 807.8 | 1236.2 | run C, ac bench |
| largest f0 step (%) | at most 1.8 | 1.754 | 1.765 | 1.743 | run C, trim bench |
| trim spans (%) | at least +25 and at most -25 | +27.12 / -25.47 | +27.12 / -25.57 | +27.26 / -25.41 | run C, trim bench |
| phase margin, codes 0, 14, 31 (deg) | at least 45 | 66.9 / 58.3 / 50.4 | 67.1 / 59.7 / 53.1 | 70.7 / 59.7 / 49.8 | run C, stab bench |
| bias settling after VDDA at 90 % (us) | at most 10 | 2.07 | 2.73 | 1.36 | run C, startup bench |
| smallest device margin (mV) | at least 50 | 104.2 | 121.8 | 71.4 | run C, headroom command |
| f0 after calibration (kHz) | 970 to 1030 | 987.4, code 14 | 992.4, code 2 | 988.0, code 27 | run C, top bench |
| f0 after calibration, 8 mismatch samples at tt (kHz) | 970 to 1030 | 981.3 to 1000.4 | | | run C, top bench |
| calibration time (us) | at most 48 | 28.75 | 28.75 | 28.75 | run C, top bench |
| band-pass THD, 10 uA at 1 MHz (dBc) | at most -40 | -59.0 | -50.6 | -54.8 | run C, top bench |
| VDDA current from the transient (uA) | at most 400 at tt | 384.1 | 330.9 | 439.4 | run C, top bench |
| comparator offset sigma, 30 samples (mV) | at most 3 | 2.15 | | | run C, comp bench |

The dynamic range (limit 58 dB) is 65.0, 64.7 and 64.4 dB at tt, slow_cold and fast_hot (run C, dr bench); the operating point of the tt noise run was found only by ngspice's transient fallback, so that figure stays open (failures note, item 27). In run C the biquad's configuration ended SIGNOFF OPEN with only pending rows failing, and the DOCCII's failed on its planted layout fault, whose patch no longer applied after the drawing steps moved (failures note, item 28). With the patches mended, the drawn DOCCII passes its own configuration with a gain error of 2.48, 2.22 and 2.73 % at tt, slow_cold and fast_hot on the extracted netlist (limit 3 %), and the drawn MO-CCCA passes its own with a gain spread of 0.72, 0.64 and 0.78 % (limit 2 %); both have zero DRC errors, an LVS match and their planted fault caught, and both configurations gave SIGNOFF PASS (signoff run by hand, commit bc134e5). Every part not built yet is listed in `signoff/pending`.

At the six crossings of the specification's ranges (make crossings, by hand, extracted blocks; design review, section 7) every block works and the top bench calibrates at both passive crossings it ran (1011.6 kHz at ss with low R and C at -40 C, 971.6 kHz at ff with high R and C at 85 C). Three rows miss there: untrimmed Q reads 0.844 and 1.141, the largest trim step 1.813 % and the downward span -24.72 % at the worst crossings. Their common cause is the transistors' share of R1 and R2 (failures note, item 26); they stand in `signoff/pending` as crossing-q and crossing-trim. The ac bench also prints K at 1 kHz and at 1 MHz from a second MO-CCCA fed as in its own bench: 1.744 and 1.746 at tt (by hand, extracted).

The search logic has an MCU interface (restart, a code override, and status: done, a missing tone, a result at code 0 or 31). Its stock OpenROAD flow on sky130_fd_sc_hd meets setup with 0.136 ns and hold with 0.168 ns of slack at the slow and fast corners with a 5 % derate, with no routing violation (369 cells). The self-checking logic bench around the real-number model read 0 failures over 174 cases, the planted polarity slip was caught, and the Icarus reset test read 0 unknown outputs. These come from run D, a whole CI run in a fresh clone of commit 3f7515f, whose biquad configuration ended SIGNOFF OPEN with only model_agreement failing (pending) and met every other row again with the figures of run C; its DOCCII configuration failed on the old fault patch, as run C's did. The model's calibration at tt ends at code 13 (1004.6 kHz) against the transistors' code 14 (987.5 kHz), 1.74 % apart (model bench by hand; limit 2 %); it has not run at the other corners yet.

The MCU must hold rst_n low for at least 14.6 us after VDDA reaches 90 %, as the top bench does. The bias currents settle within 2.8 us of VDDA at 90 % at every corner (run C), but the DOCCII's and the MO-CCCA's own references charge their filter capacitors for up to 10 us (startup bench, blocks_awake_us), and a release before that latches the filter for up to 28 us (failures note, item 22).

f0 is the frequency of the band-pass magnitude peak at the bp pin, with the ADC's sampling load (2 pF behind 1 kOhm) on bp, lp and hp.

## 3 Use

Two commands on a fresh machine, from the repository root. The first runs the calibration at the typical corner and prints f0 before (`f0_untrimmed_khz`) and after (`f0_cal_khz`) the trim; the second is the test command, which builds everything from source, runs the project's own tests and the whole sign-off:

    make calibrate
    make check

Further targets run what CI does not: `make crossings` (the block benches at the range crossings), `make flow`, `make logic` and `make reset` (the search logic's own benches alone), `make model` (builds the model's calibration bench) and `make plots` (the datasheet curves from the last whole sign-off run). The datasheet is doc/datasheet.rst.

The project needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog 13, Tcl 8.6, Python 3 (KLayout's Python module for the layout picture), OpenROAD with its flow under `FLOW_HOME`, gnuplot for `make plots` (installed by the target), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: every row not met and every part not built yet is listed in `signoff/pending`, which CI prints.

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
