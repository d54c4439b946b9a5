#!/usr/bin/env tclsh
# ============================================================================
# gen_cases.tcl  --  types out the measurement test cases
# ============================================================================

set here [file dirname [info script]]
set pi [expr {acos(-1.0)}]

proc write_rows {name rows} {
    set channel [open [file join $::here $name] w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}

# ideal band-pass (s w0/Q) / (s^2 + s w0/Q + w0^2)
proc bandpass_rows {f0 q gain} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e5 * pow(10.0, $k / 100.0)}]
        set x [expr {$f / $f0}]
        # H = j x / q / (1 - x^2 + j x / q)
        set re_d [expr {1.0 - $x * $x}]
        set im_d [expr {$x / $q}]
        set norm [expr {$re_d * $re_d + $im_d * $im_d}]
        set re [expr {$gain * $im_d * $im_d / $norm}]
        set im [expr {$gain * $im_d * $re_d / $norm}]
        lappend rows [list $f $re $im]
    }
    return $rows
}
write_rows bandpass_1000k_q1.dat [bandpass_rows 1e6 1.0 2e4]
write_rows bandpass_900k_q08.dat [bandpass_rows 0.9e6 0.8 2e4]

# tone with -40 dBc second and -60 dBc third harmonic, 10 ns steps
set rows {}
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {$k * 10e-9}]
    set w [expr {2.0 * $pi * 1e6 * $t}]
    lappend rows [list $t [expr {1.65 + 0.2 * sin($w) + 0.002 * sin(2.0 * $w + 0.3) + 0.0002 * sin(3.0 * $w)}]]
}
write_rows tone_thd40.dat $rows

# loop gain 100 / ((1 + s/w1)(1 + s/w2)), f1 = 1 kHz, f2 = 1 MHz
set rows {}
for {set k 0} {$k <= 500} {incr k} {
    set f [expr {10.0 * pow(10.0, $k / 50.0)}]
    set a [expr {$f / 1e3}]
    set b [expr {$f / 1e6}]
    # 100 / ((1 - a b) + j (a + b))
    set re_d [expr {1.0 - $a * $b}]
    set im_d [expr {$a + $b}]
    set norm [expr {$re_d * $re_d + $im_d * $im_d}]
    lappend rows [list $f [expr {100.0 * $re_d / $norm}] [expr {-100.0 * $im_d / $norm}]]
}
write_rows loop_two_poles.dat $rows

# biquad loop K/(s R C) + K s C R / ((1 + s R Cp)(1 + s C Rx)): two crossings
set rows {}
set r 1e4
set c 16e-12
set cp 3.2e-12
set rx 2e3
for {set k 0} {$k <= 400} {incr k} {
    set f [expr {1e4 * pow(10.0, $k / 100.0)}]
    set w [expr {2.0 * $pi * $f}]
    # low-pass term -j / (w R C)
    set re [expr {0.0}]
    set im [expr {-1.0 / ($w * $r * $c)}]
    # high-pass term j w C R / ((1 + j w R Cp)(1 + j w C Rx))
    set re_d [expr {1.0 - $w * $w * $r * $cp * $c * $rx}]
    set im_d [expr {$w * ($r * $cp + $c * $rx)}]
    set norm [expr {$re_d * $re_d + $im_d * $im_d}]
    set x [expr {$w * $c * $r}]
    set re [expr {$re + $x * $im_d / $norm}]
    set im [expr {$im + $x * $re_d / $norm}]
    lappend rows [list $f $re $im]
}
write_rows loop_biquad.dat $rows

# flat noise density 4 pA/rtHz into 1 Ohm, 1 kHz to 10 MHz
set rows {}
for {set k 0} {$k <= 40} {incr k} {
    lappend rows [list [expr {1e3 * pow(10.0, $k / 10.0)}] 4e-12]
}
write_rows noise_flat.dat $rows

# two exponential settlings, tau 1 us and 0.5 us, from t = 1 us
set rows {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {$k * 5e-9}]
    set slow [expr {$t < 1e-6 ? 0.0 : 10e-6 * (1.0 - exp(-($t - 1e-6) / 1e-6))}]
    set fast [expr {$t < 1e-6 ? 0.0 : 20e-6 * (1.0 - exp(-($t - 1e-6) / 0.5e-6))}]
    lappend rows [list $t $slow $fast]
}
write_rows settle_two.dat $rows
set swapped {}
foreach row $rows {
    lassign $row t slow fast
    lappend swapped [list $t $fast $slow]
}
write_rows settle_two_swapped.dat $swapped

# comparator ramp from -5 mV to +5 mV, output flips at +1.2 mV
set rows {}
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {$k * 1e-8}]
    set input [expr {-5e-3 + 1e-5 * $k}]
    lappend rows [list $t $input [expr {$input > 1.2e-3 ? 1.8 : 0.0}]]
}
write_rows comp_ramp.dat $rows

# garbled tables
set channel [open [file join $here garbled.dat] w]
puts $channel " 1.0e5 2.0e-1 1.0e-2"
puts $channel " 2.0e5 nan- 1.0e-2"
puts $channel " 3.0e5 2.0e-1 1.0e-2"
puts $channel " 4.0e5 2.0e-1 1.0e-2"
close $channel
set channel [open [file join $here short.dat] w]
puts $channel " 1.0e5 2.0e-1 1.0e-2"
close $channel

# Tian probe on a one-loop network: the driving side is k v(y) into an
# admittance Y1, the receiving side an admittance Y2, so the loop gain is
# -k / (Y1 + Y2). Here Y1 = 1/10k + s 1p, Y2 = 1/1k, k = -g / (1 + s/wp)
# with g = 5 mS and fp = 20 MHz.
proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}
set voltage {}
set current {}
set expected {}
for {set k 0} {$k <= 60} {incr k} {
    set f [expr {1e4 * pow(10.0, $k / 10.0)}]
    set w [expr {2.0 * $pi * $f}]
    set y1 [list 1e-4 [expr {$w * 1e-12}]]
    set y2 [list 1e-3 0.0]
    set gain [complex_div [list -5e-3 0.0] [list 1.0 [expr {$w / (2.0 * $pi * 20e6)}]]]
    set sum [list [expr {[lindex $y1 0] + [lindex $y2 0]}] [expr {[lindex $y1 1] + [lindex $y2 1]}]]
    set rest [list [expr {[lindex $sum 0] - [lindex $gain 0]}] [expr {[lindex $sum 1] - [lindex $gain 1]}]]
    # voltage injection: v(y) = Y1 / rest, v(x) = v(y) - 1, probe current x to y = Y2 v(y)
    set vy [complex_div $y1 $rest]
    set vx [list [expr {[lindex $vy 0] - 1.0}] [lindex $vy 1]]
    set i1 [list [expr {[lindex $y2 0] * [lindex $vy 0]}] [expr {[lindex $y2 0] * [lindex $vy 1]}]]
    # current injection: v = 1 / rest, probe current Y2 v
    set v2 [complex_div {1.0 0.0} $rest]
    set i2 [list [expr {[lindex $y2 0] * [lindex $v2 0]}] [expr {[lindex $y2 0] * [lindex $v2 1]}]]
    # ngspice reports the probe current the other way round
    lappend voltage [list $f {*}$vx $f [expr {-[lindex $i1 0]}] [expr {-[lindex $i1 1]}]]
    lappend current [list $f {*}$v2 $f [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]]
    set loop [complex_div [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]] $sum]
    lappend expected [list $f {*}$loop]
}
write_rows tian_voltage.dat $voltage
write_rows tian_current.dat $current
write_rows tian_expected.dat $expected

# operating-point select levels: one line high at 9, two lines high, none
proc select_row {levels} {
    set fields {}
    foreach level $levels {
        lappend fields [format %.8e 1.0] [format %.8e $level]
    }
    return [join $fields " "]
}
set levels [lrepeat 32 0.0]
set channel [open [file join $here select_9.dat] w]
puts $channel [select_row [lreplace $levels 9 9 1.62]]
close $channel
set channel [open [file join $here select_two.dat] w]
puts $channel [select_row [lreplace [lreplace $levels 9 9 1.8] 20 20 1.8]]
close $channel
set channel [open [file join $here select_none.dat] w]
puts $channel [select_row $levels]
close $channel

# noise summaries: three devices of 60, 30 and -10 % (a fully-on switch's
# negative thermal noise), their own sources, and the input-referred lines
proc write_lines {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}
# ngspice 45 names a kit MOSFET's entries with dots and a resistor's with
# underscores, as it printed them in the dr bench
set summary {
    {inoise_total 4.0e-16}
    {onoise_total 1.0e-8}
    {onoise_total.m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5 6.0e-9}
    {onoise_total.m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5.id 1.0e-9}
    {onoise_total.m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5.1overf 5.0e-9}
    {onoise_total_r.xdut.xr1.rbody 3.0e-9}
    {onoise_total_r.xdut.xr1.rbody_thermal 3.0e-9}
    {onoise_total.m.xdut.xm12.msky130_fd_pr__pfet_g5v0d10v5 -1.0e-9}
    {onoise_total.m.xdut.xm12.msky130_fd_pr__pfet_g5v0d10v5.id -1.0e-9}
}
write_lines noise_contrib.dat [lmap entry $summary {format "%s = %.6e" {*}$entry}]
write_lines noise_contrib_reversed.dat [lmap entry [lreverse $summary] {format "%s = %.6e" {*}$entry}]
write_lines noise_contrib_garbled.dat {"onoise_total = 1.0e-8" "onoise_total_m.xdut.xm5 = nan"}
write_lines noise_contrib_no_total.dat {"onoise_total_m.xdut.xm5 = 6.0e-9"}

# one code of the model bench: band-pass at 1 MHz, Q 1, 20 kOhm; cp - cn as
# the same band-pass of 30 kOhm behind a lag at 1 MHz / 0.21, in phase at
# 1 MHz / 1.1; the high-pass path as a lone pole at 4 MHz
proc lag {f corner} {
    set x [expr {$f / $corner}]
    return [list [expr {1.0 / (1.0 + $x * $x)}] [expr {-$x / (1.0 + $x * $x)}]]
}
set rows {}
foreach bp [bandpass_rows 1e6 1.0 2e4] cp [bandpass_rows 1e6 1.0 3e4] {
    lassign $bp f re im
    if {$f < 3e5 || $f > 4e6} continue
    lassign [lag $f [expr {1e6 / 0.21}]] lag_re lag_im
    lassign [lrange $cp 1 2] cp_re cp_im
    lassign [lag $f 4e6] hp_re hp_im
    lappend rows [list $f $re $im \
        $f [expr {$cp_re * $lag_re - $cp_im * $lag_im}] [expr {$cp_re * $lag_im + $cp_im * $lag_re}] \
        $f $hp_re $hp_im]
}
write_rows model_code_lag.dat $rows
write_rows model_code_narrow.dat [lmap row $rows {lrange $row 0 5}]

# node voltages as ngspice's wrnodev writes them
write_lines nodes_op.ic {"* Intermediate Transient Solution" "* Circuit: test" ".ic v(vdda) = 3.3" ".ic v(xdut.xcore.n1) = 1.65012" ".ic v(xdut.xcore.cpl) = -2.5e-03"}
write_lines nodes_garbled.ic {".ic v(vdda) = 3.3" ".ic v(xdut.xcore.n1) = nan"}
