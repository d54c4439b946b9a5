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

    # The hold edge pushes charge through the capacitance of every pin for
    # well under 1 ns. That edge current is printed as release_edge_pct and
    # kept out of the shift, which is judged from 100 ns after the release.
    set blank 100e-9
    set before [lrange [lindex $held end] 1 end]
    set shift 0.0
    set edge 0.0
    foreach row $released {
        set late [expr {[lindex $row 0] >= $release + $blank}]
        foreach value [lrange $row 1 end] reference $before {
            set change [expr {100.0 * abs($value / $reference - 1.0)}]
            if {$late} {
                set shift [expr {max($shift, $change)}]
            } else {
                set edge [expr {max($edge, $change)}]
            }
        }
    }
    measure::figure release_shift_pct $shift
    measure::figure release_edge_pct $edge
    measure::figure release_settle_us [expr {1e6 * [measure::settle_time $released $release 0.02]}]
}
