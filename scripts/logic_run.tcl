# ============================================================================
# logic_run.tcl  --  self-checking bench of the search logic
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

# ---------------------------------------------------------------- model parameters
# The bench holds the model to the trim law, so the code that the search
# must reach is known exactly. Q is 1, the lock point is the band-pass peak,
# and cp - cn carries 32 kOhm, which gives about 12.8 mV per % of f0 after
# the double sampling. Offset, noise and compression are left out, because
# the bench sets the offset itself.
set f0_code0_khz    1280.0
set step_ratio      0.9828
set guard_pct       0.1

proc write_params {path} {
    set channel [open $path w]
    puts $channel "# trim law of the logic bench"
    for {set code 0} {$code < 32} {incr code} {
        set f0 [format %.6f [expr {$::f0_code0_khz * pow($::step_ratio, $code)}]]
        puts $channel [format "%-20s %s" f0_khz_$code $f0]
        puts $channel [format "%-20s %s" q_$code 1.0]
        puts $channel [format "%-20s %s" hp_lag_deg_$code 12.0]
        puts $channel [format "%-20s %s" gain_kohm_$code 20.0]
        puts $channel [format "%-20s %s" lock_khz_$code $f0]
        puts $channel [format "%-20s %s" lock_gain_kohm_$code 32.0]
    }
    foreach {key value} {
        tone_small_ua    5.0
        tone_large_ua    10.0
        bp_small_mv      100.0
        bp_large_mv      200.0
        comp_offset_mv   0.0
        cpcn_noise_uv    0.0
        cpcn_noise_rho   0.0
        sample_delay_ns  0.0
        strobe_delay_ns  0.0
    } {
        puts $channel [format "%-20s %s" $key $value]
    }
    close $channel
}

# ---------------------------------------------------------------- run
measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    write_params model.params

    set options [list -Plogic_tb.F0_CODE0_HZ=[expr {$f0_code0_khz * 1e3}] \
        -Plogic_tb.STEP_RATIO=$step_ratio -Plogic_tb.GUARD_PCT=$guard_pct]
    set text [icarus $root logic_tb {tb/logic_tb.sv rtl/cal_search.sv model/biquad_model.sv} $options]
    foreach line [split $text "\n"] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    foreach name {cases checks failures} {
        if {![regexp -line "^$name = (\\d+)\\s*$" $text -> $name]} {
            error "the logic bench printed no $name"
        }
    }
    if {$checks == 0} {
        error "the logic bench checked nothing"
    }
    measure::figure cases $cases
    measure::figure checks $checks
    measure::figure failures $failures
}
