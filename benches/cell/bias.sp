* bias.sp -- bias cell testbench: output currents, supply, start-up
* ---------------------------------------------------------------------------

* supply defaults for runs by hand
.param vdd=3.3 vdd_logic=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice

* ---------------------------------------------------------------------------
* Supply ramp and reference
* ---------------------------------------------------------------------------
* keep ramp_start and ramp_time equal to the values used in .control
.param ramp_start = 1u
.param ramp_time  = 10u
Vsupply  vdda 0   pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
Vidd     vdda vcell 0
Iref     0    iref  10u

ehold    hold  0     vcell 0 1
xdut vcell 0 hold iref ibd1 ibd2 ibr1 ibr2 ia ib bias

* ---------------------------------------------------------------------------
* Loads: consumer-side PMOS diodes and one fixed 2.0 V node
* ---------------------------------------------------------------------------
Vm_ibd1  ld1 ibd1 0
xld1     ld1 ld1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1
Vm_ibd2  ld2 ibd2 0
Vld2     ld2 0    2.0
Vm_ibr1  lr1 ibr1 0
xlr1     lr1 lr1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
Vm_ibr2  lr2 ibr2 0
xlr2     lr2 lr2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
Vm_ia    lda ia   0
xlda     lda lda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1
Vm_ib    ldb ib   0
xldb     ldb ldb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=1

.control
set num_threads=1
option seed=1

* start-up after the supply ramp
tran 20n 40u
let i_ibd1 = i(vm_ibd1)
let i_ibd2 = i(vm_ibd2)
let i_ibr1 = i(vm_ibr1)
let i_ibr2 = i(vm_ibr2)
let i_ia   = i(vm_ia)
let i_ib   = i(vm_ib)
meas tran ibd1_final find i_ibd1 at=39u
meas tran ibd2_final find i_ibd2 at=39u
meas tran ibr1_final find i_ibr1 at=39u
meas tran ibr2_final find i_ibr2 at=39u
meas tran ia_final   find i_ia   at=39u
meas tran ib_final   find i_ib   at=39u
meas tran idd_avg    avg i(vidd) from=30u to=40u
meas tran viref      find v(iref) at=39u
let err_ibd1 = abs(i_ibd1 / ibd1_final - 1)
let err_ibd2 = abs(i_ibd2 / ibd2_final - 1)
let err_ibr1 = abs(i_ibr1 / ibr1_final - 1)
let err_ibr2 = abs(i_ibr2 / ibr2_final - 1)
let err_ia   = abs(i_ia   / ia_final   - 1)
let err_ib   = abs(i_ib   / ib_final   - 1)
let err_max  = err_ibd1
let err_max  = err_max * (err_max ge err_ibd2) + err_ibd2 * (err_ibd2 gt err_max)
let err_max  = err_max * (err_max ge err_ibr1) + err_ibr1 * (err_ibr1 gt err_max)
let err_max  = err_max * (err_max ge err_ibr2) + err_ibr2 * (err_ibr2 gt err_max)
let err_max  = err_max * (err_max ge err_ia)   + err_ia   * (err_ia   gt err_max)
let err_max  = err_max * (err_max ge err_ib)   + err_ib   * (err_ib   gt err_max)
meas tran t_settle when err_max=0.02 fall=last
let ramp_start = 1e-6
let ramp_time = 10e-6
let t90 = ramp_start + 0.9 * ramp_time
let settle = t_settle - t90
if settle < 0
  let settle = 0
end
let ibd1_ua     = ibd1_final * 1e6
let ibd2_ua     = ibd2_final * 1e6
let ibr1_ua     = ibr1_final * 1e6
let ibr2_ua     = ibr2_final * 1e6
let ia_ua       = ia_final * 1e6
let ib_ua       = ib_final * 1e6
let ratio_ppm   = (ib_final / ia_final / 2 - 1) * 1e6
let idd_ua      = idd_avg * 1e6
let settle_us   = settle * 1e6
let t_settle_us = (t_settle - ramp_start) * 1e6
echo "---------------- bias figures ----------------"
echo "ibd1_ua = $&ibd1_ua"
echo "ibd2_ua = $&ibd2_ua"
echo "ibr1_ua = $&ibr1_ua"
echo "ibr2_ua = $&ibr2_ua"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "ib_ia_ratio_error_ppm = $&ratio_ppm"
echo "idd_ua = $&idd_ua"
echo "v_iref_v = $&viref"
echo "settle_us = $&settle_us"
echo "settled_after_ramp_start_us = $&t_settle_us"

* output resistance and compliance of ibd2
dc Vld2 0.1 3.0 0.01
let iout = i(vm_ibd2)
meas dc i_at_2v find iout at=2.0
meas dc i_at_1v find iout at=1.0
meas dc v_compliance when iout=0.99*i_at_2v rise=1
let rout_mohm = (2.0 - 1.0) / (i_at_2v - i_at_1v) / 1e6
echo "rout_mohm = $&rout_mohm"
echo "compliance_v = $&v_compliance"
.endc
.end
