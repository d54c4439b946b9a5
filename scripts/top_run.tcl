# ============================================================================
# top_run.tcl  --  calibration transient, then AC at the same mismatch draw
# ============================================================================

# d_cosim cannot restart after a transient, so the AC of the calibrated
# filter runs in a second ngspice process. Both decks read the same header,
# seed and netlist, so they draw the same mismatch. A signature of DC nodes
# from the bias, both conveyors and the amplifier is compared between them to
# prove it.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] .. flow routed_delays.tcl]

# Bias lines, against vcm, that both decks print as signature_LINE in mV.
# They carry no tone, so their average over the tone equals their operating
# point to within 0.17 mV (ia at slow_cold), while two mismatch draws move
# them by about 1 mV. cp - cn is left out: its tone average holds the
# rectified part of the tone, 1.08 mV off its operating point at slow_cold
# with no mismatch.
set signature_lines     {ibd1 ibd2 ia ib ibr1 ibr2}
set line_tolerance      0.3

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder

    # calibration and tone
    lassign [calibration_transient $root $folder] tran drift
    set code [expr {int([echoed $tran code_final])}]
    foreach name {cal_time_us code_final idd_ua cpcn_tone_mv} {
        measure::figure $name [echoed $tran $name]
    }
    measure::figure strobe_drift_ns [expr {$drift * 1e9}]

    # AC at code 14 and at the calibrated code
    deck $root benches/top_ac.sp top_ac.sp [list ".param code_final=$code"]
    set ac [simulate $folder top_ac]
    foreach name {cpcn_offset_mv cpcn_cal_mv} {
        measure::figure $name [echoed $ac $name]
    }

    # same mismatch draw in both runs
    set quadruples {}
    foreach line $::signature_lines {
        lappend quadruples $line [echoed $tran signature_$line] [echoed $ac signature_$line] $::line_tolerance
    }
    measure::figure signature_mv [measure::signature_difference $quadruples]

    set channel [open top_window.dat]
    lassign [regexp -all -inline {\S+} [read $channel]] from to
    close $channel
    measure::figure thd_dbc [measure::thd_dbc [measure::read_table top_tone.dat 2] 1e6 $from $to]

    if {[measure::selected_code top_sel_untrimmed.dat 0.8] != 14} {
        error "the untrimmed AC ran at another code"
    }
    if {[measure::selected_code top_sel.dat 0.8] != $code} {
        error "the calibrated AC ran at another code than $code"
    }
    set untrimmed [measure::bandpass [measure::read_table top_ac_untrimmed.dat 3]]
    set trimmed [measure::bandpass [measure::read_table top_ac.dat 3]]
    measure::figure f0_untrimmed_khz [expr {[dict get $untrimmed f0] / 1e3}]
    measure::figure f0_cal_khz [expr {[dict get $trimmed f0] / 1e3}]
    measure::figure q_cal [dict get $trimmed q]
}
