# ============================================================================
# headroom_run.tcl  --  device margins on the cells' schematics
# ============================================================================

# Magic renumbers the devices of a drawn block, so their operating points
# can only be probed by name in the schematics. This command runs the
# headroom deck on the schematic netlists at signoff's corner.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    deck $root benches/headroom.sp headroom.sp {} schematic
    set text [simulate $folder headroom]
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^(margin_\w+_mv|headroom_mv) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name reads '$value'"
            }
            measure::figure $name $value
            incr count
        }
    }
    if {$count < 2} {
        error "the headroom deck printed no margins"
    }
}
