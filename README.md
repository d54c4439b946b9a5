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

The second circuit is built, and its DOCCII and MO-CCCA are drawn. Every whole-circuit bench simulates the two blocks' extracted netlists (Magic, capacitance only); the bias, the lag replicas, the trim strings, the level shifters and the comparator are simulated from their schematics. The headroom row finds each probed device of the conveyors and the amplifier in their extracted netlists by its size and nets. The figures below name their run: the fresh-clone run of CI on this landing's second commit, or a run by hand with `signoff sim`, one bench at one corner. The fresh-clone run had not finished every bench when this was written.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| untrimmed band-pass Q | 0.88 to 1.12 | 1.025 (0.989 to 1.069 over 30 mismatch samples) | 1.079 | 0.933 | fresh-clone run, ac bench |
| largest f0 step (%) | at most 1.8 | 1.721 | 1.731 (by hand) | 1.711 | fresh-clone run, trim bench (slow_cold by hand) |
| trim spans (%) | at least +25 and at most -25 | +26.45 / -25.03 | +26.44 / -25.13 (by hand) | +26.60 / -24.98 (missed) | fresh-clone run, trim bench (slow_cold by hand) |
| dynamic range (dB) | at least 58 | 65.2 | 65.0 | 65.0 | fresh-clone run, dr bench |
| bias settling after VDDA at 90 % (us) | at most 10 | 1.40 | 1.99 | 0.86 | fresh-clone run, startup bench |
| phase margin, codes 0, 14, 31 (deg) | at least 45 | 58.0 / 46.9 / 34.6 (missed) | 62.0 / 53.5 / 44.8 (missed) | 58.0 / 42.8 / 23.9 (missed) | fresh-clone run, stab bench |
| f0 after calibration (kHz) | 970 to 1030 | 954.9, code 16 (missed) | 1021.5, code 0 | 959.6, code 29 (missed) | fresh-clone run, top bench |
| f0 after calibration, 8 mismatch samples at tt (kHz) | 970 to 1030 | 941.5 to 968.2 in samples 1 to 5 (missed) | | | fresh-clone run, top bench |
| calibration time (us) | at most 48 | 28.75 | 28.75 | 28.75 | fresh-clone run, top bench |
| band-pass THD, 10 uA at 1 MHz (dBc) | at most -40 | -60.3 | -51.3 | -55.3 | fresh-clone run, top bench |
| VDDA current from the transient (uA) | at most 400 at tt | 356.2 | 277.7 | 408.6 | fresh-clone run, top bench |

The phase margin at code 31 falls below 45 deg at every corner (54.6 to 23.9 deg at fast_hot) when the MO-CCCA's extracted netlist replaces its schematic, and the calibration judges its first trials while the core is still saturated after the release (failures note, items 22 and 24). Both rows, the trim span at fast_hot and every part not built yet are listed in `signoff/pending`. The drawn DOCCII passes its own configuration with a gain error of 2.48, 2.22 and 2.73 % at tt, slow_cold and fast_hot on the extracted netlist (limit 3 %), and the drawn MO-CCCA passes its own with a gain spread of 0.76, 0.67 and 0.84 % (limit 2 %); both have zero DRC errors and an LVS match.

The MCU must hold rst_n low for at least 14.6 us after VDDA reaches 90 %, as the top bench does. The bias currents settle within 2.0 us of that point at every corner, but the DOCCII's and the MO-CCCA's own references charge their filter capacitors for up to 10 us (startup bench, blocks_awake_us), and a release before that latches the filter for up to 28 us (failures note, item 22).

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
