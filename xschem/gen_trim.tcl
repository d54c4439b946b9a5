#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# gen_trim.tcl -- writes the trim_r1 and trim_r2 schematics
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Trim law and string parameters
#------------------------------------------------------------------------------
set r14        8688.0   ;# R(14), untrimmed middle code [Ohm]
set ratio      1.0189   ;# R(c+1)/R(c) at the middle code
set tilt       -0.00001 ;# change of that ratio per code
set r_x2_k     1290.0   ;# DOCCII 2 X resistance over the amplifier gain K [Ohm]
set codes      32
set mid_code   14
set r_x        2260.0   ;# DOCCII 1 X-terminal resistance the string was laid out for [Ohm]
set r_on       230.0    ;# gate on-resistance at tt, 10 uA, from trim.sp [Ohm]

# res_high_po body width. The widest standard width gives the shortest
# segments and the best matching.
set res_w      5.73

# res_high_po model at tt, 27 C: a head resistance plus a body of 325 Ohm/sq
# with its linear and quadratic temperature terms, referred to tnom = 30 C.
set rhead      345.8312
set rsh        [expr {325.0 * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * pow(27 - 30, 2))}]
set res_dw     -0.001
set res_dl     0.247
set head_dw    0.1558

# Tap gates of trim_r1 and the foot gate of trim_r2 carry the string current,
# so they share one size. Tap gates of trim_r2 carry no DC current and are
# kept small to hold the tap-pin capacitance down.
set sw_wn      12.0
set sw_wp      24.0
set tap_wn     1.0
set tap_wp     2.0
set sw_l       0.5

# estimated wire capacitance
set cw_node    2f
set cw_bus     10f

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
# The extracted DOCCII puts about 40 % of R1 at the middle code outside the
# string (R_X1 and the gate), so an f0 step is about 0.6 of the string's step
# and shrinks towards low codes. The ratio was fitted to the f0 of every code
# in the trim bench at slow_cold and fast_hot, and the tilt evens the steps.
proc law {c} {
    global r14 ratio tilt mid_code
    set n [expr {$c - $mid_code}]
    return [expr {$r14 * exp($n * log($ratio) + 0.5 * $n * $n * $tilt)}]
}

# Body length giving resistance r, rounded to the 0.01 um grid
proc res_length {r {width ""}} {
    global res_w rhead rsh res_dw res_dl head_dw
    if {$width eq ""} {
        set width $res_w
    }
    set weff [expr {$width + $res_dw}]
    set head [expr {$rhead / ($weff + $head_dw)}]
    set l [expr {($r - $head) * $weff / $rsh - $res_dl}]
    return [format %.2f $l]
}

proc res_value {l {width ""}} {
    global res_w rhead rsh res_dw res_dl head_dw
    if {$width eq ""} {
        set width $res_w
    }
    set weff [expr {$width + $res_dw}]
    return [expr {$rhead / ($weff + $head_dw) + $rsh * ($l + $res_dl) / $weff}]
}

proc num {x} {
    set s [format %.4f $x]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# Schematic writer state: output lines and label, pin and cap counters
proc sch_reset {} {
    global sch
    set sch(lines) {}
    set sch(lab) 0
    set sch(pin) 0
    set sch(cap) 0
}

proc emit {line} {
    global sch
    lappend sch(lines) $line
}

proc note {s x y {size 0.15}} {
    emit "T {$s} $x $y 0 0 $size $size {}"
}

proc lab {net x y right} {
    global sch
    incr sch(lab)
    emit "C {lab_pin.sym} $x $y 0 $right {name=l$sch(lab) lab=$net}"
}

proc pin {kind net x y} {
    global sch
    incr sch(pin)
    emit "C {$kind.sym} $x $y 0 0 {name=p$sch(pin) lab=$net}"
}

# MOSFET with labels on D, G, S, B and its size reason
proc fet {name model x y w l d g s b reason} {
    set ad [num [expr {$w * 0.29}]]
    set pd [num [expr {2 * ($w + 0.29)}]]
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=[num $l] W=[num $w] nf=1 mult=1\
ad=$ad as=$ad pd=$pd ps=$pd nrd=0 nrs=0 sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
    if {[string match nfet* $model]} {
        lab $d [expr {$x + 20}] [expr {$y - 30}] 1
        lab $s [expr {$x + 20}] [expr {$y + 30}] 1
    } else {
        lab $s [expr {$x + 20}] [expr {$y - 30}] 1
        lab $d [expr {$x + 20}] [expr {$y + 30}] 1
    }
    lab $g [expr {$x - 20}] $y 0
    lab $b [expr {$x + 20}] $y 1
    note "[num $w]/[num $l]: $reason" [expr {$x + 40}] [expr {$y + 40}] 0.12
}

# res_high_po segment, body on vss, with its value and reason
proc res {name x y l p m reason {width ""}} {
    global res_w
    if {$width eq ""} {
        set width $res_w
    }
    emit "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$width L=$l model=res_high_po spiceprefix=X mult=1}"
    lab $p $x [expr {$y - 30}] 1
    lab $m $x [expr {$y + 30}] 1
    lab vss [expr {$x - 20}] $y 0
    note "L=$l: [format %.1f [res_value $l $width]] Ohm, $reason" [expr {$x + 20}] [expr {$y - 10}] 0.12
}

proc wirecap {net value x y} {
    global sch
    incr sch(cap)
    emit "C {capa.sym} $x $y 0 0 {name=Cw$sch(cap) m=1 value=$value}"
    lab $net $x [expr {$y - 30}] 1
    lab vss $x [expr {$y + 30}] 1
}

# Junctions of the isolated p-well that holds the gates' NMOS (body at vcm)
# and of its deep N-well, until the layout's extraction replaces them. They
# are fixed capacitors: the kit's pw2dn and ps2dn diodes upset the operating
# point at nodes that no ideal source drives. Values are the kit diodes' at
# 1.65 V and 3.3 V reverse bias, from an AC run of each.
proc well {x y area perimeter} {
    set pwell [expr {0.241 * $area + 0.272 * $perimeter}]
    set dnwell [expr {0.0288 * 1.3 * $area + 0.552 * ($perimeter + 8)}]
    emit "C {capa.sym} $x $y 0 0 {name=CPW m=1 value=[format %.0f $pwell]f}"
    lab vdda $x [expr {$y - 30}] 1
    lab vcm $x [expr {$y + 30}] 1
    note "p-well to deep N-well, [num $area] um2, [num $perimeter] um" [expr {$x + 20}] [expr {$y - 10}] 0.12
    emit "C {capa.sym} [expr {$x + 200}] $y 0 0 {name=CDNW m=1 value=[format %.0f $dnwell]f}"
    lab vdda [expr {$x + 200}] [expr {$y - 30}] 1
    lab vss [expr {$x + 200}] [expr {$y + 30}] 1
    note "deep N-well to substrate" [expr {$x + 220}] [expr {$y - 10}] 0.12
}

proc sch_write {path banner} {
    global sch
    set rule [string repeat - 60]
    set f [open $path w]
    puts $f "v {xschem version=3.4.5 file_version=1.2}"
    puts $f "G {}\nK {}\nV {}\nS {}\nE {}"
    puts $f "T {$rule\n$banner\n$rule} -600 -900 0 0 0.4 0.4 {}"
    foreach line $sch(lines) {
        puts $f $line
    }
    close $f
}

proc select_pins {} {
    global codes
    for {set c 0} {$c < $codes} {incr c} {
        pin ipin s$c -560 [expr {-560 + 20 * $c}]
    }
    for {set c 0} {$c < $codes} {incr c} {
        pin ipin sb$c -400 [expr {-560 + 20 * $c}]
    }
}

proc tap_net {c top_name} {
    global codes
    if {$c == $codes - 1 && $top_name ne ""} {
        return $top_name
    }
    return t$c
}

set here [file dirname [file normalize [info script]]]

#------------------------------------------------------------------------------
# trim_r1: x -> base -> taps 0..31, tap c to vcm through its gate
#------------------------------------------------------------------------------
sch_reset
pin iopin vdda -560 -700
pin iopin vss  -560 -680
pin iopin vcm  -560 -660
pin iopin x    -560 -640
select_pins

set base [expr {[law 0] - $r_x - $r_on}]
set l [res_length $base]
note "Path x to vcm at code c: R_X [num $r_x] + gate [num $r_on] + string to tap c = R(c) = [num $r14] * [num $ratio]^(c-14) Ohm" -200 -740 0.2
res R0 -200 -400 $l x t0 "base, R(0) - R_X - R_on"
wirecap t0 $cw_node -200 -200
for {set c 0} {$c < $codes} {incr c} {
    set x [expr {240 * ($c + 1)}]
    if {$c > 0} {
        set l [res_length [expr {[law $c] - [law [expr {$c - 1}]]}]]
        res R$c [expr {$x - 120}] -400 $l t[expr {$c - 1}] t$c "R($c) - R([expr {$c - 1}])"
        wirecap t$c $cw_node [expr {$x - 120}] -200
    }
    fet MN$c nfet_g5v0d10v5 $x 0 $sw_wn $sw_l t$c s$c vcm vcm "tap $c gate, [num $r_on] Ohm with MP$c at tt"
    fet MP$c pfet_g5v0d10v5 $x 200 $sw_wp $sw_l vcm sb$c t$c vcm "tap $c gate, twice MN$c, body at vcm"
}
set pitch [expr {$sw_wn + 3.0}]
well -400 400 [expr {$codes * $pitch * 4.0}] [expr {2.0 * ($codes * $pitch + 4.0)}]
sch_write [file join $here trim_r1.sch] "trim_r1.sch -- R1 trim string, generated by gen_trim.tcl"

#------------------------------------------------------------------------------
# R2-type strings: top -> taps 31..0 -> base -> foot gate -> vcm
#------------------------------------------------------------------------------
# trim_r2 is the filter's R2. trim_rc is the same string at twice the
# resistance, on cp and on cn: its tap sees the code's R2 and a MIM like the
# filter's tap, so the comparator's lag from it is constant after trim.
proc r2_string {cell scale width foot_wn foot_wp tap_wn tap_wp banner} {
    global sw_l codes cw_node cw_bus r_on r_x2_k here
    sch_reset
    pin iopin vdda -560 -720
    pin iopin vss  -560 -700
    pin iopin vcm  -560 -680
    pin iopin top  -560 -660
    pin iopin tap  -560 -640
    select_pins

    note "Transresistance at code c: [num $scale] * (foot gate [num $r_on] + string from foot to tap c) = [num $scale] * (R(c) - [num $r_x2_k]) Ohm" -200 -740 0.2
    fet MNF nfet_g5v0d10v5 -200 0 $foot_wn $sw_l foot vdda vcm vcm "foot gate, always on, [num $scale] x the R1 tap gate's resistance"
    fet MPF pfet_g5v0d10v5 -200 200 $foot_wp $sw_l vcm vss foot vcm "foot gate, as MNF"
    wirecap foot $cw_node -100 -200

    # R_X2 sits in series with C2 and adds R_X2/K to the R2 seen by f0, so the
    # string leaves it out and f0 stays geometric at every process corner.
    set base [expr {$scale * ([law 0] - $r_on - $r_x2_k)}]
    set l [res_length $base $width]
    res R0 -200 -400 $l t0 foot "base, [num $scale] x (R(0) - R_on - R_X2/K)" $width
    wirecap t0 $cw_node -200 -200
    wirecap tap $cw_bus 0 400
    for {set c 0} {$c < $codes} {incr c} {
        set x [expr {240 * ($c + 1)}]
        set node [tap_net $c top]
        if {$c > 0} {
            set l [res_length [expr {$scale * ([law $c] - [law [expr {$c - 1}]])}] $width]
            res R$c [expr {$x - 120}] -400 $l $node t[expr {$c - 1}] "[num $scale] x (R($c) - R([expr {$c - 1}]))" $width
            if {$c < $codes - 1} {
                wirecap $node $cw_node [expr {$x - 120}] -200
            }
        }
        fet MN$c nfet_g5v0d10v5 $x 0 $tap_wn $sw_l $node s$c tap vcm "tap $c gate, no DC current, small for low tap capacitance"
        fet MP$c pfet_g5v0d10v5 $x 200 $tap_wp $sw_l tap sb$c $node vcm "tap $c gate, as MN$c"
    }
    set pitch [expr {max($tap_wn, $foot_wn) + 3.0}]
    well -400 400 [expr {($codes + 1) * $pitch * 4.0}] [expr {2.0 * (($codes + 1) * $pitch + 4.0)}]
    sch_write [file join $here $cell.sch] $banner
}

r2_string trim_r2 1 $res_w $sw_wn $sw_wp $tap_wn $tap_wp \
    "trim_r2.sch -- R2 trim string, generated by gen_trim.tcl"
r2_string trim_rc 2 2.85 [expr {$sw_wn / 2}] [expr {$sw_wp / 2}] [expr {$tap_wn / 2}] [expr {$tap_wp / 2}] \
    "trim_rc.sch -- comparator load string, generated by gen_trim.tcl"
