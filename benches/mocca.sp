mocca: gain spread of the five outputs at 1 MHz
* ==========================================================================
* mocca.sp  --  MO-CCCA outputs into equal loads, 1 MHz
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/mocca.spice

.param vdd=3.3 vdd_logic=1.8

* ---------------------------------------------------------------- supplies and bias
vvdda vdda 0 dc {vdd}
vvcm  vcm  0 dc 1.65
vhold hold 0 dc 0
iia   ia   0 dc 2u
ria   ia   0 10meg
iib   ib   0 dc 4u
rib   ib   0 10meg

* ---------------------------------------------------------------- input source
iin   0    src dc 0 ac 1
rsrc  src  vcm 1meg
csrc  src  0   2p
vmin  src  in  dc 0

xdut vdda 0 hold vcm ia ib in o1 o2 o3 o4 o5 mocca

* ---------------------------------------------------------------- loads
* Every ammeter reads the current flowing into its DUT pin, like vmin.
vmo1  m1   o1  dc 0
rlo1  m1   vcm 20k
vmo2  m2   o2  dc 0
rlo2  m2   vcm 20k
vmo3  m3   o3  dc 0
rlo3  m3   vcm 20k
vmo4  m4   o4  dc 0
rlo4  m4   vcm 20k
vmo5  m5   o5  dc 0
rlo5  m5   vcm 20k

.control
set num_threads=1
set wr_singlescale
save i(vmin) i(vmo1) i(vmo2) i(vmo3) i(vmo4) i(vmo5)
ac lin 1 1meg 1meg
wrdata mocca_gain.dat real(i(vmin)) imag(i(vmin)) real(i(vmo1)) imag(i(vmo1)) real(i(vmo2)) imag(i(vmo2)) real(i(vmo3)) imag(i(vmo3)) real(i(vmo4)) imag(i(vmo4)) real(i(vmo5)) imag(i(vmo5))

* complex gains, o5 negated
let g1 = i(vmo1) / i(vmin)
let g2 = i(vmo2) / i(vmin)
let g3 = i(vmo3) / i(vmin)
let g4 = i(vmo4) / i(vmin)
let g5 = -i(vmo5) / i(vmin)
let gmean = (g1 + g2 + g3 + g4 + g5) / 5
let spread = abs(g1 - gmean)
let spread = spread * (spread ge abs(g2 - gmean)) + abs(g2 - gmean) * (abs(g2 - gmean) gt spread)
let spread = spread * (spread ge abs(g3 - gmean)) + abs(g3 - gmean) * (abs(g3 - gmean) gt spread)
let spread = spread * (spread ge abs(g4 - gmean)) + abs(g4 - gmean) * (abs(g4 - gmean) gt spread)
let spread = spread * (spread ge abs(g5 - gmean)) + abs(g5 - gmean) * (abs(g5 - gmean) gt spread)
let gain_spread_pct = 100 * real(spread) / abs(gmean)
let k_1mhz = abs(gmean)
echo "gain_spread_pct = $&gain_spread_pct"
echo "k_1mhz = $&k_1mhz"
.endc
.end
