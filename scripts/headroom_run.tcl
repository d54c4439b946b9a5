# ============================================================================
# headroom_run.tcl  --  device margins on the extracted blocks
# ============================================================================

# The deck names the probed devices as in the schematics. Magic numbers the
# devices of a drawn block, so each probe is renamed to the extracted device
# of the same size and nets before the run.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    deck $root benches/headroom.sp headroom.sp {}
    set channel [open headroom.sp]
    set text [read $channel]
    close $channel
    set cells {xdocc1 docc xdocc2 docc xmocca mocca}
    foreach {whole instance device} [regexp -all -inline {@m\.xdut\.xcore\.(\w+)\.(\w+)\.} $text] {
        set name [measure::extracted_device [file join $root build xschem [dict get $cells $instance].spice] \
            $::env(SIGNOFF_NETLIST) [dict get $cells $instance] $device]
        set text [string map [list $whole "@m.xdut.xcore.$instance.$name."] $text]
    }
    set channel [open headroom.sp w]
    puts -nonewline $channel $text
    close $channel

    set text [simulate $folder headroom]
    set margins {}
    foreach line [split $text "\n"] {
        if {[regexp {^(margin_\w+_mv) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name reads '$value'"
            }
            measure::figure $name $value
            lappend margins $value
        }
    }

    # The smallest margin is taken here, because a deeply nested min() in
    # ngspice's let takes longer than the run's time-out.
    if {[llength $margins] < 2} {
        error "the headroom deck printed no margins"
    }
    measure::figure headroom_mv [measure::worst $margins]
}
