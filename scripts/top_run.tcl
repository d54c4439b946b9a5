# ============================================================================
# top_run.tcl  --  calibration transient, then AC at the same mismatch draw
# ============================================================================

# d_cosim cannot restart after a transient, so the AC of the calibrated
# filter runs in a second ngspice process. Both decks read the same header,
# seed and netlist, so they draw the same mismatch. A signature of DC nodes
# from the bias, both conveyors and the amplifier is compared between them to
# prove it.

source [file join [file dirname [info script]] measure.tcl]

# Deck text for signoff: the header and netlist in, the hand-run model and
# cell lines out, and the SPICE levels above the cells by absolute path. The
# header's .param lines are repeated last, because the last .param wins and
# the deck's own defaults for hand runs must not override the corner.
proc deck {root source target extra} {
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
    set out [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.lib\s} $line] || [regexp {^\.include \.\./build/} $line]} {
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

# Bias lines, against vcm, that both decks print as signature_LINE in mV.
# They carry no tone, so their average over the tone equals their operating
# point to a few uV, while two mismatch draws move them by about 1 mV.
# cp - cn is left out: its tone average holds the rectified part of the
# tone, which differs from its operating point by 1.08 mV at slow_cold with
# no mismatch at all (top bench of the last whole run).
set signature_lines     {ibd1 ibd2 ia ib}
set line_tolerance      0.1

proc echoed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

measure::main {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    cd $folder

    # calibration and tone
    deck $root benches/top.sp top.sp {}
    set tran [simulate $folder top]
    set code [expr {int([echoed $tran code_final])}]
    foreach name {cal_time_us code_final idd_ua cpcn_tone_mv} {
        measure::figure $name [echoed $tran $name]
    }

    # AC at code 14 and at the calibrated code
    deck $root benches/top_ac.sp top_ac.sp [list ".param code_final=$code"]
    set ac [simulate $folder top_ac]
    foreach name {cpcn_offset_mv cpcn_cal_mv} {
        measure::figure $name [echoed $ac $name]
    }

    # same mismatch draw in both runs
    set quadruples {}
    foreach line $::signature_lines {
        lappend quadruples $line [echoed $tran signature_$line] [echoed $ac signature_$line] $::line_tolerance
    }
    measure::figure signature_mv [measure::signature_difference $quadruples]

    set channel [open top_window.dat]
    lassign [regexp -all -inline {\S+} [read $channel]] from to
    close $channel
    measure::figure thd_dbc [measure::thd_dbc [measure::read_table top_tone.dat 2] 1e6 $from $to]

    if {[measure::selected_code top_sel_untrimmed.dat 0.8] != 14} {
        error "the untrimmed AC ran at another code"
    }
    if {[measure::selected_code top_sel.dat 0.8] != $code} {
        error "the calibrated AC ran at another code than $code"
    }
    set untrimmed [measure::bandpass [measure::read_table top_ac_untrimmed.dat 3]]
    set trimmed [measure::bandpass [measure::read_table top_ac.dat 3]]
    measure::figure f0_untrimmed_khz [expr {[dict get $untrimmed f0] / 1e3}]
    measure::figure f0_cal_khz [expr {[dict get $trimmed f0] / 1e3}]
    measure::figure q_cal [dict get $trimmed q]
}
