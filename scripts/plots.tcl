# ============================================================================
# plots.tcl  --  datasheet curves from a sign-off run, by gnuplot
# ============================================================================

# Usage: tclsh scripts/plots.tcl SPEC_FOLDER MODEL_FOLDER OUT_FOLDER
# SPEC_FOLDER is the spec folder of a whole sign-off run of the biquad
# (build/signoff/biquad/spec), whose top and dr benches ran at tt,
# slow_cold and fast_hot. MODEL_FOLDER holds model_thd.dat and
# model_yield.dat, the long records of make model-thd and make model-yield.
# A missing file or a gnuplot error stops the script.

source [file join [file dirname [info script]] measure.tcl]

set corners {tt slow_cold fast_hot}
set colours {tt "#1f4e9c" slow_cold "#2e8b57" fast_hot "#c0392b"}

proc need {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    return $path
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "gnuplot: $message"
    }
}

proc header {png title xlabel ylabel} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'Sans,9' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key top right"] "\n"]
}

measure::main {
    lassign $argv spec model out
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/plots.tcl SPEC_FOLDER MODEL_FOLDER OUT_FOLDER"
    }
    set data [file join $out plots_data]
    file mkdir $data

    # band-pass response before and after the trim
    set lines {}
    foreach corner $::corners {
        set folder [file join $spec top $corner]
        foreach {name label dash} {top_ac_untrimmed "untrimmed" 2 top_ac "calibrated" 1} {
            set rows {}
            foreach row [measure::read_table [need [file join $folder $name.dat]] 3] {
                lassign $row frequency re im
                lappend rows [list [expr {$frequency / 1e6}] [expr {hypot($re, $im) / 1e3}]]
            }
            set path [file join $data bp_${corner}_$name.dat]
            write_rows $path $rows
            lappend lines "'$path' using 1:2 with lines dt $dash lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner, $label'"
        }
    }
    gnuplot "[header [file join $out bp_response.png] {Band-pass response, top bench} {frequency (MHz)} {|bp / iin| (kOhm)}]
set logscale x
set xrange \[0.2:5\]
set xtics (0.2, 0.5, 1, 2, 5)
plot [join $lines {, }]"

    # trim code against time during the calibration (columns time code),
    # two rows at each change; a code held for less than 50 ns is the
    # skew between the select bits and is left out
    set lines {}
    foreach corner $::corners {
        set rows {}
        set last ""
        set candidate ""
        foreach row [measure::read_table [need [file join $spec top $corner top_calibration.dat]] 2] {
            lassign $row time level
            set code [expr {round($level)}]
            if {$code ne $candidate} {
                set candidate $code
                set since $time
            }
            if {$candidate ne $last && $time - $since >= 50e-9} {
                if {$last ne ""} {
                    lappend rows [list [expr {$since * 1e6}] $last]
                }
                lappend rows [list [expr {$since * 1e6}] $candidate]
                set last $candidate
            }
        }
        if {$last eq ""} {
            error "top_calibration.dat at $corner holds no steady code"
        }
        lappend rows [list [expr {$time * 1e6}] $last]
        set path [file join $data code_$corner.dat]
        write_rows $path $rows
        lappend lines "'$path' using 1:2 with lines lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner'"
    }
    gnuplot "[header [file join $out calibration.png] {Trim code during the calibration, top bench} {time (us)} {code}]
set yrange \[-1:32\]
set ytics 0, 4, 32
set key top left
plot [join $lines {, }]"

    # output noise at bp
    set lines {}
    foreach corner $::corners {
        set rows {}
        foreach row [measure::read_table [need [file join $spec dr $corner dr_noise.dat]] 2] {
            lassign $row frequency density
            lappend rows [list $frequency [expr {$density * 1e9}]]
        }
        set path [file join $data noise_$corner.dat]
        write_rows $path $rows
        lappend lines "'$path' using 1:2 with lines lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner'"
    }
    gnuplot "[header [file join $out noise_spectrum.png] {Output noise at bp, code nearest 1 MHz, dr bench} {frequency (Hz)} {noise density (nV/sqrt(Hz))}]
set logscale xy
plot [join $lines {, }]"

    # THD against input amplitude, over the last 6 us of each tone
    set lines {}
    foreach corner $::corners {
        set folder [file join $spec dr $corner]
        set channel [open [need [file join $folder dr_amplitudes.dat]]]
        set amplitudes [regexp -all -inline {\S+} [read $channel]]
        close $channel
        set rows {}
        foreach amplitude $amplitudes {
            if {![regexp {^([0-9.]+)u$} $amplitude -> microamps]} {
                error "amplitude '$amplitude' is not in uA"
            }
            set tone [measure::read_table [need [file join $folder dr_tone_$amplitude.dat]] 2]
            lappend rows [list $microamps [measure::thd_dbc $tone 1e6 4e-6 10e-6]]
        }
        set path [file join $data thd_$corner.dat]
        write_rows $path [lsort -real -index 0 $rows]
        lappend lines "'$path' using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb '[dict get $::colours $corner]' title '$corner'"
    }
    # the model's THD at tt, which holds only the compression law's odd
    # harmonics (columns tone_ua bp_mv thd_dbc)
    set path [file join $data thd_model.dat]
    write_rows $path [lmap row [measure::read_table [need [file join $model model_thd.dat]] 3] {
        list [lindex $row 0] [lindex $row 2]
    }]
    lappend lines "'$path' using 1:2 with linespoints dt 2 lw 1.5 pt 6 ps 0.6 lc rgb 'gray40' title 'model, tt'"
    gnuplot "[header [file join $out thd_amplitude.png] {Band-pass THD at 1 MHz, dr bench and model} {input amplitude (uA peak)} {THD (dBc)}]
set logscale x
set key bottom right
plot [join $lines {, }], -40 with lines dt 2 lc rgb 'black' title '1 % THD'"

    # f0 after the model's calibration over the mismatch draws, in 0.25 %
    # bins, with the specification's 3 % window (columns draw seed f0_scale
    # offset_mv code f0_khz)
    set counts {}
    foreach row [measure::read_table [need [file join $model model_yield.dat]] 6] {
        set bin [expr {0.25 * floor(([lindex $row 5] / 10.0 - 100.0) / 0.25) + 0.125}]
        dict incr counts $bin
    }
    set path [file join $data yield.dat]
    write_rows $path [lsort -real -index 0 [lmap {bin count} $counts {list $bin $count}]]
    gnuplot "[header [file join $out model_yield.png] {f0 after calibration, model, 1,000 mismatch draws at tt} {f0 - 1 MHz (%)} {draws in 0.25 % bins}]
set style fill solid 0.6
set boxwidth 0.22
set xrange \[-4:4\]
set arrow from -3, graph 0 to -3, graph 1 nohead dt 2 lc rgb 'black'
set arrow from 3, graph 0 to 3, graph 1 nohead dt 2 lc rgb 'black'
plot '$path' using 1:2 with boxes lc rgb '[dict get $::colours tt]' notitle"

    file delete -force $data
}
