# ============================================================================
# measure_test.tcl  --  known answers for the measurement code
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]
set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $condition"
    }
}

proc fails {name body pattern} {
    if {[catch {uplevel 1 $body} message] && [string match $pattern $message]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: no error matching '$pattern'"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc table {name {columns 2}} {
    return [measure::read_table [file join $::cases $name] $columns]
}

# ---------------------------------------------------------------- band-pass
set bp [measure::bandpass [table bandpass_1000k_q1.dat 3]]
check bandpass_f0 {[near [dict get $bp f0] 1e6 2e3]}
check bandpass_q {[near [dict get $bp q] 1.0 0.005]}
check bandpass_in_phase {[near [dict get $bp in_phase] 1e6 2e3]}
check bandpass_peak {[near [dict get $bp peak_db] [expr {20 * log10(2e4)}] 0.02]}

set bp [measure::bandpass [table bandpass_900k_q08.dat 3]]
check bandpass_f0_low {[near [dict get $bp f0] 0.9e6 2e3]}
check bandpass_q_low {[near [dict get $bp q] 0.8 0.005]}
check bandpass_in_phase_low {[near [dict get $bp in_phase] 0.9e6 2e3]}

# ---------------------------------------------------------------- model parameters
set code [measure::model_code [table model_code_lag.dat 9]]
check model_f0 {[near [dict get $code f0_khz] 1000.0 2.0]}
check model_q {[near [dict get $code q] 1.0 0.005]}
check model_gain {[near [dict get $code gain_kohm] 20.0 0.05]}
check model_lock_below_peak {[near [dict get $code lock_khz] 909.09 1.0]}
check model_lock_gain {[near [dict get $code lock_gain_kohm] 28.945 0.05]}
check model_hp_lag {[near [dict get $code hp_lag_deg] 14.036 0.05]}
check phase_at_lead {[near [measure::phase_at [table bandpass_1000k_q1.dat 3] 0.5e6] 56.31 0.1]}
fails phase_at_outside {measure::phase_at [table bandpass_1000k_q1.dat 3] 20e6} "*outside the sweep"
fails model_narrow {measure::model_code [table model_code_narrow.dat 9]} "*6 columns, 9 wanted"
fails model_sweeps {measure::model_code [lreplace [table model_code_lag.dat 9] 5 5 {1 1 1 2 1 1 1 1 1}]} "*different sweeps"
fails in_phase_never {measure::in_phase [table loop_two_poles.dat 3]} "*never falls*"
check f0_difference_above {[near [measure::f0_difference_pct 1010.0 1000.0] 1.0 1e-9]}
check f0_difference_below {[near [measure::f0_difference_pct 990.0 1000.0] 1.0 1e-9]}
fails f0_difference_zero {measure::f0_difference_pct 0.0 1000.0} "f0 of*"

set seeds [measure::nodesets [file join $cases nodes_op.ic]]
check nodeset_count {[llength $seeds] == 3}
check nodeset_line {[lindex $seeds 1] eq ".nodeset v(xdut.xcore.n1)=1.65012"}
check nodeset_negative {[lindex $seeds 2] eq ".nodeset v(xdut.xcore.cpl)=-2.5e-03"}
fails nodeset_garbled {measure::nodesets [file join $cases nodes_garbled.ic]} "*not a node voltage"
fails nodeset_empty {measure::nodesets [file join $cases short.dat]} "*not a node voltage"
fails nodeset_missing {measure::nodesets [file join $cases nothing.ic]} "no node file*"

# ---------------------------------------------------------------- distortion
set tone [table tone_thd40.dat]
check thd_whole_periods {[near [measure::thd_dbc $tone 1e6 1e-6 9e-6] -39.957 0.05]}
check thd_odd_window {[near [measure::thd_dbc $tone 1e6 0.37e-6 7.9e-6] -39.957 0.05]}
set amplitudes [measure::harmonics $tone 1e6 1e-6 9e-6 3]
check harmonic_fundamental {[near [lindex $amplitudes 0] 0.2 1e-4]}
check harmonic_second {[near [lindex $amplitudes 1] 0.002 1e-5]}
fails thd_outside {measure::thd_dbc $tone 1e6 2e-6 12e-6} "*outside*"

# ---------------------------------------------------------------- loop gain
set margin [measure::phase_margin [table loop_two_poles.dat 3]]
check pm_two_poles {[near [dict get $margin pm] 84.89 0.3]}
check pm_two_poles_frequency {[near [dict get $margin frequency] 99.5e3 1.5e3]}
set margin [measure::phase_margin [table loop_biquad.dat 3]]
check pm_last_crossing {[near [dict get $margin frequency] 24.83e6 0.3e6]}
check pm_biquad {[near [dict get $margin pm] 111.77 0.5]}
check worst_first {[measure::worst {60.0 45.5 70.0}] == 45.5}
check worst_last {[measure::worst {70.0 60.0 45.5}] == 45.5}
fails pm_never {measure::phase_margin [table bandpass_1000k_q1.dat 3]} "*never falls*"

set loop [measure::tian [table tian_voltage.dat 6] [table tian_current.dat 6]]
set worst 0.0
foreach row $loop reference [table tian_expected.dat 3] {
    lassign $row f re im
    lassign $reference g expected_re expected_im
    set error [expr {hypot($re - $expected_re, $im - $expected_im) / hypot($expected_re, $expected_im)}]
    set worst [expr {max($worst, $error)}]
}
check tian_known_loop {$worst < 1e-6}
check tian_dc_gain {[near [lindex $loop 0 1] [expr {5e-3 / 1.1e-3}] 0.01]}
fails tian_sweeps {measure::tian [table tian_voltage.dat 6] [lrange [table tian_current.dat 6] 1 end]} "*different sweeps*"

# ---------------------------------------------------------------- noise and range
check noise_flat {[near [measure::integrated_noise [table noise_flat.dat] 1e4 2e6] 5.6427e-9 0.01e-9]}
fails noise_band {measure::integrated_noise [table noise_flat.dat] 1e2 2e6} "*outside*"
fails noise_garbled {measure::integrated_noise {{0 1e-9} {1e6 x}} 0 1e6} "*not a number"

proc magnitudes {rows {every 1}} {
    set result {}
    for {set i 0} {$i < [llength $rows]} {incr i $every} {
        lassign [lindex $rows $i] frequency re im
        lappend result [list $frequency [expr {hypot($re, $im)}]]
    }
    return $result
}
check noise_peak_off_grid {[near [measure::noise_peak [magnitudes [table bandpass_900k_q08.dat 3]] 3e5 3e6] 0.9e6 1e3]}
check noise_peak_coarse {[near [measure::noise_peak [magnitudes [table bandpass_1000k_q1.dat 3] 7] 3e5 3e6] 1e6 1e4]}
fails noise_peak_flat {measure::noise_peak [table noise_flat.dat] 1e4 2e6} "*no peak inside*"
fails noise_peak_edge {measure::noise_peak [magnitudes [table bandpass_1000k_q1.dat 3]] 3e5 8e5} "*no peak inside*"
fails noise_peak_garbled {measure::noise_peak {{1e5 1e-7} {2e5 abc} {3e5 1e-7}} 1e5 3e5} "*not a positive number"
fails noise_peak_missing {measure::noise_peak {} 3e5 3e6} "*holds 0 points*"

check noise_correlation_flat {[near [measure::noise_correlation [table noise_flat.dat] 1e4 2e6 1e-7] 0.75558 0.001]}
set ramp [list {0 0} [list 5e5 [expr {sqrt(5e5)}]] {1e6 1e3}]
check noise_correlation_ramp {[near [measure::noise_correlation $ramp 0 1e6 0.25e-6] 0.46267 0.001]}
check noise_correlation_anti {[near [measure::noise_correlation $ramp 0 1e6 0.5e-6] [expr {-4.0 / [measure::pi] ** 2}] 0.001]}
fails noise_correlation_band {measure::noise_correlation [table noise_flat.dat] 1e2 2e6 1e-7} "*outside*"
fails noise_correlation_lag {measure::noise_correlation [table noise_flat.dat] 1e4 2e6 0} "*not positive"
fails noise_correlation_garbled {measure::noise_correlation {{0 0} {1e6 x}} 0 1e6 1e-7} "*not a number"
set bandpass [table bandpass_1000k_q1.dat 3]
set matched {}
set doubled {}
foreach f {3e5 1e6 2.5e6} {
    set magnitude [expr {2e4 / hypot(1.0, ($f / 1e6 - 1e6 / $f))}]
    lappend matched [list $f [expr {1e-9 * $magnitude}] $f 1e-9]
    lappend doubled [list $f [expr {2e-9 * $magnitude}] $f 1e-9]
}
check noise_gain_matched {[measure::noise_gain_error $matched $bandpass] < 0.05}
check noise_gain_doubled {[near [measure::noise_gain_error $doubled $bandpass] 100.0 0.1]}
fails noise_gain_outside {measure::noise_gain_error {{1e3 1e-9 1e3 1e-9}} $bandpass} "no noise frequency*"
fails noise_gain_garbled {measure::noise_gain_error {{1e6 1e-9 1e6 -}} $bandpass} "*not a positive number"

set pairs {{1e-6 -70.0} {4e-6 -55.0} {16e-6 -35.0} {32e-6 -20.0}}
check thd_point {[near [measure::amplitude_at_thd $pairs -40.0] [expr {exp(log(4e-6) + 0.75 * log(4.0))}] 1e-9]}
fails thd_point_never {measure::amplitude_at_thd {{1e-6 -70.0} {2e-6 -60.0}} -40.0} "*stays below*"

# ---------------------------------------------------------------- settling and trip point
check settle_slow_first {[near [measure::settle_time [table settle_two.dat 3] 1e-6 0.02] 3.912e-6 0.01e-6]}
check settle_slow_second {[near [measure::settle_time [table settle_two_swapped.dat 3] 1e-6 0.02] 3.912e-6 0.01e-6]}
check trip_point {[near [measure::trip_point [table comp_ramp.dat 3] 0.9] 1.2e-3 0.02e-3]}
fails trip_never {measure::trip_point {{0 0.001 0.0} {1 0.002 0.0} {2 0.003 0.0}} 0.9} "*never*"

# ---------------------------------------------------------------- trim steps
check step_up {[near [measure::largest_step {1.0 0.98 0.95 0.94}] [expr {100.0 * (0.98 / 0.95 - 1.0)}] 1e-9]}
check step_down {[near [measure::largest_step {0.94 0.95 0.98 1.0}] [expr {100.0 * (0.98 / 0.95 - 1.0)}] 1e-9]}

# ---------------------------------------------------------------- select lines
check select_nine {[measure::selected_code [file join $cases select_9.dat] 0.8] == 9}
fails select_two {measure::selected_code [file join $cases select_two.dat] 0.8} "*2 select lines high"
fails select_none {measure::selected_code [file join $cases select_none.dat] 0.8} "*0 select lines high"

# ---------------------------------------------------------------- noise contributors
foreach name {noise_contrib.dat noise_contrib_reversed.dat} {
    set ranked [measure::noise_contributors [file join $cases $name]]
    check ${name}_count {[llength $ranked] == 3}
    check ${name}_first {[lindex $ranked 0 0] eq "m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5" && [near [lindex $ranked 0 2] 60.0 1e-6]}
    check ${name}_second {[lindex $ranked 1 0] eq "r.xdut.xr1.rbody" && [near [lindex $ranked 1 2] 30.0 1e-6]}
    check ${name}_negative {[lindex $ranked 2 0] eq "m.xdut.xm12.msky130_fd_pr__pfet_g5v0d10v5" && [near [lindex $ranked 2 2] -10.0 1e-6]}
}
fails noise_garbled {measure::noise_contributors [file join $cases noise_contrib_garbled.dat]} "*not a number*"
fails noise_no_total {measure::noise_contributors [file join $cases noise_contrib_no_total.dat]} "*onoise_total*"
fails noise_missing {measure::noise_contributors [file join $cases nothing.dat]} "no noise summary*"

# ---------------------------------------------------------------- run signatures
set same {cp-cn 126.401 125.386 3.528 ibd1 478.791 478.791 0.1 ibd2 479.385 479.385 0.1 ia 538.843 538.843 0.1 ib 483.007 483.008 0.1}
check signature_same_draw {[near [measure::signature_difference $same] 1.015 1e-6]}
fails signature_other_draw {measure::signature_difference {cp-cn 0.22 126.4 3.5 ibd1 478.791 480.009 0.1 ibd2 479.385 479.385 0.1 ia 538.843 538.843 0.1}} "*differs by*"
fails signature_short {measure::signature_difference {cp-cn 1 1 1 ibd1 2 2 0.1}} "*at least four nodes"
fails signature_first_larger {measure::signature_difference {cp-cn 5 2 1 ibd1 1 1 0.1 ibd2 1 1 0.1 ia 1 1 0.1}} "cp-cn differs by 3.000 mV*"
fails signature_second_larger {measure::signature_difference {cp-cn 2 5 1 ibd1 1 1 0.1 ibd2 1 1 0.1 ia 1 1 0.1}} "cp-cn differs by 3.000 mV*"

# ---------------------------------------------------------------- strobe phase
# Strobes of a search at fast_hot, one of them a clock (125 ns) late
set strobes {29.0122e-6 33.0122e-6 37.1372e-6 41.0122e-6 45.0123e-6}
check drift_one_clock {[near [measure::phase_drift $strobes 1e-6] 125e-9 1e-12]}
check drift_in_phase {[near [measure::phase_drift {29.0122e-6 33.0122e-6 37.0121e-6} 1e-6] 0.1e-9 1e-13]}
check drift_early {[near [measure::phase_drift {0 1.0 2.9} 1.0] 0.1 1e-12]}
check drift_larger_last {[near [measure::phase_drift {0 1.1 2.3} 1.0] 0.3 1e-12]}
check drift_larger_first {[near [measure::phase_drift {2.3 1.1 0} 1.0] 0.3 1e-12]}
fails drift_one {measure::phase_drift {1.0} 1.0} "*at least two*"
fails drift_garbled {measure::phase_drift {1.0 x 2.0} 1.0} "'x' is not a number"
fails drift_no_period {measure::phase_drift {1.0 2.0} 0} "*not a positive number"

# ---------------------------------------------------------------- extracted devices
set drawn [file join $cases devices_schematic.spice]
set extracted [file join $cases devices_extracted.spice]
check device_diode {[measure::extracted_device $drawn $extracted pair XMa] eq "x1"}
check device_swapped {[measure::extracted_device $drawn $extracted pair XMb] eq "x2"}
check device_by_width {[measure::extracted_device $drawn $extracted pair XMd] eq "x3"}
check device_by_width_other {[measure::extracted_device $drawn $extracted pair XMc] eq "x5"}
check device_fingers {[measure::extracted_device $drawn $extracted pair XMf] eq "x7"}
fails device_unnamed_net {measure::extracted_device $drawn $extracted pair XMe} "*no device in pair matches xme*"
fails device_unknown {measure::extracted_device $drawn $extracted pair XMz} "*no device xmz in pair"
fails device_no_cell {measure::extracted_device $drawn $extracted nocell XMa} "*no subcircuit nocell"
fails device_no_file {measure::extracted_device $drawn [file join $cases missing.spice] pair XMa} "no netlist *"
check device_through_include {[measure::extracted_device $drawn [file join $cases devices_included.spice] pair XMb] eq "x2"}
fails device_include_no_cell {measure::subckt_devices [file join $cases devices_included.spice] nocell} "*devices_included.spice holds no subcircuit nocell"
fails device_include_missing {measure::extracted_device $drawn [file join $cases devices_include_missing.spice] pair XMa} "*no netlist *devices_nowhere.spice"

# ---------------------------------------------------------------- flow metrics
set metrics [file join $cases flow_metrics.json]
check json_count {[measure::json_number $metrics detailedroute__route__drc_errors] == 3}
check json_area {[measure::json_number $metrics finish__design__instance__area__stdcell] == 1684.1}
check json_negative {[measure::json_number $metrics finish__timing__setup__ws] == -0.25}
fails json_garbled {measure::json_number $metrics finish__design__instance__count__stdcell} "*is 'N/A', not a number"
fails json_no_key {measure::json_number $metrics detailedroute__route__wirelength} "no detailedroute__route__wirelength in *"
fails json_no_file {measure::json_number [file join $cases nothing.json] detailedroute__route__drc_errors} "no metrics file *"
check worst_slack_slow {[measure::worst {0.136 1.386}] == 0.136}
check worst_slack_fast {[measure::worst {1.386 0.136}] == 0.136}
check table_error_later {[near [measure::table_error {1.599 1.620 0.542 0.541}] 0.021 1e-9]}
check table_error_earlier {[near [measure::table_error {1.599 1.400 0.542 0.541}] 0.199 1e-9]}
check table_error_first {[near [measure::table_error {0.542 0.942 1.599 1.600}] 0.400 1e-9]}
fails table_error_odd {measure::table_error {1.599 1.620 0.542}} "no reference*"
fails table_error_garbled {measure::table_error {1.599 1.6x 0.542 0.541}} "*not a number"

# ---------------------------------------------------------------- draws
set spread [measure::spread {1.0 4.0 2.0 3.0}]
check spread_ends {[dict get $spread min] == 1.0 && [dict get $spread max] == 4.0}
check spread_mean {[near [dict get $spread mean] 2.5 1e-12]}
check spread_sigma {[near [dict get $spread sigma] 1.29099 1e-5]}
fails spread_one {measure::spread {1.0}} "*at least two*"
fails spread_garbled {measure::spread {1.0 nan 2.0}} "*not a number"
check yield_half {[near [measure::yield_pct {1.0 2.0 3.0 4.0} 2.0 3.0] 50.0 1e-12]}
check yield_none {[measure::yield_pct {1.0 4.0} 2.0 3.0] == 0.0}
fails yield_reversed {measure::yield_pct {1.0 2.0} 3.0 2.0} "*reversed"
fails yield_garbled {measure::yield_pct {1.0 -} 0.0 2.0} "*not a number"

# ---------------------------------------------------------------- bad input
fails missing_table {measure::read_table [file join $cases nothing.dat] 3} "no table*"
fails garbled_table {measure::read_table [file join $cases garbled.dat] 3} "*not a number*"
fails short_table {measure::read_table [file join $cases short.dat] 3} "*holds 1 rows*"
fails narrow_table {measure::read_table [file join $cases noise_flat.dat] 3} "*columns*"
set commented [table commented.dat 3]
check commented_rows {[llength $commented] == 3 && [lindex $commented 1 0] == 10.0 && [lindex $commented 2 2] == -56.8}
fails comments_only {measure::read_table [file join $cases comments_only.dat] 3} "*holds 0 rows*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
