# ============================================================================
# cal_search.sdc  --  search clock and port budgets
# ============================================================================

current_design cal_search

# ---------------------------------------------------------------- clock
set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- port groups
# sample, strobe and select drive level shifters to vdda; every other output
# goes to the MCU.
set shifted_outputs {}
set mcu_outputs     {}
foreach port [all_outputs] {
    if {[regexp {^(sample|strobe|select)} [get_full_name $port]]} {
        lappend shifted_outputs $port
    } else {
        lappend mcu_outputs $port
    }
}
set data_inputs [all_inputs -no_clocks]

# ---------------------------------------------------------------- drivers and loads
# The MCU's output buffers and the comparator's vddd inverter are taken as
# buf_2. A level shifter input takes 14.8 fF of gate charge per volt at tt
# (benches/cell/ls.sp circuit driven from a 1.8 V ramp), wire excluded. An
# MCU input is taken as a few gates and their wiring, 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 $shifted_outputs
set_load 0.010 $mcu_outputs

# ---------------------------------------------------------------- input budgets
# The MCU launches tone_sync, restart, the override and the rst_n release
# from its own flops on clk, with at most a fifth of the period in its logic
# and wiring. decision follows strobe through a level shifter, the StrongARM
# and its latch, a few ns that the same budget covers with room for a slow
# regeneration. The least delay is a fast dfrtp_1 clk-to-Q alone.
set_input_delay -clock clk -max 25.0 $data_inputs
set_input_delay -clock clk -min 0.2  $data_inputs

# ---------------------------------------------------------------- output budgets
# The MCU samples code and the status flags on the next edge, a fifth of
# the period after its logic. The trim's level shifters need at most 1.5 ns
# at the weakest supply crossing, and their loads hold nothing.
set_output_delay -clock clk -max 25.0 $mcu_outputs
set_output_delay -clock clk -min 0.0  $mcu_outputs
set_output_delay -clock clk -max 1.5  $shifted_outputs
set_output_delay -clock clk -min 0.0  $shifted_outputs

# strobe and sample set the comparator's sampling instants, which must stay
# within a 2 ns window between the slow and the fast corner. They reach
# their ports about 0.6 ns after the edge at the fast corner. Held to 2.25 ns
# at the slow corner, derate and uncertainty included, they spread by about
# 1.1 ns, and the rest of the window is left to the level shifters.
set_output_delay -clock clk -max [expr {$period - 2.25}] [get_ports {strobe sample}]
