# ============================================================================
# flow.tcl  --  stock ORFS flow of the search logic
# ============================================================================

# tclsh flow/flow.tcl WORK_FOLDER ?RTL_FILE?
# The flow runs in WORK_FOLDER on one thread. The routed design lands in
# WORK_FOLDER/results/sky130hd/cal_search/base, and the whole log in
# WORK_FOLDER/flow.log.

set here [file dirname [file normalize [info script]]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh flow/flow.tcl WORK_FOLDER ?RTL_FILE?"
    exit 2
}
set work [file normalize [lindex $argv 0]]
set rtl [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $here .. rtl cal_search.sv]}]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
if {![file readable $rtl]} {
    puts stderr "flow: no RTL $rtl"
    exit 1
}

# Run from the work folder, so that nothing is written under FLOW_HOME.
file mkdir $work
cd $work
set log [file join $work flow.log]
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work \
    CAL_SEARCH_RTL=$rtl NUM_CORES=1]
if {[catch {exec {*}$make >& $log}]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    puts stderr "flow: failed, see $log"
    exit 1
}
puts "flow: routed design in [file join $work results sky130hd cal_search base]"
