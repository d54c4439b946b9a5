# ============================================================================
# model_thd.tcl  --  band-pass THD of the model against amplitude
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

set amplitudes_ua {5 10 15 20 30 40 50 60}
set window        {4e-6 10e-6}

# Code whose lock point lies nearest 1 MHz, as the calibration judges it
proc lock_code {params} {
    set channel [open $params]
    set text [read $channel]
    close $channel
    set best -1
    for {set code 0} {$code < 32} {incr code} {
        if {![regexp -line "^lock_khz_$code\\s+(\\S+)\\s*$" $text -> lock] || ![string is double -strict $lock]} {
            error "$params holds no lock_khz_$code"
        }
        set distance [expr {abs($lock - 1000.0)}]
        if {$best < 0 || $distance < $nearest} {
            set best $code
            set nearest $distance
        }
    }
    return $best
}

measure::main {
    lassign $argv params_folder vvp out_folder
    if {[llength $argv] != 3} {
        error "usage: model_thd.tcl PARAMS_FOLDER VVP OUT_FOLDER"
    }
    lassign [measure::model_folder $params_folder $vvp $out_folder model_thd] vvp out_folder

    set code [lock_code model.params]
    lassign $window from to
    set lines [list "# model band-pass THD at code $code, model.params from $params_folder" \
        "# tone_ua bp_mv thd_dbc"]
    puts [format "%8s %10s %9s" tone_ua bp_mv thd_dbc]
    foreach amplitude $amplitudes_ua {
        set record tone_$amplitude.dat
        exec vvp -n $vvp +tone_ua=$amplitude +code=$code +out=$record 2>@1
        set rows [measure::read_table $record 2]
        set fundamental [expr {1e3 * [lindex [measure::harmonics $rows 1e6 $from $to 1] 0]}]
        set thd [measure::thd_dbc $rows 1e6 $from $to]
        set line [format "%8.1f %10.3f %9.2f" $amplitude $fundamental $thd]
        puts $line
        lappend lines $line
    }
    set channel [open [file join $out_folder model_thd.dat] w]
    puts $channel [join $lines "\n"]
    close $channel
}
