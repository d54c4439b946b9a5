# ============================================================================
# post_startup.tcl  --  settling of the bias currents after VDDA at 90%
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set folder [measure::run_folder $argv]
    set channel [open [file join $folder startup_t90.dat]]
    set t90 [string trim [read $channel]]
    close $channel
    if {![string is double -strict $t90]} {
        error "startup_t90.dat holds '$t90'"
    }
    set channel [open [file join $folder startup_release.dat]]
    set release [string trim [read $channel]]
    close $channel
    if {![string is double -strict $release] || $release <= $t90} {
        error "startup_release.dat holds '$release'"
    }

    # Settling is judged on the ramp with reset held; the shift that the
    # release causes is printed on its own.
    set held {}
    set released {}
    foreach row [measure::read_table [file join $folder startup.dat] 12] {
        set currents [list [lindex $row 0] {*}[lmap index {1 3 5 7 9 11} {lindex $row $index}]]
        if {[lindex $row 0] < $release} {
            lappend held $currents
        } else {
            lappend released $currents
        }
    }
    measure::figure settle_us [expr {1e6 * [measure::settle_time $held $t90 0.02]}]

    set before [lrange [lindex $held end] 1 end]
    set shift 0.0
    foreach row $released {
        foreach value [lrange $row 1 end] reference $before {
            set shift [expr {max($shift, 100.0 * abs($value / $reference - 1.0))}]
        }
    }
    measure::figure release_shift_pct $shift
}
