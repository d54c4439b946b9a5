model_comp: comparator trip point and switch delays for the model
* ==========================================================================
* model_comp.sp  --  trip point and delays of the comparator
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ls.spice
.include ../build/xschem/comp.spice
.include ../spice/comparator.spice

.param vdd=3.3 vdd_logic=1.8
.param tclk=125n tcycle={10*tclk} tstart=1u ncycles=20
.param span=10m pedestal=20m

* The sampled inputs float and the decision turns on a fraction of a mV, so
* the truncation error is held tight. At the default the decisions near the
* trip point scatter by about 1.5 mV.
.option trtol=1

* ---------------------------------------------------------------- supplies
vvdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda 1
cvdda vdda 0 100p
vvddd vddd_src 0 dc {vdd_logic}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvcm  vcm_src 0 dc 1.65
rvcm  vcm_src vcm 10

* ---------------------------------------------------------------- sample and strobe
* Each cycle of ten clocks runs as the last period of a trial: sample is high
* for clocks 0 to 3 and the strobe is high for clock 8.
vsample sample_src 0 pulse(0 {vdd_logic} {tstart} 1n 1n {4*tclk - 1n} {tcycle})
rsample sample_src sample 50
vstrobe strobe_src 0 pulse(0 {vdd_logic} {tstart + 8*tclk} 1n 1n {tclk - 1n} {tcycle})
rstrobe strobe_src strobe 50

* ---------------------------------------------------------------- inputs
* cp - cn carries a fixed pedestal, which the double sampling must cancel,
* and a step that is zero at the sampling instant and present at the strobe.
* The step grows by span/ncycles a cycle from -span/2.
vstep step 0 pwl(0 {-span/2} {tstart} {-span/2} {tstart + ncycles*tcycle} {span/2})
vgate gate 0 pulse(0 1 {tstart + 5*tclk} 1n 1n {4*tclk} {tcycle})
bcp cp_src 0 v = 1.65 + 0.5*pedestal + 0.5*v(step)*v(gate)
bcn cn_src 0 v = 1.65 - 0.5*pedestal - 0.5*v(step)*v(gate)

* o4 and o5 loads, 20 kOhm with 3.5 pF each
rinp cp_src cp 20k
rinn cn_src cn 20k
ccp cp 0 3.5p
ccn cn 0 3.5p

* ---------------------------------------------------------------- comparator
xdut vdda vddd 0 vcm strobe sample cp cn decision comparator
cdecision decision 0 5f

.control
set num_threads=1
save v(cp) v(cn) v(decision) v(vdda) v(vddd) v(sample) v(strobe) v(xdut.clk) v(xdut.sample_a)
tran 1n 27u

let half_analog = 0.5 * v(vdda)[0]
let half_logic = 0.5 * v(vddd)[0]
echo "half_logic = $&half_logic"
let cpcn = v(cp) - v(cn)

* level shifter delays of the sampling instant and of the strobe
meas tran t_sample_delay trig v(sample) val=$&half_logic fall=2 targ v(xdut.sample_a) val=$&half_analog fall=2
meas tran t_strobe_delay trig v(strobe) val=$&half_logic rise=2 targ v(xdut.clk) val=$&half_analog rise=2
let sample_delay_ns = t_sample_delay * 1e9
let strobe_delay_ns = t_strobe_delay * 1e9
echo "sample_delay_ns = $&sample_delay_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"

* per cycle (ncycles of them): cp - cn at the strobe less cp - cn at the
* sampling instant, and the decision as the logic reads it one clock after
* the strobe
echo "" > comp_ramp.dat
let k = 1
while k <= 20
  meas tran t_open when v(xdut.sample_a)=$&half_analog fall=$&k
  meas tran t_strobe when v(xdut.clk)=$&half_analog rise=$&k
  meas tran d_open find cpcn at=$&t_open
  meas tran d_strobe find cpcn at=$&t_strobe
  let t_read = t_strobe + 110n
  meas tran out find v(decision) at=$&t_read
  let difference = d_strobe - d_open
  echo "$&t_strobe $&difference $&t_strobe $&out" >> comp_ramp.dat
  let k = k + 1
end
.endc
.end
