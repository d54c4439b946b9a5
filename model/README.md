# Real-number model of the biquad

## 1 Design

biquad_model.sv is a state-variable form of the loop equation of the filter. The summed input current e satisfies e (1 + wa/s + s H(s)/wb) = u, where u is the input current after the compression law, wa = w0 Q0, wb = w0 / Q0 and H(s) = 1 / (1 + s th) is the lag of the high-pass path. The low-pass feedback lp integrates wa e, and the high-pass feedback is (e - w) / (wb th), where w follows e through the lag. The band-pass voltage is a gain times e. The copy that the comparator sees (cp - cn) is e through a first-order network that puts its zero-phase frequency where the transistor circuit locks. The states are advanced by forward Euler on a fixed 0.1 ns step.

At time zero the model reads its parameter file and fits, for every code, w0 and Q0 so that its own band-pass peak and Q equal the measured ones, with th taken from the measured phase of the high-pass path at f0. It then sets the gain, the cp network and the compression law (isat tanh(i / isat) on the input) from the measured figures. A missing, garbled or unphysical value ends the run with $fatal.

The comparator double samples cp - cn as the circuit does. The value at the falling edge of sample (after the level shifter's delay) is held, and the decision at the rising edge of strobe is taken on the change since then, against the trip point from the file plus the offset_mv input. Gaussian noise of the measured rms value is added independently at both instants, which leaves out the share of flicker noise that the double sampling cancels.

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
| cpcn_noise_uv | uV rms | rms noise of cpl - cnl at each sampling instant; the bench writes 0, because a .noise run of the whole IP does not fit its time |
| comp_offset_mv | mV | trip point of the comparator from a stepped double-sampled ramp (benches/model_comp.sp) |
| sample_delay_ns | ns | level shifter delay of sample, falling |
| strobe_delay_ns | ns | level shifter delay of strobe, rising |

## 4 Calibration bench

model_tb.sv drives the model with rtl/cal_search.sv. Clock edges, tone_sync, the tone and the reset release follow benches/top.sp, and the logic's outputs are delayed by 0.45 ns as in rtl/cal_search_cosim.sv. It prints the final code, the calibration time and the model's own f0, Q and band-pass gain at every code. The MCU inputs of cal_search (restart, override_en, override_code) are tied low.
