# ============================================================================
# model_run.tcl  --  model parameters, model and transistor calibration
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] .. flow routed_delays.tcl]

# Tone amplitudes of the compression run (model_blocks.sp) and the windows
# of whole periods in which its band-pass fundamental is read.
set tone_small_ua   10.0
set tone_large_ua   30.0
set window_small    {2e-6 3e-6}
set window_large    {5e-6 6e-6}

# Band of the comparator's input noise (model_noise.sp), the time from the
# falling crossing that is held to the strobe, and how far the noise run's
# gain may stray from the AC sweep at code 14 before its operating point is
# taken for another one
set noise_band      {1e4 2e7}
set sample_interval 0.5e-6
set noise_gain_pct  1.0

# The latch state before the first strobes is not a decision.
proc trip_point_mv {path threshold} {
    set rows {}
    foreach row [measure::read_table $path 4] {
        lassign $row t difference t_again decision
        if {$t > 1e-6} {
            lappend rows [list $t $difference $decision]
        }
    }
    return [expr {1e3 * [measure::trip_point $rows $threshold]}]
}

proc fundamental_mv {rows window} {
    lassign $window from to
    return [expr {1e3 * [lindex [measure::harmonics $rows 1e6 $from $to 1] 0]}]
}

proc parameter {name value} {
    return [format "%-20s %.6g" $name $value]
}

# ---------------------------------------------------------------- block figures
# The operating point at code 14 takes gmin stepping. Its node voltages
# seed every later operating point as .nodeset lines, which then converge
# without it; the trim code moves only the switch gates and a few mV on
# the filter nodes.
proc block_figures {root folder} {
    deck $root benches/model_op.sp model_op.sp {}
    simulate $folder model_op
    set channel [open model_nodeset.spice w]
    puts $channel [join [measure::nodesets model_nodes.ic] "\n"]
    close $channel

    set seed [list ".include [file join $folder model_nodeset.spice]"]
    deck $root benches/model_blocks.sp model_blocks.sp [linsert $seed end \
        ".param tone_small=${::tone_small_ua}u tone_large=${::tone_large_ua}u"]
    simulate $folder model_blocks
    deck $root benches/model_comp.sp model_comp.sp {}
    set comp [simulate $folder model_comp]
    deck $root benches/model_noise.sp model_noise.sp $seed
    simulate $folder model_noise

    set params [list "# model parameters at corner $::env(SIGNOFF_CORNER), seed $::env(SIGNOFF_SEED)"]
    set f0 {}
    for {set code 0} {$code < 32} {incr code} {
        set figures [measure::model_code [measure::read_table model_ac_$code.dat 9]]
        dict for {key value} $figures {
            lappend params [parameter ${key}_$code $value]
        }
        lappend f0 [dict get $figures f0_khz]
    }

    set tone [measure::read_table model_tone.dat 2]
    lappend params [parameter tone_small_ua $::tone_small_ua]
    lappend params [parameter bp_small_mv [fundamental_mv $tone $::window_small]]
    lappend params [parameter tone_large_ua $::tone_large_ua]
    lappend params [parameter bp_large_mv [fundamental_mv $tone $::window_large]]
    set noise [measure::read_table model_noise.dat 4]
    set gain_pct [measure::noise_gain_error $noise [lmap row [measure::read_table model_ac_14.dat 9] {lrange $row 3 5}]]
    if {$gain_pct > $::noise_gain_pct} {
        error "the noise run's gain strays [format %.2f $gain_pct] % from the AC sweep at code 14"
    }
    lassign $::noise_band from to
    set noise_uv [expr {1e6 * [measure::integrated_noise $noise $from $to]}]
    set noise_rho [measure::noise_correlation $noise $from $to $::sample_interval]
    measure::figure cpcn_noise_uv $noise_uv
    measure::figure cpcn_noise_rho $noise_rho
    lappend params [parameter cpcn_noise_uv $noise_uv]
    lappend params [parameter cpcn_noise_rho $noise_rho]
    lappend params [parameter comp_offset_mv [trip_point_mv comp_ramp.dat [echoed $comp half_logic]]]
    lappend params [parameter sample_delay_ns [echoed $comp sample_delay_ns]]
    lappend params [parameter strobe_delay_ns [echoed $comp strobe_delay_ns]]

    set channel [open model.params w]
    puts $channel [join $params "\n"]
    close $channel
    return $f0
}

# ---------------------------------------------------------------- model calibration
# The model reads model.params from the folder that vvp runs in. sample and
# strobe reach it with the routed delays that the top bench applies.
proc model_calibration {root} {
    set delays [dict get $::routed_delay_ns [routed_corner $::env(SIGNOFF_CORNER)]]
    exec iverilog -g2012 -o model_tb.vvp \
        -Pmodel_tb.SAMPLE_DELAY_NS=[dict get $delays sample] \
        -Pmodel_tb.STROBE_DELAY_NS=[dict get $delays strobe] \
        [file join $root model/model_tb.sv] \
        [file join $root model/biquad_model.sv] [file join $root rtl/cal_search.sv] 2>@1
    set failed [catch {exec vvp -n model_tb.vvp > model_tb.log 2>@1}]
    set channel [open model_tb.log]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^(FATAL|ERROR).*$} $text line]} {
        error "the model's calibration failed, see model_tb.log"
    }
    return $text
}

# ---------------------------------------------------------------- transistor calibration
# The top deck as the top bench runs it. Its calibrated f0 is read from
# this bench's own sweep at the code it ends on, which has the same
# header, seed and netlist and so the same mismatch draw.
proc transistor_calibration {root folder} {
    set tran [lindex [calibration_transient $root $folder] 0]
    return [expr {int([echoed $tran code_final])}]
}

if {[info script] eq $::argv0} {
    measure::main {
        set root [pwd]
        set folder $::env(SIGNOFF_DIR)
        cd $folder

        set f0 [block_figures $root $folder]
        set model [model_calibration $root]
        set code_model [expr {int([echoed $model code_model])}]
        set f0_model [echoed $model f0_model_khz]
        set code_transistor [transistor_calibration $root $folder]
        set f0_transistor [lindex $f0 $code_transistor]

        measure::figure f0_diff_pct [measure::f0_difference_pct $f0_model $f0_transistor]
        measure::figure f0_model_khz $f0_model
        measure::figure q_model [echoed $model q_model]
        measure::figure gain_model [echoed $model gain_model]
        measure::figure f0_transistor_khz $f0_transistor
        measure::figure code_model $code_model
        measure::figure code_transistor $code_transistor
        measure::figure cal_time_model_us [echoed $model cal_time_us]
    }
}
