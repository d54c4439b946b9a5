# ============================================================================
# plots.tcl  --  datasheet curves from a sign-off run, by gnuplot
# ============================================================================

# Usage: tclsh scripts/plots.tcl SPEC_FOLDER OUT_FOLDER
# SPEC_FOLDER is the spec folder of a whole sign-off run of the biquad
# (build/signoff/biquad/spec), whose top and dr benches ran at tt,
# slow_cold and fast_hot. A missing file or a gnuplot error stops the script.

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
    lassign $argv spec out
    if {$spec eq "" || $out eq ""} {
        error "usage: tclsh scripts/plots.tcl SPEC_FOLDER OUT_FOLDER"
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
    gnuplot "[header [file join $out thd_amplitude.png] {Band-pass THD at 1 MHz, dr bench} {input amplitude (uA peak)} {THD (dBc)}]
set logscale x
set key bottom right
plot [join $lines {, }], -40 with lines dt 2 lc rgb 'black' title '1 % THD'"

    file delete -force $data
}
