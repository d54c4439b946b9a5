* ==========================================================================
* comparator.spice  --  level shifters and double-sampled comparator
* ==========================================================================

.subckt comparator vdda vddd vss vcm strobe sample inp inn decision

* strobe and sample to vdda levels, equal shifters
xlss vdda vddd vss strobe clk clkb ls
xlsa vdda vddd vss sample sample_a sampleb_a ls

* comparator with its sampling front end
xcomp vdda vddd vss vcm clk sample_a inp inn decision comp

* wiring
cwclk     clk       vss 10f
cwclkb    clkb      vss 3f
cwsample  sample_a  vss 10f
cwsampleb sampleb_a vss 3f

.ends comparator
