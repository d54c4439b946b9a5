# ============================================================================
# deck.tcl  --  signoff decks for the project's own bench commands
# ============================================================================

# Deck text for signoff: the header and netlist in, the hand-run model and
# cell lines out, and the SPICE levels above the cells by absolute path. The
# header's .param lines are repeated last, because the last .param wins and
# the deck's own defaults for hand runs must not override the corner. With
# cells set to schematic, the deck keeps its own schematic netlists of the
# cells in place of signoff's netlist, which holds the extracted ones.
proc deck {root source target extra {cells signoff}} {
    set channel [open [file join $root $source]]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $::env(SIGNOFF_HEADER)]
    foreach line [split [read $channel] "\n"] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend extra $line
        }
    }
    close $channel
    set out [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)"]
    if {$cells eq "signoff"} {
        lappend out ".include $::env(SIGNOFF_NETLIST)"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.lib\s} $line]} {
            continue
        }
        if {$cells eq "signoff" && [regexp {^\.include \.\./build/} $line]} {
            continue
        }
        if {[regexp {^\.include \.\./(\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        # ngspice lowers the case of a sim_args path, so the logic is linked
        # into the run folder under a lower-case name and named from there.
        if {[regexp {sim_args=\["\$ROOT/(\S+?)"\]} $line -> library]} {
            set link [file join [pwd] [string tolower [file tail $library]]]
            file delete $link
            file link -symbolic $link [file join $root $library]
            regsub {sim_args=\["[^"]*"\]} $line "sim_args=\[\"./[file tail $link]\"\]" line
        }
        regsub -all {\$ROOT} $line $root line
        if {$line eq ".end"} {
            lappend out {*}$extra
        }
        lappend out $line
    }
    set channel [open $target w]
    puts $channel [join $out "\n"]
    close $channel
}

# Runs one deck; an ngspice error or a failed measure fails the bench.
proc simulate {folder name} {
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1}]} {
        error "ngspice failed on $name, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|failed|no such vector|warning: mismatched} $line]} {
            error "$name: $line"
        }
    }
    return $text
}

# A figure that a deck echoed as "name = value"; a missing or garbled one
# fails the bench.
proc echoed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# The top deck's calibration transient at the bench's corner, as the top and
# model benches run it. Every trial's strobe must keep the tone phase of the
# first, within the tone-to-clock allowance of the interface: a tone_sync
# that the logic missed or took twice moves it by a clock period.
set strobe_count      5
set tone_period       1e-6
set strobe_drift_max  1e-9

proc calibration_transient {root folder} {
    deck $root benches/top.sp top.sp [list [routed_delay_params $::env(SIGNOFF_CORNER)]]
    set tran [simulate $folder top]
    set times {}
    for {set k 1} {$k <= $::strobe_count} {incr k} {
        lappend times [echoed $tran strobe_time_$k]
    }
    set drift [measure::phase_drift $times $::tone_period]
    if {$drift > $::strobe_drift_max} {
        error "the strobes of the search left the tone phase by [format %.3f [expr {$drift * 1e9}]] ns"
    }
    return [list $tran $drift]
}

# Compiles and runs one Icarus bench in the current folder and returns what
# it printed; a missing source, a compile error or a run that does not end
# normally fails the bench.
proc icarus {root bench sources {options {}}} {
    set paths {}
    foreach source $sources {
        if {![file readable [file join $root $source]]} {
            error "no $source"
        }
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $bench.vvp {*}$options {*}$paths >& compile.log}]} {
        error "$bench did not compile, see compile.log"
    }
    if {[catch {exec vvp -n $bench.vvp > $bench.log 2>@1}]} {
        error "$bench did not run to its end, see $bench.log"
    }
    set channel [open $bench.log]
    set text [read $channel]
    close $channel
    return $text
}
