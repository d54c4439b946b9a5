docc: conveyor cell testbench with its lock-phase replica
* ==========================================================================
* docc.sp  --  R_X, gains, headroom, noise, current and the lag replica
* ==========================================================================

* supply default for runs by hand
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/docc.spice
.include ../../build/xschem/lag.spice

* ---------------------------------------------------------------- supply and references
vvdda  vdda  0      dc {vdd}
vvcm   vcm   0      dc 1.65
vhold  hold  0      dc 0

* ---------------------------------------------------------------- DUT 1: X into 10 kOhm, as DOCCII 1
* vy moves Y for the headroom points; X then carries (vy - 1.65)/(10k + R_X).
ibias1 ibias1 0     dc 10u
rbias1 ibias1 0     10meg
vy     y1    0      dc 1.65 sin(1.65 0 1meg)
vix1   x1    xl1    dc 0
rx1    xl1   vcm    10k
vizp1  zp1   zpl1   dc 0
rzp1   zpl1  vcm    20k
vizn1  zn1   znl1   dc 0
rzn1   znl1  vcm    1k
xdut1 vdda 0 hold ibias1 y1 x1 zp1 zn1 docc

* ---------------------------------------------------------------- DUT 2: X into C2, as DOCCII 2
ibias2 ibias2 0     dc 10u
rbias2 ibias2 0     10meg
vy2    ysrc2 0      dc 1.65 ac 0
ry2    ysrc2 y2     10k
iinj   0     x2     dc 0 ac 0
vix2   x2    xc2    dc 0
xc2a   xc2   0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2b   xc2   0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2c   xc2   0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2d   xc2   0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
vizp2  zp2   zpl2   dc 0
xrzp2  zpl2  vcm    0 sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1
radc2  zpl2  zps2   1k
cadc2  zps2  0      2p
vizn2  zn2   znl2   dc 0
rzn2   znl2  vcm    1k
xdut2 vdda 0 hold ibias2 y2 x2 zp2 zn2 docc

* ---------------------------------------------------------------- lag replica on a cp-like node
vlag   vdda  vddl   dc 0
ibl    ibl   0      dc 1u
icp    0     cp     dc 0 ac 0
xrcp   cp    vcm    0 sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1
xlag vddl 0 ibl cp cpl lag

.control
set num_threads=1
option seed=1

* idle supply current of one conveyor and of one replica, from a transient
tran 5n 3u
meas tran idd_a avg i(vvdda) from=1u to=3u
meas tran lag_a avg i(vlag) from=1u to=3u
let docc_idd_ua = (-idd_a - lag_a)*1e6/2
let lag_idd_ua = lag_a*1e6
echo "docc_idd_ua = $&docc_idd_ua"
echo "lag_idd_ua = $&lag_idd_ua"
op
let vx_offset_mv = (v(x2) - v(y2))*1000
echo "vx_offset_mv = $&vx_offset_mv"

* V_DS - V_DSAT at +25 uA and -25 uA of X current; Z+ then swings 0.5 V
alter vy dc=1.94
op
let ix_high_ua = i(vix1)*1e6
let zp_push_mv = 1000*min(abs(@m.xdut1.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut1.xmz1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]), abs(@m.xdut1.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut1.xmz2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let b_feed_mv = 1000*(abs(@m.xdut1.xml1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut1.xml1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let mn_mv = 1000*(@m.xdut1.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut1.xmx1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "ix_high_ua = $&ix_high_ua"
echo "zp_push_margin_mv = $&zp_push_mv"
echo "b_feed_margin_mv = $&b_feed_mv"
echo "mn_margin_mv = $&mn_mv"
alter vy dc=1.36
op
let ix_low_ua = i(vix1)*1e6
let zp_pull_mv = 1000*min(@m.xdut1.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut1.xmz3.msky130_fd_pr__nfet_g5v0d10v5[vdsat], @m.xdut1.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut1.xmz4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mp_mv = 1000*(abs(@m.xdut1.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut1.xmx2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "ix_low_ua = $&ix_low_ua"
echo "zp_pull_margin_mv = $&zp_pull_mv"
echo "mp_margin_mv = $&mp_mv"
alter vy dc=1.65

* Z offsets at zero X current and DC gains over +-15 uA
dc vy 1.4 1.9 2m
let ix = i(vix1)
let izp = i(vizp1)
let izn = i(vizn1)
meas dc zp0 find izp when ix=0
meas dc zn0 find izn when ix=0
meas dc zp_lo find izp when ix=-15u
meas dc zp_hi find izp when ix=15u
meas dc zn_lo find izn when ix=-15u
meas dc zn_hi find izn when ix=15u
let zp_offset_na = zp0*1e9
let zn_offset_na = zn0*1e9
let gain_zp_dc = (zp_hi - zp_lo)/30u
let gain_zn_dc = (zn_hi - zn_lo)/30u
echo "zp_offset_na = $&zp_offset_na"
echo "zn_offset_na = $&zn_offset_na"
echo "gain_zp_dc = $&gain_zp_dc"
echo "gain_zn_dc = $&gain_zn_dc"

* complex gains at 1 MHz with X into C2
alter @vy2[acmag]=1
ac lin 1 1meg 1meg
let hzp = i(vizp2)/i(vix2)
let hzn = i(vizn2)/i(vix2)
let gain_zp = mag(hzp)
let phase_zp_deg = 180/pi*ph(hzp)
let gain_zn = mag(hzn)
let phase_zn_deg = 180/pi*ph(-hzn)
echo "gain_zp = $&gain_zp"
echo "phase_zp_deg = $&phase_zp_deg"
echo "gain_zn = $&gain_zn"
echo "phase_zn_deg = $&phase_zn_deg"

* R_X at 1 MHz with Y held, C2 removed from the result; the replica's lag on cp
alter @vy2[acmag]=0
alter @iinj[acmag]=1
alter @icp[acmag]=1
ac lin 1 1meg 1meg
let w = 2*pi*1meg
let c2 = imag(i(vix2)/v(xc2))/w
let zx = 1/(1/v(x2) - j(w*c2))
let rx_1mhz_ohm = real(zx)
let tau2_ns = rx_1mhz_ohm*c2*1e9
let hlag = v(cpl)/v(cp)
let lag_1mhz_deg = -180/pi*ph(hlag)
let lag_tau_ns = 1e9*tan(-ph(hlag))/w
let lag_tau_ratio = lag_tau_ns/tau2_ns
echo "rx_1mhz_ohm = $&rx_1mhz_ohm"
echo "tau2_ns = $&tau2_ns"
echo "lag_1mhz_deg = $&lag_1mhz_deg"
echo "lag_tau_ratio = $&lag_tau_ratio"
alter @iinj[acmag]=0
alter @icp[acmag]=0

* current noise of Z- over 10 kHz to 2 MHz, DUT 2, Y from 10 kOhm
alter @vy2[acmag]=1
noise v(znl2) vy2 dec 20 10k 2meg
let zn_noise_na_rms = onoise_total/1k*1e9
echo "zn_noise_na_rms = $&zn_noise_na_rms"

* THD of I(zp) near 20 uA peak X current, 1 MHz, DUT 1
setplot const
alter @vy[sin] = [ 1.65 0.26 1meg ]
tran 2n 10u 4u
let w = 2*pi*1meg
let h1 = 0
let hsum = 0
let k = 1
while k <= 5
  let zc = i(vizp1)*cos(k*w*time)
  let zs = i(vizp1)*sin(k*w*time)
  meas tran hc integ zc from=4u to=10u
  meas tran hs integ zs from=4u to=10u
  if k = 1
    let h1 = sqrt(hc^2 + hs^2)
  else
    let hsum = hsum + hc^2 + hs^2
  end
  let k = k + 1
end
let thd_zp_pct = 100*sqrt(hsum)/h1
let izp_peak_ua = 1e6*h1/3u
echo "izp_peak_ua = $&izp_peak_ua"
echo "thd_zp_pct = $&thd_zp_pct"
.endc

.end
