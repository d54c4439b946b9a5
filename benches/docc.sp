docc: current transfer of one conveyor at 1 MHz
* ==========================================================================
* docc.sp  --  Z+ and Z- against X of the drawn conveyor
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/docc.spice

.param vdd=3.3

* ---------------------------------------------------------------- supply, bias, reset
vvdda  vdda  0      dc {vdd}
ibias  ibias 0      dc 10u
rbias  ibias 0      10meg
vhold  hold  0      dc 0

* ---------------------------------------------------------------- Y from 10 kOhm at vcm
vy     ysrc  0      dc 1.65 ac 1
ry     ysrc  y      10k

xdut vdda 0 hold ibias y x zp zn docc

* ---------------------------------------------------------------- X into C2
* Every pin current is read in a zero-volt source as the current leaving the pin.
vix    x     xc     dc 0
xc2a   xc    0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2b   xc    0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2c   xc    0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
xc2d   xc    0      sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1

* ---------------------------------------------------------------- Z+ into its output load
vizp   zp    zpl    dc 0
xrzp   zpl   vcm    0 sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1
radc   zpl   zps    1k
cadc   zps   0      2p

* ---------------------------------------------------------------- Z- into the amplifier input
vizn   zn    znl    dc 0
rzn    znl   vcm    1k

vvcm   vcm   0      dc 1.65

.control
set num_threads=1
set wr_singlescale
ac lin 1 1meg 1meg
let ix  = i(vix)
let izp = i(vizp)
let izn = i(vizn)
wrdata docc_gain.dat ix izp izn
let error_zp = mag(izp/ix - 1)
let error_zn = mag(izn/ix + 1)
if error_zn > error_zp
  let gain_error_pct = 100*error_zn
else
  let gain_error_pct = 100*error_zp
end
echo "gain_error_pct = $&gain_error_pct"
.endc

.end
