# ============================================================================
# post_dr.tcl  --  band-pass dynamic range from noise and THD
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

proc suffixed {text} {
    set scale {u 1e-6 n 1e-9 m 1e-3}
    if {[regexp {^([0-9.eE+-]+)([unm]?)$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "amplitude '$text' is not a number"
}

measure::main {
    set folder [measure::run_folder $argv]
    set spectrum [measure::read_table [file join $folder dr_noise.dat] 2]
    set noise [measure::integrated_noise $spectrum 1e4 2e6]

    # The spectrum peaks with the band-pass near 1 MHz only on the filter's
    # own operating point. The peak is printed, and a spectrum without one
    # between 300 kHz and 3 MHz fails the bench.
    set peak [measure::noise_peak $spectrum 3e5 3e6]

    set channel [open [file join $folder dr_amplitudes.dat]]
    set amplitudes [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $amplitudes] < 3} {
        error "dr_amplitudes.dat holds '$amplitudes'"
    }

    # output fundamental and THD over the last 6 us of each 10 us run
    set pairs {}
    set inputs {}
    foreach amplitude $amplitudes {
        set tone [measure::read_table [file join $folder dr_tone_$amplitude.dat] 2]
        set fundamental [lindex [measure::harmonics $tone 1e6 4e-6 10e-6 1] 0]
        set thd [measure::thd_dbc $tone 1e6 4e-6 10e-6]
        lappend pairs [list $fundamental $thd]
        lappend inputs [list [suffixed $amplitude] $thd]
        puts [format "tone %5.1f uA peak  bp fundamental %7.1f mV peak  THD %7.2f dBc" \
            [expr {1e6 * [suffixed $amplitude]}] [expr {1e3 * $fundamental}] $thd]
    }
    set full_scale [measure::amplitude_at_thd $pairs -40.0]
    measure::figure input_1pct_ua [expr {1e6 * [measure::amplitude_at_thd $inputs -40.0]}]
    measure::figure noise_uv [expr {1e6 * $noise}]
    measure::figure noise_peak_khz [expr {1e-3 * $peak}]
    measure::figure full_scale_mv [expr {1e3 * $full_scale}]
    measure::figure dr_db [expr {20.0 * log10($full_scale / sqrt(2.0) / $noise)}]

    # ten largest contributors, 10 kHz to 2 MHz
    set rank 0
    foreach row [lrange [measure::noise_contributors [file join $folder dr_contrib.dat]] 0 9] {
        lassign $row device power share
        puts [format "noise contributor %2d  %-50s %6.1f %%  %6.1f uV rms" [incr rank] $device $share \
            [expr {($power < 0 ? -1e6 : 1e6) * sqrt(abs($power))}]]
    }
}
