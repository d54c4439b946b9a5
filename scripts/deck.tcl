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
