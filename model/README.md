# Real-number model of the biquad

## 1 Design

biquad_model.sv is a state-variable form of the loop equation of the filter. The summed input current e satisfies e (1 + wa/s + s H(s)/wb) = u, where u is the input current after the compression law, wa = w0 Q0, wb = w0 / Q0 and H(s) = 1 / (1 + s th) is the lag of the high-pass path. The low-pass feedback lp integrates wa e, and the high-pass feedback is (e - w) / (wb th), where w follows e through the lag. The band-pass voltage is a gain times e. The copy that the comparator sees (cp - cn) is e through a first-order network that puts its zero-phase frequency where the transistor circuit locks. The states are advanced by forward Euler on a fixed 0.1 ns step.

At time zero the model reads its parameter file and fits, for every code, w0 and Q0 so that its own band-pass peak and Q equal the measured ones, with th taken from the measured phase of the high-pass path at f0. It then sets the gain, the cp network and the compression law (isat tanh(i / isat) on the input) from the measured figures. A missing, garbled or unphysical value ends the run with $fatal.

The comparator double samples cp - cn as the circuit does. The value at the falling edge of sample (after the level shifter's delay) is held, and the decision at the rising edge of strobe is taken on the change since then, against the trip point from the file plus the offset_mv input. Gaussian noise of the measured rms value is added at both instants, and the draw at the strobe keeps the measured correlation coefficient with the held one. At tt most of the noise of cpl - cnl is the filter's own noise around f0, with a smaller flicker share below 100 kHz. Over the 0.5 us between the two instants the first decorrelates almost fully and the second hardly at all, and the two shares nearly cancel in the coefficient (-0.039 at tt), so the draws are close to independent. Noise below 10 kHz is left out of the rms value, because it barely changes within 0.5 us and the double sampling removes it.

## 2 Ports

The module's ports are listed below.

| port | dir | type | function |
|---|---|---|---|
| iin_ua | in | real | input current into the IP, uA |
| select | in | 32 bits | one-hot trim code from cal_search |
| sample, strobe | in | 1 bit | comparator timing from cal_search |
| f0_scale | in | real | factor on every code's f0 (1.0 nominal) |
| offset_mv | in | real | comparator offset added to the file's trip point |
| decision | out | 1 bit | high when cp - cn rose by more than the trip point |
| bp_v | out | real | band-pass voltage about vcm, V |

## 3 Parameter file

The file holds one `key value` pair a line, and # starts a comment. The model bench (scripts/model_run.tcl) writes it from simulations of the whole IP at the corner it runs at. The keys of each code k (0 to 31) come from an AC sweep at that code (benches/model_blocks.sp, 300 kHz to 4 MHz, 100 points a decade).

| key | unit | measurement |
|---|---|---|
| f0_khz_k | kHz | peak of the bp magnitude, with the ADC's sampling load |
| q_k | | f0 over the -3 dB bandwidth of bp |
| gain_kohm_k | kOhm | bp over the input current at the peak |
| lock_khz_k | kHz | frequency where cpl - cnl first falls through zero phase against the input current |
| lock_gain_kohm_k | kOhm | magnitude of cpl - cnl over the input current there |
| hp_lag_deg_k | degree | lag of v(x2) / v(n2) at f0, the phase of H |

The keys below are taken once a corner.

| key | unit | measurement |
|---|---|---|
| tone_small_ua, tone_large_ua | uA | peak of the two tones at 1 MHz, code 14 |
| bp_small_mv, bp_large_mv | mV | bp fundamental over one whole period of each tone |
| cpcn_noise_uv | uV rms | noise of cpl - cnl at code 14, integrated from 10 kHz to 20 MHz (benches/model_noise.sp, 8 points a decade) |
| cpcn_noise_rho | | correlation coefficient of that noise between two instants 0.5 us apart, from the same spectrum |
| comp_offset_mv | mV | trip point of the comparator from a stepped double-sampled ramp (benches/model_comp.sp) |
| sample_delay_ns | ns | level shifter delay of sample, falling |
| strobe_delay_ns | ns | level shifter delay of strobe, rising |

The noise run finds its own operating point, so its gain from the input to cpl - cnl must agree with the AC sweep at code 14 within 1 %, or the bench fails. At tt the run takes about 15 s, and a sweep at 50 points a decade (by hand) gives an rms value 0.7 % lower (544.1 against 547.8 uV) and a coefficient of -0.048 against -0.039.

## 4 Calibration bench

model_tb.sv drives the model with rtl/cal_search.sv. Clock edges, tone_sync, the tone and the reset release follow benches/top.sp, and the logic's outputs are delayed as the top bench delays them: the select lines by the wrapper's 0.45 ns flop delay (rtl/cal_search_cosim.sv), sample and strobe by the routed clock-to-pin delay of the corner (parameters SAMPLE_DELAY_NS and STROBE_DELAY_NS, which scripts/model_run.tcl passes from flow/routed_delays.tcl; 0.860 and 0.787 ns typical by default). It prints the final code, the calibration time and the model's own f0, Q and band-pass gain at every code. The MCU inputs of cal_search (restart, override_en, override_code) are tied low.

## 5 Long records

Two make targets run the model for longer than any bench may, outside CI and the sign-off. Both read the model.params of a finished model bench run, named by PARAMS (the run folder that holds the file). The default is build/signoff/biquad/spec/model/tt, the tt run of the last whole sign-off (make check); a model bench run by hand, `signoff sim signoff/biquad.toml model --corner tt --samples 0 -j 1 --out DIR`, fills DIR/spec/model/tt. make plots runs make model-thd itself and needs the output of make model-yield.

| target | script | output | run |
|---|---|---|---|
| make model-yield | scripts/model_yield.tcl, model/model_draw.sv | build/model_yield.txt, build/model_yield.dat | 1000 calibrations on JOBS workers (4 by default) |
| make model-thd | scripts/model_thd.tcl, model/model_thd.sv | build/model_thd.dat | one tone per amplitude, 5 to 60 uA |

### 5.1 Calibration yield

Each draw scales f0 at every code by a factor drawn from the untrimmed f0 spread of the transistor circuit under mismatch, adds a comparator offset drawn from the comp bench's offset sigma and runs the calibration with its own noise seed. The draws are taken from Tcl's generator with a fixed seed before any run, and draw n uses noise seed n + 1, so a rerun gives the same table. f0 after calibration is the model's f0 at the final code, scaled by the draw's factor, and it passes within 3 % of 1 MHz.

The table below gives the result of one run of make model-yield on 4 workers, with the parameters of a model bench run by hand at tt on commit d5af7b9 (the model ends at code 13 without mismatch there).

| figure | value |
|---|---|
| draws | 1000 |
| f0 sigma of the draws (untrimmed, %) | 1.749 |
| comparator offset sigma of the draws (mV) | 2.15 |
| f0 within 3 % of 1 MHz after calibration | 1000 of 1000 (100.00 %) |
| f0 after calibration, smallest to largest (kHz) | 984.82 to 1011.05 |
| mean and sigma (kHz) | 998.18 and 5.36 |
| run time (minutes) | 28.8 |

### 5.2 Distortion

model_thd.sv holds the code whose lock point lies nearest 1 MHz and drives a 1 MHz tone from time zero. THD is taken from harmonics 2 to 9 of bp over 4 to 10 us. The model's only nonlinearity is the compression law on the input, which is fitted to the band-pass fundamental at 10 and 30 uA. Its THD therefore holds odd harmonics only and falls well below the transistor circuit's (-59.0 dBc at 10 uA, top bench at tt), so it bounds the compression and not the distortion of the IP.

The table below gives the model's figures with the parameters of a model bench run at tt (make model-thd, code 14). build/model_thd.dat holds the same three columns under # comment lines, so gnuplot plots THD against amplitude with `using 1:3`.

| tone (uA) | bp fundamental (mV) | THD (dBc) |
|---|---|---|
| 5 | 106.9 | -80.8 |
| 10 | 213.5 | -68.8 |
| 15 | 319.3 | -61.8 |
| 20 | 424.0 | -56.8 |
| 30 | 628.9 | -49.9 |
| 40 | 825.8 | -45.0 |
| 50 | 1012.6 | -41.3 |
| 60 | 1188.0 | -38.4 |
