* mocca.sp -- MO-CCCA testbench: gain, offsets, Z_in, bandwidth, headroom
* ---------------------------------------------------------------------------

* supply defaults for runs by hand
.param vdd=3.3 vdd_logic=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/mocca.spice

* ---------------------------------------------------------------------------
* Supply, references and bias currents
* ---------------------------------------------------------------------------
Vdda     vdda  0     {vdd}
Vcm      vcm   0     1.65
Vret     vret  0     1.65
Iia      ia    0     2u
Ria      ia    0     10meg
Iib      ib    0     4u
Rib      ib    0     10meg
Vhold    hold  0     0

* ---------------------------------------------------------------------------
* Input source: sensor current with 1 MOhm and 2 pF, pin current via Vmin
* ---------------------------------------------------------------------------
Iin      vret  src   dc 0 ac 1 sin(0 10u 1meg)
Rsrc     src   vret  1meg
Csrc     src   0     2p
Vmin     src   in    0

xdut vdda 0 hold vcm ia ib in o1 o2 o3 o4 o5 mocca

* ---------------------------------------------------------------------------
* Outputs: 20 kOhm into 1.65 V, current measured in each return source
* ---------------------------------------------------------------------------
Ro1      o1    m1    20k
Vo1      m1    0     1.65
Ro2      o2    m2    20k
Vo2      m2    0     1.65
Ro3      o3    m3    20k
Vo3      m3    0     1.65
Ro4      o4    m4    20k
Vo4      m4    0     1.65
Ro5      o5    m5    20k
Vo5      m5    0     1.65

.control
set num_threads=1
option seed=1

* ------------------------------------------------------------ quiescent
alter @iin[sin] = [ 0 0 1meg ]
tran 10n 20u
meas tran idd_avg   avg i(vdda)  from=15u to=20u
meas tran icm_avg   avg i(vcm)   from=15u to=20u
meas tran off_o1    avg i(vo1)   from=15u to=20u
meas tran off_o2    avg i(vo2)   from=15u to=20u
meas tran off_o3    avg i(vo3)   from=15u to=20u
meas tran off_o4    avg i(vo4)   from=15u to=20u
meas tran off_o5    avg i(vo5)   from=15u to=20u
meas tran vin_dc    avg v(in)    from=15u to=20u
let idd_ua        = -idd_avg * 1e6
let icm_na        = icm_avg * 1e9
let offset_o1_na  = off_o1 * 1e9
let offset_o2_na  = off_o2 * 1e9
let offset_o3_na  = off_o3 * 1e9
let offset_o4_na  = off_o4 * 1e9
let offset_o5_na  = off_o5 * 1e9
let vin_offset_mv = (vin_dc - 1.65) * 1e3
echo "idd_ua = $&idd_ua"
echo "icm_na = $&icm_na"
echo "offset_o1_na = $&offset_o1_na"
echo "offset_o2_na = $&offset_o2_na"
echo "offset_o3_na = $&offset_o3_na"
echo "offset_o4_na = $&offset_o4_na"
echo "offset_o5_na = $&offset_o5_na"
echo "vin_offset_mv = $&vin_offset_mv"

* ------------------------------------------------------------ headroom
op
let hr_mn   = @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_pf   = abs(@m.xdut.xpf.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpf.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_nf   = @m.xdut.xnf.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnf.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_mp   = abs(@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_pc   = abs(@m.xdut.xpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_pq   = abs(@m.xdut.xpq.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpq.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_pqc  = abs(@m.xdut.xpqc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpqc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_ns   = @m.xdut.xns.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xns.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_nsrc = @m.xdut.xnsrc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnsrc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_nsr  = @m.xdut.xnsr.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnsr.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_nsa  = @m.xdut.xnsa.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_po1  = abs(@m.xdut.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_poc1 = abs(@m.xdut.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_po5  = abs(@m.xdut.xpo5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpo5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_poc5 = abs(@m.xdut.xpoc5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpoc5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_noc1 = @m.xdut.xnoc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnoc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_no1  = @m.xdut.xno1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xno1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
foreach dev mn pf nf mp pc pq pqc ns nsrc nsr nsa po1 poc1 po5 poc5 noc1 no1
  let hr_mv = hr_{$dev} * 1e3
  echo "headroom_{$dev}_mv = $&hr_mv"
end
print v(in) v(xdut.b) v(xdut.a) v(xdut.q) v(xdut.r) v(xdut.dn) v(xdut.gp) v(xdut.g1) v(xdut.vbxf) v(xdut.vbyf) v(xdut.xr) v(xdut.yr) v(xdut.vcn) v(xdut.vcp)

* outputs held at the compliance limits vcm +- 0.3 V
alter vo1 dc = 1.95
alter vo5 dc = 1.35
op
let hr_poc1_hi = abs(@m.xdut.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpoc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_po1_hi  = abs(@m.xdut.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let hr_noc5_lo = @m.xdut.xnoc5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xnoc5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let hr_no5_lo  = @m.xdut.xno5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xno5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
foreach dev poc1_hi po1_hi noc5_lo no5_lo
  let hr_mv = hr_{$dev} * 1e3
  echo "headroom_{$dev}_mv = $&hr_mv"
end
alter vo1 dc = 1.65
alter vo5 dc = 1.65

* ------------------------------------------------------------ small signal
ac dec 50 1k 1g
let iin  = i(vmin)
let k1   = i(vo1) / iin
let k2   = i(vo2) / iin
let k3   = i(vo3) / iin
let k4   = i(vo4) / iin
let k5   = i(vo5) / iin
let zin  = v(in) / iin
let zmag = abs(zin)
let mag3 = abs(k3)
let ph3  = cph(k3) * 180 / pi
let re1  = real(k1)
let re2  = real(k2)
let re3  = real(k3)
let re4  = real(k4)
let re5  = real(k5)
meas ac k_gain_10k    find mag3 at=10k
meas ac k_gain_1meg   find mag3 at=1meg
meas ac phase_1mhz    find ph3 at=1meg
meas ac rin_ohm       find zmag at=10k
meas ac rin_1meg      find zmag at=1meg
meas ac rin_10meg     find zmag at=10meg
meas ac rin_30meg     find zmag at=30meg
let zph = cph(zin) * 180 / pi
meas ac zph_10meg     find zph at=10meg
meas ac zph_30meg     find zph at=30meg
meas ac k_o5          find re5 at=10k
meas ac k1_10k        find re1 at=10k
meas ac k2_10k        find re2 at=10k
meas ac k3_10k        find re3 at=10k
meas ac k4_10k        find re4 at=10k
let bw_level = k_gain_10k / sqrt(2)
meas ac bw_hz when mag3=bw_level fall=1
meas ac peak_gain max mag3 from=10k to=1g
let kset = vector(4)
let kset[0] = k1_10k
let kset[1] = k2_10k
let kset[2] = k3_10k
let kset[3] = k4_10k
let kmax = maximum(kset)
let kmin = minimum(kset)
let o_mismatch_pct = (kmax - kmin) / k3_10k * 100
let bw_mhz = bw_hz / 1e6
let peaking_db = 20 * log10(peak_gain / k_gain_10k)
let ph1 = cph(k1) * 180 / pi
let ph5 = cph(-k5) * 180 / pi
meas ac phase_o1_1mhz find ph1 at=1meg
meas ac phase_o5_1mhz find ph5 at=1meg
meas ac phase_10mhz    find ph3 at=10meg
meas ac phase_o1_10mhz find ph1 at=10meg
meas ac phase_o5_10mhz find ph5 at=10meg
echo "k_gain_10k = $&k_gain_10k"
echo "k_gain_1mhz = $&k_gain_1meg"
echo "k_o5 = $&k_o5"
echo "o_mismatch_pct = $&o_mismatch_pct"
echo "rin_ohm = $&rin_ohm"
echo "rin_1mhz_ohm = $&rin_1meg"
echo "rin_10mhz_ohm = $&rin_10meg"
echo "rin_30mhz_ohm = $&rin_30meg"
echo "zin_phase_10mhz_deg = $&zph_10meg"
echo "zin_phase_30mhz_deg = $&zph_30meg"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "phase_1mhz_deg = $&phase_1mhz"
echo "phase_o1_1mhz_deg = $&phase_o1_1mhz"
echo "phase_o5_1mhz_deg = $&phase_o5_1mhz"
echo "phase_10mhz_deg = $&phase_10mhz"
echo "phase_o1_10mhz_deg = $&phase_o1_10mhz"
echo "phase_o5_10mhz_deg = $&phase_o5_10mhz"

* ------------------------------------------------------------ gain against IB/IA
foreach ibias 3u 5u
  alter iib dc = $ibias
  ac lin 1 10k 10k
  let kx = real(i(vo3) / i(vmin))
  let kx_o5 = real(i(vo5) / i(vmin))
  echo "k_gain_ib_$ibias = $&kx"
  echo "k_o5_ib_$ibias = $&kx_o5"
end
alter iib dc = 4u

* ------------------------------------------------------------ large-signal linearity
dc iin -26u 26u 0.25u
let ipin = i(vmin)
let io3  = i(vo3)
let io5  = i(vo5)
let vin  = v(in)
meas dc io3_p25 find io3 when ipin=25u
meas dc io3_n25 find io3 when ipin=-25u
meas dc io3_p20 find io3 when ipin=20u
meas dc io3_n20 find io3 when ipin=-20u
meas dc io3_p10 find io3 when ipin=10u
meas dc io3_n10 find io3 when ipin=-10u
meas dc io3_0   find io3 when ipin=0
meas dc io5_p20 find io5 when ipin=20u
meas dc io5_n20 find io5 when ipin=-20u
meas dc vin_p20 find vin when ipin=20u
meas dc vin_n20 find vin when ipin=-20u
let k_small    = (io3_p10 - io3_n10) / 20u
let dev_p20    = (io3_p20 - io3_0) / 20u / k_small - 1
let dev_n20    = (io3_0 - io3_n20) / 20u / k_small - 1
let lin_err_pct = 100 * max(abs(dev_p20), abs(dev_n20))
let dev_p25 = (io3_p25 - io3_0) / 25u / k_small - 1
let dev_n25 = (io3_0 - io3_n25) / 25u / k_small - 1
let lin_err25_pct = 100 * max(abs(dev_p25), abs(dev_n25))
echo "lin_err_25ua_pct = $&lin_err25_pct"
let k_o5_large = (io5_p20 - io5_n20) / 40u
let vin_swing_mv = (vin_p20 - vin_n20) * 1e3
echo "lin_err_20ua_pct = $&lin_err_pct"
echo "k_o5_20ua = $&k_o5_large"
echo "vin_swing_20ua_mv = $&vin_swing_mv"

* ------------------------------------------------------------ output resistance and compliance of o1
dc vo1 1.35 1.95 0.01
let io1 = i(vo1)
meas dc io1_lo  find io1 at=1.35
meas dc io1_hi  find io1 at=1.95
meas dc io1_mid find io1 at=1.65
let rout_o1_mohm = 0.6 / abs(io1_lo - io1_hi) / 1e6
let swing_o1_na  = (io1_lo - io1_hi) * 1e9
echo "rout_o1_mohm = $&rout_o1_mohm"
echo "io1_change_over_0p6v_na = $&swing_o1_na"

* ------------------------------------------------------------ distortion of o3, 10 uA peak at 1 MHz
alter @iin[sin] = [ 0 10u 1meg ]
tran 1n 12u 2u
linearize i(vo3)
let ts = time - time[0]
let w0 = 2 * pi * 1meg
let c1 = mean(i(vo3) * cos(w0 * ts))
let s1 = mean(i(vo3) * sin(w0 * ts))
let c2 = mean(i(vo3) * cos(2 * w0 * ts))
let s2 = mean(i(vo3) * sin(2 * w0 * ts))
let c3 = mean(i(vo3) * cos(3 * w0 * ts))
let s3 = mean(i(vo3) * sin(3 * w0 * ts))
let c4 = mean(i(vo3) * cos(4 * w0 * ts))
let s4 = mean(i(vo3) * sin(4 * w0 * ts))
let c5 = mean(i(vo3) * cos(5 * w0 * ts))
let s5 = mean(i(vo3) * sin(5 * w0 * ts))
let h1 = sqrt(c1^2 + s1^2)
let hx = sqrt(c2^2 + s2^2 + c3^2 + s3^2 + c4^2 + s4^2 + c5^2 + s5^2)
let thd_o3_pct = 100 * hx / h1
let o3_peak_ua = 2 * h1 * 1e6
echo "thd_o3_pct = $&thd_o3_pct"
echo "o3_peak_ua = $&o3_peak_ua"
.endc
.end
