# ============================================================================
# reset_run.tcl  --  Icarus reset test of the search logic
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder

    set text [icarus $root reset_tb {tb/reset_tb.sv rtl/cal_search.sv}]
    foreach line [split $text "\n"] {
        if {[string match "UNKNOWN *" $line]} {
            puts $line
        }
    }
    foreach name {samples unknown_outputs} {
        if {![regexp -line "^$name = (\\d+)\\s*$" $text -> $name]} {
            error "the reset test printed no $name"
        }
    }
    if {$samples == 0} {
        error "the reset test sampled no output"
    }
    measure::figure samples $samples
    measure::figure unknown_outputs $unknown_outputs
}
