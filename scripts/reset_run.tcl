# ============================================================================
# reset_run.tcl  --  Icarus reset test of the search logic
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder

    set sources {}
    foreach source {tb/reset_tb.sv rtl/cal_search.sv} {
        if {![file readable [file join $root $source]]} {
            error "no $source"
        }
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o reset_tb.vvp {*}$sources >& compile.log}]} {
        error "the reset test did not compile, see compile.log"
    }
    if {[catch {exec vvp -n reset_tb.vvp > reset.log 2>@1}]} {
        error "the reset test did not run to its end, see reset.log"
    }

    set channel [open reset.log]
    set text [read $channel]
    close $channel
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
