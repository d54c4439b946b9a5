comp double-sampled StrongARM comparator testbench
*------------------------------------------------------------------------------
* comp.sp -- comparator delay, resolution, current and offset
*------------------------------------------------------------------------------

* supply defaults for runs by hand
.param vdd=3.3 vdd_logic=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/comp.spice

* Mismatch seed for runs by hand. ngspice keeps the first seed it reads, so a
* corner header that sets its own seed takes precedence.
.option seed=11

* Floating sampled inputs and sub-mV decisions need a tight truncation error.
.option trtol=1

*------------------------------------------------------------------------------
* Supplies, sample and clock
*------------------------------------------------------------------------------
* Each cycle of ten clocks is the last period of a trial: sample is high for
* clocks 0 to 3, the input step arrives at clock 5 and clk is high for clock 8.
.param vcm=1.65 tclk=125n tcycle={10*tclk} tstart=200n
vdda0   vdda0   0 {vdd}
vddd0   vddd0   0 {vdd_logic}
vdda1   vdda1   0 {vdd}
vddd1   vddd1   0 {vdd_logic}
vvcm    vcm     0 {vcm}
vsample sam_src 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {4*tclk - 0.5n} {tcycle})
vclk    clk_src 0 pulse(0 {vdd} {tstart + 8*tclk} 0.5n 0.5n {tclk - 0.5n} {tcycle})
vgate   gate    0 pulse(0 1 {tstart + 5*tclk} 1n 1n {4*tclk} {tcycle})

*------------------------------------------------------------------------------
* Input difference (source side)
*------------------------------------------------------------------------------
* A 20 mV pedestal that the double sampling cancels, and steps of -1, +1,
* -1, +0.5 and -0.5 mV in the first five cycles. The mismatch run replaces
* the steps by a ramp from -10 to +10 mV over 40 cycles (0.5 mV a cycle).
.param pedestal=20m
vstep step 0 pwl(0 -1m {tstart + tcycle} -1m {tstart + tcycle + 1n} 1m
+ {tstart + 2*tcycle} 1m {tstart + 2*tcycle + 1n} -1m
+ {tstart + 3*tcycle} -1m {tstart + 3*tcycle + 1n} 0.5m
+ {tstart + 4*tcycle} 0.5m {tstart + 4*tcycle + 1n} -0.5m)
vramp ramp 0 pwl(0 -10m {tstart} -10m {tstart + 40*tcycle} 10m)
.param use_ramp=0
bcp cp_src 0 v = {vcm} + 0.5*pedestal + 0.5*v(gate)*(use_ramp ? v(ramp) : v(step))
bcn cn_src 0 v = {vcm} - 0.5*pedestal - 0.5*v(gate)*(use_ramp ? v(ramp) : v(step))

*------------------------------------------------------------------------------
* Comparators
*------------------------------------------------------------------------------
* Each copy sees the 20 kOhm loads of mocca o4/o5 with their 3.5 pF lag,
* 1 kOhm clock and sample drivers and a 10 fF logic load. Copy 0 is the
* device under test with its own supplies. Copies 1 to 4 only add mismatch
* samples in the offset run.
.subckt slot vdda vddd vcm clk_src sam_src cp_src cn_src inp inn out
rclk  clk_src clk    1k
rsam  sam_src sample 1k
rp    cp_src  inp    20k
rn    cn_src  inn    20k
cp    inp     0      3.5p
cn    inn     0      3.5p
cout  out     0      10f
xcomp vdda vddd 0 vcm clk sample inp inn out comp
.ends

x0 vdda0 vddd0 vcm clk_src sam_src cp_src cn_src inp0 inn0 out0 slot
x1 vdda1 vddd1 vcm clk_src sam_src cp_src cn_src inp1 inn1 out1 slot
x2 vdda1 vddd1 vcm clk_src sam_src cp_src cn_src inp2 inn2 out2 slot
x3 vdda1 vddd1 vcm clk_src sam_src cp_src cn_src inp3 inn3 out3 slot
x4 vdda1 vddd1 vcm clk_src sam_src cp_src cn_src inp4 inn4 out4 slot

* Copy for the load that cp sees with sample high and low, idle and in reset
vload  cpl  0 dc {vcm} ac 1
vloadn cnl  0 dc {vcm}
vsdc   sdc  0 dc 0
xload vdda0 vddd0 0 vcm 0 sdc cpl cnl outl comp

.control
set num_threads=1

*------------------------------------------------------------------------------
* Nominal run, steps only
*------------------------------------------------------------------------------
tran 1n 6.6u
let half_logic = 0.5*v(vddd0)[0]
let half_analog = 0.5*v(vdda0)[0]

* clk rise to out, +1 mV then -1 mV
meas tran t_rise trig v(clk_src) val=$&half_analog rise=2 targ v(out0) val=$&half_logic rise=1 td=2.4u
meas tran t_fall trig v(clk_src) val=$&half_analog rise=3 targ v(out0) val=$&half_logic fall=1 td=3.7u

* decisions at +0.5 mV and -0.5 mV, one clock after their strobes
meas tran out_p find v(out0) at=5.075u
meas tran out_n find v(out0) at=6.325u

* supply current over three whole cycles
meas tran ia_cycle avg i(vdda0) from=1.45u to=6.45u
meas tran id_cycle avg i(vddd0) from=1.45u to=6.45u

* kickback on cp through the sampling capacitor
let kick = v(inp0) - v(inn0) - v(cp_src) + v(cn_src)
meas tran kick_max max kick from=1.2u to=6.5u
meas tran kick_min min kick from=1.2u to=6.5u

let delay_ns = 1e9*t_rise
let delay_fall_ns = 1e9*t_fall
let resolve_0p5mv = (out_p gt half_logic) and (out_n lt half_logic)
let idd_ua = -1e6*(ia_cycle + id_cycle)
let kick_mv = 1e3*max(abs(kick_max), abs(kick_min))
print delay_ns delay_fall_ns resolve_0p5mv
print idd_ua kick_mv

*------------------------------------------------------------------------------
* Load on cp at the sampling instant and at the strobe
*------------------------------------------------------------------------------
* Capacitance into cp at 1 MHz with the sampling capacitor floating (dummy
* on) and reset to vcm (dummy off). Their difference moves the lock by about
* 2.3 % of f0 per pF.
ac lin 1 1meg 1meg
let c_float_ff = -1e15*imag(i(vload))/(2*pi*1e6)
set c_float = "$&c_float_ff"
op
let sample_high = v(vdda0)
alter vsdc dc = $&sample_high
ac lin 1 1meg 1meg
let c_reset_ff = -1e15*imag(i(vload))/(2*pi*1e6)
let c_float_ff = $c_float
let load_step_ff = c_float_ff - c_reset_ff
print c_float_ff c_reset_ff load_step_ff
alter vsdc dc = 0

*------------------------------------------------------------------------------
* Mismatch run, ramp
*------------------------------------------------------------------------------
* The offset of each copy is the ramp value at the strobe of its first high
* decision, less half a ramp step. A copy that never rises reads far below
* the ramp, because its measure is cleared first.
alterparam MC_MM_SWITCH=1
alterparam use_ramp=1
reset
tran 1n 51u
let half_logic = 0.5*v(vddd0)[0]
let sum1 = 0
let sum2 = 0
foreach k 0 1 2 3 4
  let t_flip = 0
  meas tran t_flip when v(out$k)=$&half_logic rise=1 td=1.3u
  let strobe = 1200n + 1250n*floor((t_flip - 1200n)/1250n)
  let offset_mv_$k = 1e3*(-10m + 20m*(strobe - 200n)/50000n - 0.25m)
  print offset_mv_$k
  let sum1 = sum1 + offset_mv_$k
  let sum2 = sum2 + offset_mv_$k^2
end
let offset_mean_mv = sum1/5
let offset_sigma_mv = sqrt((sum2 - 5*offset_mean_mv^2)/4)
print offset_mean_mv offset_sigma_mv
.endc
.end
