# ============================================================================
# measure.tcl  --  figures from ngspice wrdata tables
# ============================================================================

namespace eval measure {
    namespace export *
}

# ---------------------------------------------------------------- tables

# Reads a wrdata table into a list of rows of numbers; lines that start
# with # are comments. An empty, short or non-numeric table is an error,
# never an empty result.
proc measure::read_table {path {columns 2}} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set rows {}
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            close $channel
            error "$path line $number: [llength $fields] columns, $columns wanted"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field]} {
                close $channel
                error "$path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::pi {} {
    return [expr {acos(-1.0)}]
}

proc measure::degrees {re im} {
    return [expr {atan2($im, $re) * 180.0 / [pi]}]
}

# Phase in degrees along a sweep, unwrapped from the first point.
proc measure::unwrapped_phase {res ims} {
    set phases {}
    set offset 0.0
    set previous {}
    foreach re $res im $ims {
        set phase [expr {[degrees $re $im] + $offset}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# x where y crosses level between points i and i+1, interpolated in log x.
proc measure::cross_log {xs ys i level} {
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    set fraction [expr {($level - $y0) / ($y1 - $y0)}]
    return [expr {exp(log($x0) + $fraction * (log($x1) - log($x0)))}]
}

# ---------------------------------------------------------------- band-pass

# Centre frequency (magnitude peak), Q from the -3 dB points, peak gain and
# the frequency where the output is in phase with the input. Rows hold
# frequency, real and imaginary part of the transfer.
proc measure::bandpass {rows} {
    set freqs [column $rows 0]
    set res [column $rows 1]
    set ims [column $rows 2]
    set count [llength $freqs]
    set dbs {}
    foreach re $res im $ims {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0.0} {
            error "zero magnitude in the sweep"
        }
        lappend dbs [expr {20.0 * log10($magnitude)}]
    }

    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $dbs $i] > [lindex $dbs $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $count - 1} {
        error "the peak lies at the edge of the sweep"
    }

    # parabola through the three points around the peak, in log f
    set u0 [expr {log([lindex $freqs [expr {$top - 1}]])}]
    set u1 [expr {log([lindex $freqs $top])}]
    set u2 [expr {log([lindex $freqs [expr {$top + 1}]])}]
    set d0 [lindex $dbs [expr {$top - 1}]]
    set d1 [lindex $dbs $top]
    set d2 [lindex $dbs [expr {$top + 1}]]
    set denominator [expr {($u0 - $u1) * ($u0 - $u2) * ($u1 - $u2)}]
    set a [expr {($u2 * ($d1 - $d0) + $u1 * ($d0 - $d2) + $u0 * ($d2 - $d1)) / $denominator}]
    set b [expr {($u2 * $u2 * ($d0 - $d1) + $u1 * $u1 * ($d2 - $d0) + $u0 * $u0 * ($d1 - $d2)) / $denominator}]
    set c [expr {$d1 - $a * $u1 * $u1 - $b * $u1}]
    set peak_u [expr {-$b / (2.0 * $a)}]
    set peak_db [expr {$a * $peak_u * $peak_u + $b * $peak_u + $c}]
    set f0 [expr {exp($peak_u)}]

    set level [expr {$peak_db - 10.0 * log10(2.0)}]
    set low {}
    for {set i [expr {$top - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $dbs $i] < $level} {
            set low [cross_log $freqs $dbs $i $level]
            break
        }
    }
    set high {}
    for {set i $top} {$i < $count - 1} {incr i} {
        if {[lindex $dbs [expr {$i + 1}]] < $level} {
            set high [cross_log $freqs $dbs $i $level]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        error "a -3 dB point lies outside the sweep"
    }

    set phases [unwrapped_phase $res $ims]
    set in_phase {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set p0 [lindex $phases $i]
        set p1 [lindex $phases [expr {$i + 1}]]
        if {$p0 >= 0.0 && $p1 < 0.0} {
            set in_phase [cross_log $freqs $phases $i 0.0]
            break
        }
    }
    if {$in_phase eq ""} {
        error "the phase never falls through zero"
    }

    return [dict create f0 $f0 q [expr {$f0 / ($high - $low)}] \
        peak_db $peak_db in_phase $in_phase]
}

# Frequency where the phase first falls through zero, interpolated in log
# f, with the magnitude there. Rows hold frequency, real and imaginary part.
proc measure::in_phase {rows} {
    set freqs [column $rows 0]
    set res [column $rows 1]
    set ims [column $rows 2]
    set phases [unwrapped_phase $res $ims]
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set p0 [lindex $phases $i]
        set p1 [lindex $phases [expr {$i + 1}]]
        if {$p0 >= 0.0 && $p1 < 0.0} {
            set frequency [cross_log $freqs $phases $i 0.0]
            set m0 [expr {log(hypot([lindex $res $i], [lindex $ims $i]))}]
            set m1 [expr {log(hypot([lindex $res [expr {$i + 1}]], [lindex $ims [expr {$i + 1}]]))}]
            set fraction [expr {$p0 / ($p0 - $p1)}]
            return [dict create frequency $frequency magnitude [expr {exp($m0 + $fraction * ($m1 - $m0))}]]
        }
    }
    error "the phase never falls through zero"
}

# Unwrapped phase in degrees at one frequency, interpolated in log f.
proc measure::phase_at {rows frequency} {
    set freqs [column $rows 0]
    if {$frequency < [lindex $freqs 0] || $frequency > [lindex $freqs end]} {
        error "frequency $frequency lies outside the sweep"
    }
    set phases [unwrapped_phase [column $rows 1] [column $rows 2]]
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set f0 [lindex $freqs $i]
        set f1 [lindex $freqs [expr {$i + 1}]]
        if {$frequency >= $f0 && $frequency <= $f1} {
            set fraction [expr {log($frequency / $f0) / log($f1 / $f0)}]
            set p0 [lindex $phases $i]
            return [expr {$p0 + $fraction * ([lindex $phases [expr {$i + 1}]] - $p0)}]
        }
    }
    error "frequency $frequency lies outside the sweep"
}

# Model parameters of one code from a sweep of three vectors (frequency,
# real, imaginary for each): band-pass output, cp - cn at the comparator,
# and the high-pass path x2 / n2, whose phase at f0 is the lag of H. Gains
# are in kOhm for an input in A.
proc measure::model_code {rows} {
    set bp {}
    set cpcn {}
    set lag {}
    foreach row $rows {
        lassign $row f0 a0 b0 f1 a1 b1 f2 a2 b2
        if {$f1 != $f0 || $f2 != $f0} {
            error "the three vectors have different sweeps"
        }
        lappend bp [list $f0 $a0 $b0]
        lappend cpcn [list $f0 $a1 $b1]
        lappend lag [list $f0 $a2 $b2]
    }
    set response [bandpass $bp]
    set lock [in_phase $cpcn]
    set f0 [dict get $response f0]
    return [dict create \
        f0_khz         [expr {$f0 / 1e3}] \
        q              [dict get $response q] \
        gain_kohm      [expr {pow(10.0, [dict get $response peak_db] / 20.0) / 1e3}] \
        lock_khz       [expr {[dict get $lock frequency] / 1e3}] \
        lock_gain_kohm [expr {[dict get $lock magnitude] / 1e3}] \
        hp_lag_deg     [expr {-[phase_at $lag $f0]}]]
}

# Difference of two f0 values in percent of the second, either way round.
proc measure::f0_difference_pct {f0 reference} {
    if {$f0 <= 0.0 || $reference <= 0.0} {
        error "f0 of $f0 and $reference"
    }
    return [expr {100.0 * abs($f0 / $reference - 1.0)}]
}

# .nodeset lines from the .ic lines that ngspice's wrnodev writes, for
# decks that repeat the operating point at other trim codes.
proc measure::nodesets {path} {
    if {![file readable $path]} {
        error "no node file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq "" || [string match "\\**" $line]} {
            continue
        }
        if {![regexp {^\.ic\s+(v\([^)\s]+\))\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> node value]} {
            error "$path: '$line' is not a node voltage"
        }
        lappend lines ".nodeset $node=$value"
    }
    if {[llength $lines] == 0} {
        error "$path holds no node voltage"
    }
    return $lines
}

# ---------------------------------------------------------------- distortion

# Value of a sampled waveform at time t, by linear interpolation. The index
# hint keeps a forward scan linear in time.
proc measure::sample {times values t hintName} {
    upvar $hintName hint
    set count [llength $times]
    while {$hint < $count - 2 && [lindex $times [expr {$hint + 1}]] < $t} {
        incr hint
    }
    set t0 [lindex $times $hint]
    set t1 [lindex $times [expr {$hint + 1}]]
    set v0 [lindex $values $hint]
    set v1 [lindex $values [expr {$hint + 1}]]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

# Harmonic amplitudes 1..count of a waveform over whole periods of the
# fundamental frequency inside the window from..to.
proc measure::harmonics {rows frequency from to {count 9}} {
    set times [column $rows 0]
    set values [column $rows 1]
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from..$to lies outside the record"
    }
    set periods [expr {int(floor(($to - $from) * $frequency + 1e-9))}]
    if {$periods < 1} {
        error "the window holds no whole period"
    }
    set per_period 128
    set points [expr {$periods * $per_period}]
    set step [expr {1.0 / ($frequency * $per_period)}]
    set hint 0
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        lappend samples [sample $times $values [expr {$from + $k * $step}] hint]
    }
    set amplitudes {}
    for {set h 1} {$h <= $count} {incr h} {
        set re 0.0
        set im 0.0
        set k 0
        foreach value $samples {
            set angle [expr {2.0 * [pi] * $h * $periods * $k / $points}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $points}]
    }
    return $amplitudes
}

# THD in dBc from harmonics 2..9.
proc measure::thd_dbc {rows frequency from to} {
    set amplitudes [harmonics $rows $frequency $from $to 9]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0.0} {
        error "no fundamental"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0.0} {
        return -200.0
    }
    return [expr {10.0 * log10($power / ($fundamental * $fundamental))}]
}

# ---------------------------------------------------------------- loop gain

# Phase margin at the last falling unity crossing of a loop gain given as
# frequency, real, imaginary rows. The loop gain is taken with the sign that
# makes negative feedback positive at low frequency, so the margin is 180
# degrees plus its unwrapped phase at the crossing.
proc measure::phase_margin {rows} {
    set freqs [column $rows 0]
    set res [column $rows 1]
    set ims [column $rows 2]
    set dbs {}
    foreach re $res im $ims {
        lappend dbs [expr {20.0 * log10(max(hypot($re, $im), 1e-300))}]
    }
    set phases [unwrapped_phase $res $ims]
    set crossing {}
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        if {[lindex $dbs $i] >= 0.0 && [lindex $dbs [expr {$i + 1}]] < 0.0} {
            set crossing $i
        }
    }
    if {$crossing eq ""} {
        error "the loop gain never falls through unity"
    }
    set frequency [cross_log $freqs $dbs $crossing 0.0]
    set d0 [lindex $dbs $crossing]
    set d1 [lindex $dbs [expr {$crossing + 1}]]
    set fraction [expr {$d0 / ($d0 - $d1)}]
    set p0 [lindex $phases $crossing]
    set p1 [lindex $phases [expr {$crossing + 1}]]
    set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
    set margin [expr {180.0 + $phase}]
    while {$margin > 180.0} {
        set margin [expr {$margin - 360.0}]
    }
    while {$margin <= -180.0} {
        set margin [expr {$margin + 360.0}]
    }
    return [dict create pm $margin frequency $frequency]
}

# ---------------------------------------------------------------- noise

# The pieces of a noise sweep inside from..to, each as {f0 f1 lower upper
# s0 s1}: the sweep's points f0 and f1 around it, the band's part lower..upper
# of it, and the squared densities s0 and s1 at f0 and f1, between which the
# density squared is linear.
proc measure::noise_segments {rows from to} {
    set freqs [column $rows 0]
    set densities [column $rows 1]
    if {$from < [lindex $freqs 0] || $to > [lindex $freqs end]} {
        error "band $from..$to lies outside the sweep"
    }
    set segments {}
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set f0 [lindex $freqs $i]
        set f1 [lindex $freqs [expr {$i + 1}]]
        set lower [expr {max($f0, $from)}]
        set upper [expr {min($f1, $to)}]
        if {$upper <= $lower} continue
        set n0 [lindex $densities $i]
        set n1 [lindex $densities [expr {$i + 1}]]
        if {![string is double -strict $n0] || ![string is double -strict $n1] || $n0 != $n0 || $n1 != $n1} {
            error "noise density is not a number"
        }
        lappend segments [list $f0 $f1 $lower $upper [expr {$n0 * $n0}] [expr {$n1 * $n1}]]
    }
    return $segments
}

# Root of the integral of a noise density squared between two frequencies,
# trapezoids on the sweep's own points.
proc measure::integrated_noise {rows from to} {
    set total 0.0
    foreach segment [noise_segments $rows $from $to] {
        lassign $segment f0 f1 lower upper s0 s1
        set slope [expr {($s1 - $s0) / ($f1 - $f0)}]
        set at_lower [expr {$s0 + $slope * ($lower - $f0)}]
        set at_upper [expr {$s0 + $slope * ($upper - $f0)}]
        set total [expr {$total + 0.5 * ($at_lower + $at_upper) * ($upper - $lower)}]
    }
    if {$total <= 0.0} {
        error "no noise in the band"
    }
    return [expr {sqrt($total)}]
}

# Frequency of the largest noise density between two frequencies, refined
# by a parabola through the three points around it on log-log scales. A
# largest value at either end of the band is no peak and is an error.
proc measure::noise_peak {rows from to} {
    set points {}
    foreach row $rows {
        lassign $row frequency density
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || $frequency <= 0.0 || $density <= 0.0} {
            error "noise density '$density' at '$frequency' Hz is not a positive number"
        }
        if {$frequency >= $from && $frequency <= $to} {
            lappend points [list [expr {log10($frequency)}] [expr {log10($density)}]]
        }
    }
    if {[llength $points] < 3} {
        error "band $from..$to holds [llength $points] points of the sweep"
    }

    set best 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $best 1]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $points] - 1} {
        error "noise density has no peak inside $from..$to"
    }

    # vertex of the parabola through the largest point and its neighbours
    lassign [lindex $points [expr {$best - 1}]] x0 y0
    lassign [lindex $points $best] x1 y1
    lassign [lindex $points [expr {$best + 1}]] x2 y2
    set slope01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    set vertex [expr {0.5 * ($x0 + $x1) - $slope01 / (2.0 * $curvature)}]
    return [expr {pow(10.0, $vertex)}]
}

# Correlation coefficient of a noise voltage between two instants lag
# apart, from its density over from..to: the integral of S(f) cos(2 pi f lag)
# over the integral of S(f), with S linear between the points, so the cosine
# is integrated exactly and a sparse sweep is enough.
proc measure::noise_correlation {rows from to lag} {
    if {$lag <= 0.0} {
        error "lag $lag is not positive"
    }
    set segments [noise_segments $rows $from $to]
    set omega [expr {2.0 * [pi] * $lag}]
    set power 0.0
    set product 0.0
    foreach segment $segments {
        lassign $segment f0 f1 lower upper s0 s1
        set slope [expr {($s1 - $s0) / ($f1 - $f0)}]
        set offset [expr {$s0 - $slope * $f0}]
        foreach {f sign} [list $upper 1.0 $lower -1.0] {
            set density [expr {$offset + $slope * $f}]
            set power [expr {$power + $sign * ($offset * $f + 0.5 * $slope * $f * $f)}]
            set product [expr {$product + $sign * ($density * sin($omega * $f) / $omega \
                + $slope * cos($omega * $f) / ($omega * $omega))}]
        }
    }
    if {$power <= 0.0} {
        error "no noise in the band"
    }
    return [expr {$product / $power}]
}

# Largest difference, in percent, between the gain of a noise run (onoise
# over inoise, rows of f onoise f inoise) and the magnitude of an AC sweep
# (rows of f re im) interpolated on log scales at the noise frequencies. A
# noise run on another operating point than the sweep's shows up here.
proc measure::noise_gain_error {noise ac} {
    set freqs [column $ac 0]
    set magnitudes {}
    foreach row $ac {
        lassign $row f re im
        if {![string is double -strict $re] || ![string is double -strict $im] || hypot($re, $im) <= 0.0} {
            error "AC magnitude at $f is not a positive number"
        }
        lappend magnitudes [expr {log(hypot($re, $im))}]
    }
    set logs [lmap f $freqs {expr {log($f)}}]
    set largest -1.0
    set hint 0
    foreach row $noise {
        lassign $row f output f_again input
        if {![string is double -strict $output] || ![string is double -strict $input] || $input <= 0.0} {
            error "noise density at $f is not a positive number"
        }
        if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} continue
        set magnitude [expr {exp([sample $logs $magnitudes [expr {log($f)}] hint])}]
        set largest [expr {max($largest, 100.0 * abs($output / $input / $magnitude - 1.0))}]
    }
    if {$largest < 0.0} {
        error "no noise frequency lies inside the AC sweep"
    }
    return $largest
}

# Devices ranked by their share of the output noise power, from ngspice's
# integrated noise summary (print all, with sqrnoise set). An entry is a
# device when no shorter entry is its prefix; its own sources (_id,
# _1overf, ...) are not ranked. Returns {name power share_pct} rows, largest
# magnitude first, with the sign the kit gave.
proc measure::noise_contributors {path} {
    if {![file readable $path]} {
        error "no noise summary $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set entries [dict create]
    set total ""
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "noise summary line '$line' is not a number"
        }
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[regexp {^onoise_total[._](.+)$} $name -> device]} {
            dict set entries $device $value
        }
    }
    if {$total eq "" || $total <= 0.0} {
        error "noise summary has no positive onoise_total"
    }
    set rows {}
    dict for {device value} $entries {
        set parent 0
        foreach cut [lreverse [regexp -all -indices -inline {[._]} $device]] {
            if {[dict exists $entries [string range $device 0 [expr {[lindex $cut 0] - 1}]]]} {
                set parent 1
                break
            }
        }
        if {!$parent} {
            lappend rows [list $device $value [expr {100.0 * $value / $total}]]
        }
    }
    if {[llength $rows] == 0} {
        error "noise summary names no device"
    }
    return [lsort -decreasing -command {apply {{a b} {
        set x [expr {abs([lindex $a 1])}]
        set y [expr {abs([lindex $b 1])}]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $rows]
}

# Amplitude where THD first rises through a level, from (amplitude, thd)
# pairs in rising amplitude, interpolated in log amplitude.
proc measure::amplitude_at_thd {pairs level} {
    set previous {}
    foreach pair $pairs {
        lassign $pair amplitude thd
        if {$previous ne ""} {
            lassign $previous a0 t0
            if {$t0 < $level && $thd >= $level} {
                set fraction [expr {($level - $t0) / ($thd - $t0)}]
                return [expr {exp(log($a0) + $fraction * (log($amplitude) - log($a0)))}]
            }
        } elseif {$thd >= $level} {
            error "THD already above $level dBc at the smallest amplitude"
        }
        set previous $pair
    }
    error "THD stays below $level dBc over the sweep"
}

# ---------------------------------------------------------------- settling

# Last time at which any of the waveforms lies outside a band of +-fraction
# around its own final value, counted from a start time. Rows hold time and
# one column per waveform.
proc measure::settle_time {rows start fraction} {
    set last [lindex $rows end]
    set finals [lrange $last 1 end]
    foreach final $finals {
        if {$final == 0.0} {
            error "a waveform ends at zero"
        }
    }
    set settled $start
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $start} continue
        foreach value [lrange $row 1 end] final $finals {
            if {abs($value - $final) > $fraction * abs($final)} {
                set settled $t
            }
        }
    }
    return [expr {$settled - $start}]
}

# Input at which a comparator's output first changes state, from rows of
# time, input and output, with the output threshold given.
proc measure::trip_point {rows threshold} {
    set previous {}
    foreach row $rows {
        lassign $row t input output
        set state [expr {$output > $threshold}]
        if {$previous ne "" && $state != [lindex $previous 0]} {
            return [expr {0.5 * ($input + [lindex $previous 1])}]
        }
        set previous [list $state $input]
    }
    error "the output never changes state"
}

# ---------------------------------------------------------------- runs

# Folder of the run: SIGNOFF_DIR under signoff, else the first argument.
proc measure::run_folder {arguments} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    error "no run folder: set SIGNOFF_DIR or name it"
}

proc measure::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# Runs a post script body; any error is reported and the script exits 1.
proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

# Work folder NAME of a model record under OUT_FOLDER, holding a copy of the
# model.params of a finished model bench run; the process moves into it.
# Returns the normalised paths of the simulator image and of OUT_FOLDER.
proc measure::model_folder {params_folder vvp out_folder name} {
    set params [file join $params_folder model.params]
    if {![file readable $params]} {
        error "no $params; name a finished model bench run folder with PARAMS="
    }
    set vvp [file normalize $vvp]
    set out_folder [file normalize $out_folder]
    set work [file join $out_folder $name]
    file mkdir $work
    file copy -force $params [file join $work model.params]
    cd $work
    return [list $vvp $out_folder]
}

# Largest difference over name, first, second and tolerance quadruples, all
# in mV; one pair apart by more than its tolerance means two mismatch draws.
proc measure::signature_difference {quadruples} {
    if {[llength $quadruples] < 16 || [llength $quadruples] % 4} {
        error "a signature needs at least four nodes"
    }
    set largest 0.0
    foreach {name first second tolerance} $quadruples {
        set difference [expr {abs($first - $second)}]
        if {$difference > $tolerance} {
            error "$name differs by [format %.3f $difference] mV between the runs: not one mismatch draw"
        }
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

# Largest distance of any instant from the phase of the first one, in the
# units of the instants: each difference is folded into half a period either
# side, so instants whole periods apart read 0.
proc measure::phase_drift {times period} {
    if {![string is double -strict $period] || !($period > 0)} {
        error "the period '$period' is not a positive number"
    }
    if {[llength $times] < 2} {
        error "a phase drift needs at least two instants"
    }
    foreach time $times {
        if {![string is double -strict $time] || $time != $time} {
            error "'$time' is not a number"
        }
    }
    set first [lindex $times 0]
    set largest 0.0
    foreach time [lrange $times 1 end] {
        set difference [expr {$time - $first}]
        set folded [expr {$difference - $period * round($difference / $period)}]
        set largest [expr {max($largest, abs($folded))}]
    }
    return $largest
}

# Smallest of several figures, for a worst case over codes or corners.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Largest distance of a figure from the value a table holds for it, over
# reference and figure pairs.
proc measure::table_error {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no reference and figure pairs"
    }
    set largest 0.0
    foreach {reference value} $pairs {
        if {![string is double -strict $reference] || ![string is double -strict $value]} {
            error "'$reference' or '$value' is not a number"
        }
        set largest [expr {max($largest, abs($value - $reference))}]
    }
    return $largest
}

# Smallest, largest, mean and sample standard deviation of a set of draws
proc measure::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set count [llength $values]
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values] \
        mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Share of the draws inside low..high, both ends included, in percent
proc measure::yield_pct {values low high} {
    if {[llength $values] == 0} {
        error "no values"
    }
    if {$high < $low} {
        error "limits $low..$high are reversed"
    }
    set inside 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value >= $low && $value <= $high} {
            incr inside
        }
    }
    return [expr {100.0 * $inside / [llength $values]}]
}

# Largest change between neighbouring codes, in percent of the lower of the
# two f0 values, whichever way the step goes.
proc measure::largest_step {f0s} {
    if {[llength $f0s] < 2} {
        error "fewer than two codes"
    }
    set largest 0.0
    for {set i 0} {$i < [llength $f0s] - 1} {incr i} {
        set a [lindex $f0s $i]
        set b [lindex $f0s [expr {$i + 1}]]
        set step [expr {100.0 * (max($a, $b) / min($a, $b) - 1.0)}]
        if {$step > $largest} {
            set largest $step
        }
    }
    return $largest
}

# ---------------------------------------------------------------- Tian probe

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Loop gain from Tian's two injections at a break between a driving node x
# and a receiving node y, with the probe source v(y) - v(x) and the current
# source pushing into x. Each table row holds frequency, v(x) as real and
# imaginary part, frequency again, and the probe source's ngspice current
# (flowing from y through the source to x) as real and imaginary part. The
# result is the loop gain whose negative-feedback value is positive.
proc measure::tian {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "the two injections have different sweeps"
    }
    set rows {}
    foreach one $voltage two $current {
        lassign $one f ar ai f_again br bi
        lassign $two g cr ci g_again dr di
        if {$f != $g || $f != $f_again || $g != $g_again} {
            error "frequency $f and $g disagree"
        }
        set a [list $ar $ai]
        set b [list [expr {-$br}] [expr {-$bi}]]
        set c [list $cr $ci]
        set d [list [expr {-$dr}] [expr {-$di}]]
        lassign [cmul $a $d] adr adi
        lassign [cmul $b $c] bcr bci
        set numerator [list [expr {2.0 * ($adr - $bcr) - $ar + [lindex $d 0]}] \
                           [expr {2.0 * ($adi - $bci) - $ai + [lindex $d 1]}]]
        set denominator [list [expr {2.0 * ($bcr - $adr) + $ar - [lindex $d 0] + 1.0}] \
                             [expr {2.0 * ($bci - $adi) + $ai - [lindex $d 1]}]]
        lassign [cdiv $numerator $denominator] tr ti
        lappend rows [list $f $tr $ti]
    }
    return $rows
}

# Index of the one select line above threshold in a one-row wrdata table of
# an operating point (pairs of scale and value). None or several is an error.
proc measure::selected_code {path threshold} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] == 0 || [llength $fields] % 2} {
        error "$path holds [llength $fields] fields"
    }
    set high {}
    set index 0
    foreach {scale value} $fields {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
        if {$value > $threshold} {
            lappend high $index
        }
        incr index
    }
    if {[llength $high] != 1} {
        error "$path: [llength $high] select lines high"
    }
    return [lindex $high 0]
}

# ---------------------------------------------------------------- extracted devices

# Instances of one subcircuit in a SPICE netlist: a dict from the lower-case
# instance name to its nets, its model and its w and l. Continuation lines
# are joined first. A subcircuit that the file does not hold is looked for
# in the files it names on .include lines (relative to its own folder), up
# to four levels down. A missing file or subcircuit is an error.
proc measure::subckt_devices {path cell {depth 0}} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set devices {}
    set inside 0
    set includes {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend includes [file join [file dirname $path] $name]
            continue
        }
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            return $devices
        }
        if {![string match x* [lindex $fields 0]]} {
            continue
        }
        set nets {}
        set model ""
        set size {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(w|l)=(\S+)$} $field -> key value]} {
                dict set size $key $value
            } elseif {![string match *=* $field]} {
                if {$model ne ""} {
                    lappend nets $model
                }
                set model $field
            }
        }
        dict set devices [lindex $fields 0] [dict create nets $nets model $model size $size]
    }
    if {$depth < 4} {
        foreach include $includes {
            if {![catch {measure::subckt_devices $include $cell [expr {$depth + 1}]} found]} {
                return $found
            }
            if {![string match "*holds no subcircuit*" $found]} {
                error "$path: $found"
            }
        }
    }
    error "$path holds no subcircuit $cell"
}

# Name in the extracted netlist of one MOSFET of the schematic: the first
# device of the same model, length, gate and body whose drain and source are
# the schematic's, in either order, and whose width is the schematic's or,
# failing that, divides it (a wide device is drawn as equal fingers, each
# at the same current density). Extraction may swap drain and source of a symmetric device. No
# match is an error, as is a net the extraction left unnamed.
proc measure::extracted_device {schematic extracted cell device} {
    set device [string tolower $device]
    set drawn [measure::subckt_devices $schematic $cell]
    if {![dict exists $drawn $device]} {
        error "$schematic: no device $device in $cell"
    }
    set want [dict get $drawn $device]
    lassign [dict get $want nets] drain gate source body
    set finger ""
    foreach {name have} [measure::subckt_devices $extracted $cell] {
        if {[dict get $have model] ne [dict get $want model]} {
            continue
        }
        if {[llength [dict get $have nets]] != 4} {
            continue
        }
        lassign [dict get $have nets] d g s b
        if {$g ne $gate || $b ne $body} {
            continue
        }
        if {!(($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain))} {
            continue
        }
        if {abs([dict get $have size l] / [dict get $want size l] - 1.0) > 0.01} {
            continue
        }
        set fingers [expr {[dict get $want size w] / [dict get $have size w]}]
        if {abs($fingers - 1.0) < 0.01} {
            return $name
        }
        if {$fingers > 1.5 && abs($fingers / round($fingers) - 1.0) < 0.01 && $finger eq ""} {
            set finger $name
        }
    }
    if {$finger ne ""} {
        return $finger
    }
    error "$extracted: no device in $cell matches $device ($drain $gate $source $body)"
}

# ---------------------------------------------------------------- flow metrics

# One number from a JSON file of flat keys, as the OpenROAD flow writes its
# metrics. A missing file or key, or a value that is not a number, is an
# error.
proc measure::json_number {path key} {
    if {![file readable $path]} {
        error "no metrics file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*\"?(\[^,\}\\s\"\]+)"
    if {![regexp $pattern $text -> value]} {
        error "no $key in $path"
    }
    if {![string is double -strict $value]} {
        error "$key in $path is '$value', not a number"
    }
    return $value
}
