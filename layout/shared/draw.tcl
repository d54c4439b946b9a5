# ============================================================================
# draw.tcl  --  drawing rules and steps shared by the block scripts
# ============================================================================

# Sourced by docc.tcl and mocca.tcl. Each block script keeps its own
# devices, floorplan, channel plan and passives; the rules below and these
# procedures draw what both draw the same way. The procedures read the rules
# and the block's plan (bands, device, units, rings, base, spine, track_y,
# trunk_x, trunk_nets, ports) as globals.

# ---------------------------------------------------------------- rules
set pitch         1.2   ;# routing track pitch in a channel
set track_width   0.36
set trunk_pitch   1.6
set trunk_width   0.5
set strap_width   0.26
set tap_margin    1.2   ;# unit area to tap ring
set tap_width     0.6
set well_gap      1.5   ;# isolated p-well tap to its N-well ring
set well_ring     2.5
set segment_gap   6.0
set channel_edge  1.5

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc ring {layer x0 y0 x1 y1 width} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# tap ring of diffusion and local interconnect, contacts down its middle
proc tap_ring {diffusion contact x0 y0 x1 y1 width} {
    ring $diffusion $x0 $y0 $x1 $y1 $width
    ring locali $x0 $y0 $x1 $y1 $width
    set inset [expr {$width / 4.0}]
    ring $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] [expr {$width / 2.0}]
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc channel_net {key net} {
    global channel_nets
    if {![info exists channel_nets($key)] || [lsearch -exact $channel_nets($key) $net] < 0} {
        lappend channel_nets($key) $net
    }
}

# width of the rings and wells around a segment's units
proc ring_stack {kind} {
    global tap_margin tap_width well_gap well_ring
    set stack [expr {$tap_margin + $tap_width}]
    if {$kind eq "ni"} {
        return [expr {$stack + $well_gap + $well_ring}]
    }
    if {$kind eq "p" || $kind eq "pi"} {
        return [expr {$stack + 0.5}]
    }
    return $stack
}

# ---------------------------------------------------------------- pass 1: placement
# Places the units of each band's segments from left to right: a name is a
# device's unit, "-" a dummy like its neighbour and "-NAME" a dummy like
# NAME, both with every terminal on the segment's body. Fills units, rings,
# band_size and the band channels; returns the number of bands.
proc place_bands {} {
    global bands device placed wanted units rings channels band_size segment_gap
    set band_index 0
    foreach band $bands {
        incr band_index
        lappend channels "g$band_index" "s$band_index"
        set x 0.0
        set band_height 0.0
        set band_stack 0.0
        foreach segment $band {
            set band_stack [expr {max($band_stack, [ring_stack [lindex $segment 0]])}]
        }
        foreach segment $band {
            lassign $segment kind body sequence
            set stack [ring_stack $kind]
            set x [expr {$x + $stack + 1.0}]
            set x_start $x
            set count [llength $sequence]
            set height 0.0
            for {set index 0} {$index < $count} {incr index} {
                set name [lindex $sequence $index]
                if {[string index $name 0] eq "-" && $name ne "-"} {
                    lassign $device([string range $name 1 end]) type width length
                    set terminals [list $body $body $body]
                } elseif {$name eq "-"} {
                    set side [expr {$index == 0 || [lindex $sequence $index-1] eq "-" ? 1 : -1}]
                    set neighbour [lindex $sequence [expr {$index + $side}]]
                    lassign $device($neighbour) type width length
                    set terminals [list $body $body $body]
                } else {
                    lassign $device($name) type width length drain gate source
                    set terminals [list $drain $gate $source]
                    incr placed($name)
                }
                lappend units [list $name $type $width $length $x $band_index $terminals]
                set extra [expr {$type eq "n" ? 0.645 : 0.815}]
                set height [expr {max($height, $width + $extra)}]
                set x [expr {$x + $length + 0.95}]
            }
            lappend rings [list $kind $body $x_start $x $band_index $height]
            set band_height [expr {max($band_height, $height)}]
            set x [expr {$x + $stack + $segment_gap}]
        }
        set band_size($band_index) [list $band_height $band_stack]
    }
    foreach name [array names wanted] {
        if {$placed($name) != $wanted($name)} {
            error "$name: $placed($name) units placed, $wanted($name) wanted"
        }
    }
    return $band_index
}

# ---------------------------------------------------------------- pass 2: vertical plan
# From the bottom: each band's gate channel, the band, its source and drain
# channel. lay_channel is the block script's own; stack_bands sets base and
# returns the height reached.
proc stack_bands {count} {
    global band_size base
    set y 0.0
    for {set band 1} {$band <= $count} {incr band} {
        lassign $band_size($band) height stack
        set y [lay_channel "g$band" $y]
        set base($band) [expr {$y + $stack + 0.5}]
        set y [expr {$base($band) + $height + $stack + 0.5}]
        set y [lay_channel "s$band" $y]
        set y [expr {$y + 1.0}]
    }
    return $y
}

# ---------------------------------------------------------------- trunks
# A net met in more than one channel gets a metal3 trunk. Supplies and the
# nets of the passive rows run in the spine on the left, at trunk_x; the
# others (local_nets) are placed by the block script over their devices.
proc plan_trunks {} {
    global channels channel_nets channel_count trunk_nets spine_nets local_nets spine trunk_x trunk_pitch
    foreach key $channels {
        foreach net $channel_nets($key) {
            lappend channel_count($net) $key
        }
    }
    set trunk_nets {}
    set spine_nets {}
    set local_nets {}
    foreach net [lsort [array names channel_count]] {
        if {[llength $channel_count($net)] < 2} continue
        lappend trunk_nets $net
        if {$net in {vdda vss} || [lsearch -glob $channel_count($net) c*] >= 0} {
            lappend spine_nets $net
        } else {
            lappend local_nets $net
        }
    }
    set spine [expr {[llength $spine_nets] * $trunk_pitch + 2.0}]
    set index 0
    foreach net $spine_nets {
        set trunk_x($net) [expr {$index * $trunk_pitch + $trunk_pitch / 2.0}]
        incr index
    }
}

# A local trunk stands at the median of its net's users, moved aside by
# whole pitches until it is space clear of every local trunk placed before
# whose span [low, high], widened by margin, meets its own.
set placed_trunks {}
proc local_trunk_x {net low high space margin} {
    global user_x spine trunk_pitch placed_trunks
    set xs [lsort -real $user_x($net)]
    set want [expr {$spine + [lindex $xs [expr {[llength $xs] / 2}]]}]
    set want [expr {round($want / 0.1) * 0.1}]
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        set candidate [expr {$want + $offset}]
        set clear 1
        foreach other $placed_trunks {
            lassign $other other_x other_low other_high
            if {abs($other_x - $candidate) < $space && $other_low <= $high + $margin && $low <= $other_high + $margin} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    lappend placed_trunks [list $candidate $low $high]
    return $candidate
}

# ---------------------------------------------------------------- transistors
# A metal1 strap from a device terminal to its track, with the via1.
proc strap {net key x y_from} {
    global track_y strap_width track_extent
    set y_track $track_y($key,$net)
    set half [expr {$strap_width / 2.0}]
    if {$y_track > $y_from} {
        rect metal1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$y_track + 0.23}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y_track - 0.23}] [expr {$x + $half}] $y_from
    }
    square via1 $x $y_track 0.26
    lappend track_extent($key,$net) $x
}

# The offsets are those of the kit generator with topc 0, measured from the
# lower left of the unit: source strip at 0.33, drain strip at L + 0.62,
# diffusion from 0.46 (n) or 0.505 (p), gate bar from 0.07 to 0.30.
# The instance counter serial goes on through the passives.
proc draw_units {} {
    global units spine base serial
    set serial 0
    foreach unit $units {
        lassign $unit name type width length x band terminals
        lassign $terminals drain gate source
        set x [expr {$x + $spine}]
        set instance [expr {[string index $name 0] eq "-" ? "dummy" : $name}]_[incr serial]
        set y_base $base($band)
        box values [format %.3fum $x] [format %.3fum $y_base] [format %.3fum $x] [format %.3fum $y_base]
        magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $instance \
            w $width l $length nf 1 m 1 guard 0 topc 0 botc 1
        set offset [expr {$type eq "n" ? 0.46 : 0.505}]
        set y_top [expr {$y_base + $offset + $width - 0.2}]
        strap $source "s$band" [expr {$x + 0.33}] $y_top
        strap $drain  "s$band" [expr {$x + $length + 0.62}] $y_top
        strap $gate   "g$band" [expr {$x + $length / 2.0 + 0.475}] [expr {$y_base + 0.2}]
    }
}

# ---------------------------------------------------------------- wells and tap rings
# A tap ring reaches its track through a local-interconnect tab on its left.
proc tap_tab {net key x y} {
    rect locali [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    square mcon [expr {$x - 0.55}] $y 0.26
    rect metal1 [expr {$x - 0.7}] [expr {$y - 0.2}] [expr {$x - 0.4}] [expr {$y + 0.2}]
    strap $net $key [expr {$x - 0.55}] $y
}

proc draw_rings {} {
    global rings base spine tap_margin tap_width well_gap well_ring
    foreach item $rings {
        lassign $item kind body x0 x1 band height
        set y0 [expr {$base($band) - $tap_margin - $tap_width}]
        set y1 [expr {$base($band) + $height + $tap_margin + $tap_width}]
        set x0 [expr {$x0 + $spine - $tap_margin - $tap_width}]
        set x1 [expr {$x1 + $spine + $tap_margin + $tap_width}]
        set y_mid [expr {($y0 + $y1) / 2.0}]
        if {$kind eq "n" || $kind eq "ni"} {
            tap_ring mvpsd mvpsc $x0 $y0 $x1 $y1 $tap_width
        } else {
            tap_ring mvnsd mvnsc $x0 $y0 $x1 $y1 $tap_width
            rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
        }
        tap_tab $body "s$band" $x0 $y_mid

        # isolated p-well: N-well ring on vdda over the edge of the deep N-well
        if {$kind eq "ni"} {
            set outer_x0 [expr {$x0 - $well_gap - $well_ring}]
            set outer_y0 [expr {$y0 - $well_gap - $well_ring}]
            set outer_x1 [expr {$x1 + $well_gap + $well_ring}]
            set outer_y1 [expr {$y1 + $well_gap + $well_ring}]
            rect dnwell [expr {$outer_x0 + 0.5}] [expr {$outer_y0 + 0.5}] \
                [expr {$outer_x1 - 0.5}] [expr {$outer_y1 - 0.5}]
            ring nwell $outer_x0 $outer_y0 $outer_x1 $outer_y1 $well_ring
            tap_ring mvnsd mvnsc [expr {$outer_x0 + 0.95}] [expr {$outer_y0 + 0.95}] \
                [expr {$outer_x1 - 0.95}] [expr {$outer_y1 - 0.95}] $tap_width
            tap_tab vdda "s$band" [expr {$outer_x0 + 0.95}] [expr {$y_mid + 1.0}]
        }
    }
}

# ---------------------------------------------------------------- capacitors
# Top plate down on metal4 to a via3 below the plate, bottom plate down on
# metal3; both continue on metal3 to their tracks. The via3 sits 1.8 um
# below the plate, clear of the 1.34 um MIM to metal3 spacing.
proc cap_strap {net key x y_from} {
    global track_y track_extent
    set y_track $track_y($key,$net)
    rect metal3 [expr {$x - 0.25}] [expr {$y_track - 0.25}] [expr {$x + 0.25}] $y_from
    square via2 $x $y_track 0.32
    lappend track_extent($key,$net) $x
}

# A MIM of capacitor(name) = {top bottom side} with its plate's lower left
# at x, y_plate; returns the next free x and the top edge.
proc place_capacitor {name key x y_plate} {
    global capacitor serial
    lassign $capacitor($name) top bottom side
    box values [format %.3fum $x] [format %.3fum $y_plate] [format %.3fum $x] [format %.3fum $y_plate]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_[incr serial] w $side l $side
    set x_top [expr {$x + 0.25 * $side}]
    rect metal4 [expr {$x_top - 0.5}] [expr {$y_plate - 2.4}] [expr {$x_top + 0.5}] [expr {$y_plate + 1.0}]
    square via3 $x_top [expr {$y_plate - 2.0}] 0.4
    cap_strap $top $key $x_top [expr {$y_plate - 1.8}]
    cap_strap $bottom $key [expr {$x + 0.75 * $side}] [expr {$y_plate + 0.5}]
    return [list [expr {$x + $side + 1.86 + 2.0}] [expr {$y_plate + $side + 0.4}]]
}

# ---------------------------------------------------------------- resistors
# A poly resistor of resistor(name) = {first second segments length}; the
# segments alternate top and bottom links, and both ends come out at the
# bottom. Returns the next free x and the top edge.
proc place_resistor {name key x y_plate} {
    global resistor
    lassign $resistor($name) first second segments length
    box values [format %.3fum $x] [format %.3fum $y_plate] [format %.3fum $x] [format %.3fum $y_plate]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length nx $segments
    set height [expr {$length + 5.29}]
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set xa [expr {$x + 0.74 + 0.83 * $segment - 0.125}]
        set xb [expr {$xa + 0.83 + 0.25}]
        if {$segment % 2 == 0} {
            rect metal1 $xa [expr {$y_plate + $height - 2.2}] $xb [expr {$y_plate + $height - 1.2}]
        } else {
            rect metal1 $xa [expr {$y_plate + 1.2}] $xb [expr {$y_plate + 2.2}]
        }
    }
    strap $first  $key [expr {$x + 0.74}] [expr {$y_plate + 1.5}]
    strap $second $key [expr {$x + 0.74 + 0.83 * ($segments - 1)}] [expr {$y_plate + 1.5}]
    return [list [expr {$x + 0.83 * $segments + 3.0}] [expr {$y_plate + $height}]]
}

# ---------------------------------------------------------------- tracks, trunks and ports
# Each track runs on metal2 over the straps that reach it; a net with a
# trunk joins it on metal3. A port is labelled on its trunk, else on the
# first of its tracks.
proc draw_tracks {} {
    global track_y track_extent trunk_x trunk_nets track_width trunk_width label_at
    foreach name [array names track_y] {
        lassign [split $name ,] key net
        if {![info exists track_extent($name)]} continue
        set xs [lsort -real $track_extent($name)]
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        if {[info exists trunk_x($net)]} {
            set x0 [expr {min($x0, $trunk_x($net))}]
            set x1 [expr {max($x1, $trunk_x($net))}]
            square via2 $trunk_x($net) $track_y($name) 0.32
            lappend trunk_span($net) $track_y($name)
        }
        set half [expr {$track_width / 2.0}]
        rect metal2 [expr {$x0 - 0.3}] [expr {$track_y($name) - $half}] [expr {$x1 + 0.3}] [expr {$track_y($name) + $half}]
        if {![info exists label_at($net)]} {
            set label_at($net) [list metal2 [expr {$x0 - 0.22}] $track_y($name)]
        }
    }
    foreach net $trunk_nets {
        set ys [lsort -real $trunk_span($net)]
        set half [expr {$trunk_width / 2.0}]
        rect metal3 [expr {$trunk_x($net) - $half}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$trunk_x($net) + $half}] [expr {[lindex $ys end] + 0.3}]
        set label_at($net) [list metal3 $trunk_x($net) [expr {[lindex $ys 0] + 0.5}]]
    }
}

proc label_ports {} {
    global ports label_at
    set index 0
    foreach net $ports {
        incr index
        lassign $label_at($net) layer x y
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c $layer
        port make $index
    }
}
