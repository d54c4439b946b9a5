# ============================================================================
# model_yield.tcl  --  calibration yield of the model under mismatch
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# ---------------------------------------------------------------- draws
# Untrimmed f0 sigma from the ac bench under mismatch at tt (30 samples,
# 17.14 kHz about a mean of 980.07 kHz, read again in the fresh-clone run
# of commit 2849b04), comparator offset sigma from the comp bench (30
# samples, run C).
set draws           1000
set first_seed      1
set f0_sigma_pct    1.749
set offset_sigma_mv 2.15
set f0_target_khz   1000.0
set f0_window_pct   3.0

# Box-Muller on Tcl's seeded generator; all draws are taken before any run,
# so the result does not depend on the order in which the workers finish.
proc gaussian {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * [measure::pi] * rand())}]
}

proc draw_table {count seed} {
    expr {srand($seed)}
    set rows {}
    for {set draw 0} {$draw < $count} {incr draw} {
        set f0_scale [expr {1.0 + 0.01 * $::f0_sigma_pct * [gaussian]}]
        set offset_mv [expr {$::offset_sigma_mv * [gaussian]}]
        lappend rows [list $draw [expr {$seed + $draw}] $f0_scale $offset_mv]
    }
    return $rows
}

# ---------------------------------------------------------------- workers
proc start_draw {vvp} {
    if {$::next >= [llength $::table]} {
        return
    }
    lassign [lindex $::table $::next] draw seed f0_scale offset_mv
    incr ::next
    set command [list vvp -n $vvp +f0_scale=$f0_scale +offset_mv=$offset_mv +seed=$seed 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list read_draw $channel $draw $vvp]
}

proc read_draw {channel draw vvp} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set text $::output($channel)
    unset ::output($channel)
    if {$failed || ![regexp -line {^code_model = (\d+)} $text -> code]
            || ![regexp -line {^f0_model_khz = (\S+)} $text -> f0]} {
        set ::results($draw) [list failed [string trim [lindex [split [string trim $text] "\n"] end]]]
    } else {
        set ::results($draw) [list $code $f0]
    }
    incr ::finished
    start_draw $vvp
}

# ---------------------------------------------------------------- run
measure::main {
    lassign $argv params_folder jobs vvp out_folder
    if {[llength $argv] != 4 || ![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: model_yield.tcl PARAMS_FOLDER JOBS VVP OUT_FOLDER"
    }
    if {$f0_sigma_pct <= 0.0} {
        error "no untrimmed f0 sigma set"
    }
    lassign [measure::model_folder $params_folder $vvp $out_folder model_yield] vvp out_folder

    set table [draw_table $draws $first_seed]
    set next 0
    set finished 0
    set started [clock milliseconds]
    for {set worker 0} {$worker < $jobs} {incr worker} {
        start_draw $vvp
    }
    while {$finished < $draws} {
        vwait finished
    }
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    set channel [open [file join $out_folder model_yield.dat] w]
    puts $channel "# draw seed f0_scale offset_mv code f0_khz, model.params from $params_folder"
    set f0s {}
    set failures 0
    foreach row $table {
        lassign $row draw seed f0_scale offset_mv
        lassign $results($draw) code f0
        if {$code eq "failed"} {
            incr failures
            puts "draw $draw failed: $f0"
            continue
        }
        lappend f0s $f0
        puts $channel [format "%4d %5d %.6f %+.4f %2d %.4f" $draw $seed $f0_scale $offset_mv $code $f0]
    }
    close $channel
    if {$failures > 0} {
        error "$failures of $draws draws failed"
    }

    set low [expr {$f0_target_khz * (1.0 - 0.01 * $f0_window_pct)}]
    set high [expr {$f0_target_khz * (1.0 + 0.01 * $f0_window_pct)}]
    set spread [measure::spread $f0s]
    set lines [list "# model calibration yield, model.params from $params_folder" \
        [format "%-22s %d"      draws $draws] \
        [format "%-22s %d"      jobs $jobs] \
        [format "%-22s %.3f"    f0_sigma_pct $f0_sigma_pct] \
        [format "%-22s %.3f"    offset_sigma_mv $offset_sigma_mv] \
        [format "%-22s %.2f"    yield_pct [measure::yield_pct $f0s $low $high]] \
        [format "%-22s %.2f"    f0_min_khz [dict get $spread min]] \
        [format "%-22s %.2f"    f0_max_khz [dict get $spread max]] \
        [format "%-22s %.2f"    f0_mean_khz [dict get $spread mean]] \
        [format "%-22s %.3f"    f0_sigma_khz [dict get $spread sigma]] \
        [format "%-22s %.1f"    minutes $minutes]]
    set channel [open [file join $out_folder model_yield.txt] w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
}
