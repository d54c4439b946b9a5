# ============================================================================
# flow_run.tcl  --  routed search logic timed at both corners
# ============================================================================

# tclsh scripts/flow_run.tcl ?FOLDER? ?RTL_FILE?
# Under signoff the folder is SIGNOFF_DIR and the RTL is rtl/cal_search.sv.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. flow routed_delays.tcl]

set liberty_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set liberty [dict create \
    slow [file join $liberty_folder sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $liberty_folder sky130_fd_sc_hd__ff_100C_1v95.lib] \
    typical [file join $liberty_folder sky130_fd_sc_hd__tt_025C_1v80.lib]]

# Slacks are timed as the SDC reads, 5 % derate included, at the slow and
# fast corners of the flow. The delays of strobe (rising) and sample
# (falling) are taken without the derate, because the top bench applies them
# as they are; the typical Liberty is read for those delays only.
set sta_script {
    define_corners slow fast typical
    read_liberty -corner slow $slow_liberty
    read_liberty -corner fast $fast_liberty
    read_liberty -corner typical $typical_liberty
    read_verilog $results/6_final.v
    link_design cal_search
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    proc worst {corner delay} {
        set ends [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1]
        if {[llength $ends] == 0} {
            error "no $delay path at $corner"
        }
        set slack Inf
        foreach end $ends {
            set slack [expr {min($slack, 1e9 * [$end slack])}]
        }
        return $slack
    }

    proc arrival {corner edge port} {
        set end [find_timing_paths -scenes $corner -path_delay max -${edge}_to [get_ports $port]]
        if {[llength $end] != 1} {
            error "no path to $port at $corner"
        }
        return [expr {1e9 * [$end data_arrival_time]}]
    }

    puts "unchecked begin"
    check_setup -verbose
    puts "unchecked end"

    foreach corner {slow fast} {
        puts "figure setup_slack_${corner}_ns [worst $corner max]"
        puts "figure hold_slack_${corner}_ns [worst $corner min]"
    }
    report_checks -scenes slow -path_delay max -format full_clock_expanded
    report_checks -scenes fast -path_delay min -format full_clock_expanded

    unset_timing_derate
    foreach corner {slow fast typical} {
        puts "figure strobe_delay_${corner}_ns [arrival $corner rise strobe]"
        puts "figure sample_delay_${corner}_ns [arrival $corner fall sample]"
    }
}

measure::main {
    set root [pwd]
    set folder [file normalize [measure::run_folder $argv]]
    set rtl [file join $root rtl cal_search.sv]
    if {[llength $argv] == 2} {
        set rtl [file normalize [lindex $argv 1]]
    }

    # stock flow
    set work [file join $folder flow]
    file delete -force $work
    if {[catch {exec tclsh [file join $root flow flow.tcl] $work $rtl 2>@1} message]} {
        error "flow failed: $message"
    }
    set results [file join $work results sky130hd cal_search base]
    set logs [file join $work logs sky130hd cal_search base]

    # routing
    set drc [measure::json_number [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    set antenna [measure::json_number [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]
    measure::figure route_violations [expr {$drc + $antenna}]
    measure::figure cell_count [measure::json_number [file join $logs 6_report.json] finish__design__instance__count__stdcell]
    measure::figure cell_area_um2 [measure::json_number [file join $logs 6_report.json] finish__design__instance__area__stdcell]

    # OpenSTA on the routed netlist and its parasitics
    set script [file join $folder sta.tcl]
    set channel [open $script w]
    puts $channel [list set slow_liberty [dict get $liberty slow]]
    puts $channel [list set fast_liberty [dict get $liberty fast]]
    puts $channel [list set typical_liberty [dict get $liberty typical]]
    puts $channel [list set results $results]
    puts $channel [list set sdc [file join $root flow cal_search.sdc]]
    puts $channel $sta_script
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} report]} {
        error "OpenSTA failed: $report"
    }
    set channel [open [file join $folder sta.log] w]
    puts $channel $report
    close $channel

    # unconstrained endpoints, loops and missing clocks
    if {![regexp {unchecked begin\n(.*)unchecked end} $report -> unchecked]} {
        error "OpenSTA gave no check_setup report"
    }
    if {[string trim $unchecked] ne ""} {
        error "OpenSTA check_setup: [string trim $unchecked]"
    }

    set figures [dict create]
    foreach {line name value} [regexp -all -line -inline {^figure (\S+) (\S+)$} $report] {
        if {![string is double -strict $value]} {
            error "OpenSTA gave $name = $value"
        }
        dict set figures $name $value
    }
    foreach {corner names} {
        slow    {setup_slack hold_slack strobe_delay sample_delay}
        fast    {setup_slack hold_slack strobe_delay sample_delay}
        typical {strobe_delay sample_delay}
    } {
        foreach name $names {
            if {![dict exists $figures ${name}_${corner}_ns]} {
                error "OpenSTA gave no ${name}_${corner}_ns"
            }
            measure::figure ${name}_${corner}_ns [dict get $figures ${name}_${corner}_ns]
        }
    }
    set pairs {}
    dict for {corner delays} $::routed_delay_ns {
        foreach signal {strobe sample} {
            lappend pairs [dict get $delays $signal] [dict get $figures ${signal}_delay_${corner}_ns]
        }
    }
    measure::figure delay_table_error_ns [measure::table_error $pairs]
    measure::figure setup_slack_ns [measure::worst [list [dict get $figures setup_slack_slow_ns] [dict get $figures setup_slack_fast_ns]]]
    measure::figure hold_slack_ns [measure::worst [list [dict get $figures hold_slack_slow_ns] [dict get $figures hold_slack_fast_ns]]]
}
