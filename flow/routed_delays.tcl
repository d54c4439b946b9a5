# ============================================================================
# routed_delays.tcl  --  routed strobe and sample delays by corner
# ============================================================================

# Clock pin to port, in ns, from OpenSTA on the routed search logic without
# derate (flow bench, make flow at commit a6e9829 with the typical Liberty
# added). The flow bench prints how far its own routing has moved from these
# figures, and its delay_table row holds that within 0.1 ns.
set routed_delay_ns [dict create \
    slow    {strobe 1.599 sample 1.775} \
    typical {strobe 0.787 sample 0.860} \
    fast    {strobe 0.542 sample 0.585}]

# Liberty corner of an analog corner, by its process; the crossings follow
# their process too.
proc routed_corner {corner} {
    switch -regexp -- $corner {
        {^(tt|typical)} { return typical }
        {^(ss|slow)}    { return slow }
        {^(ff|fast)}    { return fast }
    }
    error "no routed delays for corner $corner"
}

# .param line of the top bench at an analog corner. The d_cosim wrapper
# already delays every output by a flop's 0.45 ns, so the bench adds the
# rest of the routed delay. d_cosim's own output delay comes on top of
# both; the top bench takes it out by running the logic's clock that much
# early.
set wrapper_delay_ns 0.45

proc routed_delay_params {corner} {
    set delays [dict get $::routed_delay_ns [routed_corner $corner]]
    return [format ".param sample_delay=%.3fn strobe_delay=%.3fn" \
        [expr {[dict get $delays sample] - $::wrapper_delay_ns}] \
        [expr {[dict get $delays strobe] - $::wrapper_delay_ns}]]
}
