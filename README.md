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
              └◄─ Z- ─ DOCCII 2 (Y = R2 tap || 4p, X ── C2 ── vss)        ─ Z+ ──► hp ── 20k ──► ADC
 clk, rst_n, tone_sync ──► cal_search (VDDD) ── one-hot code ──► 32 level shifters ──► all four strings
                               ├─ sample ──► level shifter ──► reset switches and dummies
                               └─ strobe ──► level shifter ──► StrongARM
 iref ──► cascode bias mirrors (+ constant-gm share for DOCCII 1) ──► IA, IB, the conveyors and the replicas
```

## 2 Results

The second circuit is built and its DOCCII is drawn. The whole sign-off run on a fresh clone of this landing's first commit (signoff 1.6c) ended SIGNOFF FAIL before the landing, because the top bench and the dr bench ran past their time limits under load and a planted fault no longer applied; both were mended in this landing, but the whole run was not repeated. The figures below name their source. All whole-circuit figures come from the schematic, with the DOCCII's schematic; its extracted netlist is simulated only by its own configuration.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| f0 after calibration (kHz) | 970 to 1030 | 1006.5 (code 14) | not run | not run | top bench by hand |
| calibration time (us) | at most 48 | 28.75 | | | top bench by hand |
| band-pass THD, 10 uA at 1 MHz (dBc) | at most -40 | -62.2 | | | top bench by hand |
| VDDA current from the transient (uA) | at most 400 at tt | 347.8 | | | top bench by hand |
| untrimmed band-pass Q | 0.88 to 1.12 | met | met | met (0.884 by hand) | fresh-clone run, ac bench |
| largest f0 step (%) | at most 1.8 | | 1.813 (missed) | | fresh-clone run, trim bench (1.730 to 1.813) |
| trim spans (%) | at least +25 and at most -25 | met | met | met | fresh-clone run, trim bench |
| phase margin, codes 0, 14, 31 (deg) | at least 45 | met | met | met (47.0 by hand) | fresh-clone run, stab bench |
| bias settling after VDDA at 90 % (us) | at most 10 | met | 10.20 (missed) | met | fresh-clone run, startup bench (0.89 to 10.20) |
| dynamic range (dB) | at least 58 | not measured | | | dr bench ran past its limit |

Under mismatch, untrimmed Q over 30 samples and the comparator's offset sigma over 30 samples were met in the fresh-clone run. The calibration under mismatch was not measured there (the top bench ran past its limit); one sample by hand with a 126 mV cp - cn offset calibrated to 1016.75 kHz. The drawn DOCCII passes its own configuration (SIGNOFF PASS on signoff/docc.toml, run by hand): zero DRC errors, an LVS match, and a gain error of 2.56 %, 2.29 % and 2.82 % at tt, slow_cold and fast_hot on the extracted netlist (limit 3 %). The MO-CCCA is not drawn yet (gain spread 0.80 % at worst on the schematic). Every open item is in `signoff/pending`.

f0 is the frequency of the band-pass magnitude peak at the bp pin, with the ADC's sampling load (2 pF behind 1 kOhm) on bp, lp and hp.

## 3 Use

Two commands on a fresh machine, from the repository root. The first runs the calibration at the typical corner and prints f0 before (`f0_untrimmed_khz`) and after (`f0_cal_khz`) the trim; the second is the test command, which builds everything from source, runs the project's own tests and the whole sign-off:

    make calibrate
    make check

The project needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog 13, Tcl 8.6, Python 3 (KLayout's Python module for the layout picture), the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: every row not met and every part not built yet is listed in `signoff/pending`, which CI prints.

## 4 Contents

The repository is organised as follows.

| folder | content |
|---|---|
| xschem/ | leaf cells as xschem schematics, and gen_trim.tcl, which types out the regular trim strings |
| layout/ | Magic Tcl scripts that draw the DOCCII (docc.tcl) and the MO-CCCA (mocca.tcl); the GDS is built into build/gds |
| spice/ | hand-written SPICE above the leaf cells (comparator, biquad_core, biquad) and the generated trim.spice |
| rtl/ | cal_search.sv, the search logic, and its d_cosim wrapper |
| benches/ | ngspice testbenches of the sign-off rows, and crossings.toml for the range crossings run by hand (make crossings); benches/cell/ holds each leaf cell's own bench |
| scripts/ | measurement code in Tcl, the two-run top bench, the headroom command and the layout picture's generator |
| signoff/ | the configurations (biquad, docc, mocca), the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| doc/ | design review table, design failures and the two layout pictures |
