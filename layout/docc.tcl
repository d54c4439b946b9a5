# ============================================================================
# docc.tcl  --  Magic layout of the class-AB translinear DOCCII
# ============================================================================

drc off
load docc

# ---------------------------------------------------------------- devices
# name  type W    L    nf mult drain gate  source
# Every multi-finger or multiplied device is drawn as nf*mult units of W/nf.
set devices {
    MB1  p 16   2    1  10   ibias ibias vdda
    MB2  p 16   2    1  1    ncas  ibias vdda
    MB3  n 0.5  20   1  1    ncas  ncas  vss
    MB4  p 16   2    1  1    nca   ibias vdda
    MB5  n 2    8    1  1    ncd   ncd   vss
    MB6  p 1    14   1  1    pcas  pcas  vdda
    MB7  n 0.5  20   1  1    pcas  ncas  vss
    MB8  p 2    0.5  1  1    ncd   pcas  nca
    MSW1 n 1    0.5  1  1    ncd   hold  nc
    ML1  p 16   2    1  4    b     ibias vdda
    ML2  n 5    1    1  4    b     b     q
    ML3  n 5    1    1  4    q     q     r
    ML4  n 5    1    1  4    n1d   y     r
    ML5  n 5    1    1  2    vdda  b     n1d
    ML6  n 2    8    1  4    r     nc    vss
    ML7  p 7    0.5  1  4    a     a     q
    ML8  n 2    8    1  2    a     nc    vss
    MX1  n 5    1    1  12   dn    b     x
    MX2  p 7    0.5  1  20   s     a     x
    MT1  p 3    1    1  2    dn    g     vdda
    MT2  p 6    0.5  1  1    g     pcas  dn
    MT3  n 2    8    1  3    g     nc    vss
    MT4  p 16   2    1  3    dn    ibias vdda
    MU1  n 2    2    1  2    s     h     vss
    MU2  n 3    1    1  1    h     ncas  s
    MU3  p 16   2    1  3    hf    ibias vdda
    MU4  n 2    8    1  3    s     nc    vss
    MU5  p 2    0.5  1  1    h     pcas  hf
    MZ1  p 3    1    1  2    zpa   g     vdda
    MZ2  p 7    0.5  1  4    zp    pcas  zpa
    MZ3  n 7    1    1  2    zp    ncas  zpb
    MZ4  n 2    2    1  2    zpb   h     vss
    MI1  p 3    1    1  2    i1a   g     vdda
    MI2  p 7    0.5  1  4    d1    pcas  i1a
    MI3  n 7    1    1  2    d1    ncas  d1b
    MI4  n 2    2    1  2    d1b   d1    vss
    MJ1  n 2    2    1  2    i2b   h     vss
    MJ2  n 7    1    1  2    d2    ncas  i2b
    MJ3  p 7    0.5  1  4    d2    pcas  d2a
    MJ4  p 3    1    1  2    d2a   d2    vdda
    MN1  p 3    1    1  2    zna   d2    vdda
    MN2  p 7    0.5  1  4    zn    pcas  zna
    MN3  n 7    1    1  2    zn    ncas  znb
    MN4  n 2    2    1  2    znb   d1    vss
}
foreach {name type width length fingers mult drain gate source} $devices {
    set device($name) [list $type [expr {double($width) / $fingers}] $length $drain $gate $source]
    set wanted($name) [expr {$fingers * $mult}]
    set placed($name) 0
}

# ---------------------------------------------------------------- floorplan
# Bands from the bottom up. A band holds segments side by side, each in its
# own tap ring: n on vss, p in an N-well on vdda, pi in an N-well on its own
# body net, ni in an isolated p-well (deep N-well) on its own body net.
# A dash is a dummy tied to the body, of the size of its inner neighbour or
# of the device named after the dash.
# MU2 and MT3 sit in the first vss segment, beside the mirror gates that
# their drains set, because wiring on g and h costs phase margin in the core.
set bands {
    {{n  vss  {- ML6 MU4 ML8 ML6 MU4 MB5 MU4 ML6 ML8 ML6 -}}}
    {{pi x    {- MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 MX2 -}}
     {pi q    {- ML7 ML7 ML7 ML7 -}}
     {n  vss  {- MB3 MB7 - MSW1}}}
    {{ni x    {- MX1 MX1 MX1 MX1 MX1 MX1 MX1 MX1 MX1 MX1 MX1 MX1 -}}
     {ni q    {- ML2 ML2 ML2 ML2 -}}
     {ni r    {- ML3 ML4 ML3 ML4 ML4 ML3 ML4 ML3 -}}
     {ni n1d  {- ML5 ML5 -}}}
    {{n  vss  {- MU2 MU1 MZ4 MJ1 MJ1 MZ4 MU1 MT3 MT3 MT3 -MI4 MI4 MN4 MN4 MI4 -}}
     {n  vss  {-MZ3 MZ3 MI3 MJ2 MN3 MN3 MJ2 MI3 MZ3 -}}}
    {{p  vdda {- MT1 MZ1 MI1 MI1 MZ1 MT1 - MT2 MU5 -MJ4 MJ4 MN1 MN1 MJ4 -}}
     {p  vdda {- MZ2 MZ2 MI2 MI2 MJ3 MJ3 MN2 MN2 MN2 MN2 MJ3 MJ3 MI2 MI2 MZ2 MZ2 - MB8 MB6}}}
    {{p  vdda {- MB1 ML1 MB1 MT4 MB1 MU3 MB1 ML1 MB1 MT4 MB2 MB4 MU3 MB1 ML1 MB1 MU3 MB1 MT4 MB1 ML1 MB1 -}}}
}

# MIM units: CB1 and CB2 (16x16 each) as four 8 um squares in a
# common-centroid pair of rows, CF1 (45x45) as four 22.5 um squares.
# top net, bottom net, side
set capacitor(CB1) {b  y   8}
set capacitor(CB2) {a  y   8}
set capacitor(CF1) {nc vss 22.5}
set cap_rows {
    {CB1 CB2 CB1 CB2 CF1 CF1}
    {CB2 CB1 CB2 CB1 CF1 CF1}
}

# RF1 (0.35/1195) as 20 series segments of 59.75 um
set resistor_segments 20
set resistor_length   59.75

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

# ---------------------------------------------------------------- pass 1: placement and nets
set units {}
set rings {}
set channels {}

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

# nets of each channel
foreach unit $units {
    lassign $unit name type width length x band terminals
    lassign $terminals drain gate source
    channel_net "s$band" $drain
    channel_net "s$band" $source
    channel_net "g$band" $gate
    foreach net [lsort -unique $terminals] {
        lappend user_x($net) [expr {$x + $length / 2.0 + 0.475}]
    }
}
foreach item $rings {
    lassign $item kind body x0 x1 band
    channel_net "s$band" $body
    lappend user_x($body) $x0
    if {$kind eq "ni"} {channel_net "s$band" vdda}
}
set cap_band 0
foreach row $cap_rows {
    incr cap_band
    lappend channels "c$cap_band"
    foreach name $row {
        lassign $capacitor($name) top bottom
        channel_net "c$cap_band" $top
        channel_net "c$cap_band" $bottom
    }
}
channel_net "c$cap_band" nc
channel_net "c$cap_band" ncd

# trunks for nets met in more than one channel
# Supplies and the nets of the capacitor rows run in the spine on the left.
# Every other trunk stands over its own devices, which keeps the mirror
# gates and cascode drains short; metal3 is otherwise free there.
set ports {vdda vss hold ibias y x zp zn}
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

# ---------------------------------------------------------------- pass 2: vertical plan
# channel tracks, then the band, then its upper channel
proc lay_channel {key y} {
    global channel_nets track_y pitch channel_edge
    set y [expr {$y + $channel_edge}]
    foreach net [lsort $channel_nets($key)] {
        set track_y($key,$net) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + $channel_edge}]
}

set y 0.0
for {set band 1} {$band <= $band_index} {incr band} {
    lassign $band_size($band) height stack
    set y [lay_channel "g$band" $y]
    set base($band) [expr {$y + $stack + 0.5}]
    set y [expr {$base($band) + $height + $stack + 0.5}]
    set y [lay_channel "s$band" $y]
    set y [expr {$y + 1.0}]
}

# local trunks: the median of the users, moved aside by whole pitches
# until clear of every trunk already placed over the same rows
set placed_trunks {}
foreach net $local_nets {
    set ys {}
    foreach key $channel_count($net) {lappend ys $track_y($key,$net)}
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set xs [lsort -real $user_x($net)]
    set want [expr {$spine + [lindex $xs [expr {[llength $xs] / 2}]]}]
    set want [expr {round($want / 0.1) * 0.1}]
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        set candidate [expr {$want + $offset}]
        set clear 1
        foreach other $placed_trunks {
            lassign $other other_x other_low other_high
            if {abs($other_x - $candidate) < $trunk_pitch && $other_low <= $high + 1.0 && $low <= $other_high + 1.0} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    set trunk_x($net) $candidate
    lappend placed_trunks [list $candidate $low $high]
}

# ---------------------------------------------------------------- transistors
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

# ---------------------------------------------------------------- wells and tap rings
# A tap ring reaches its track through a local-interconnect tab on its left.
proc tap_tab {net key x y} {
    rect locali [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    square mcon [expr {$x - 0.55}] $y 0.26
    rect metal1 [expr {$x - 0.7}] [expr {$y - 0.2}] [expr {$x - 0.4}] [expr {$y + 0.2}]
    strap $net $key [expr {$x - 0.55}] $y
}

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

set cap_band 0
foreach row $cap_rows {
    incr cap_band
    set key "c$cap_band"
    set y [lay_channel $key $y]
    set y_plate [expr {$y + 3.0}]
    set x [expr {$spine + 2.0}]
    set top_edge 0.0
    foreach name $row {
        lassign $capacitor($name) top bottom side
        box values [format %.3fum $x] [format %.3fum $y_plate] [format %.3fum $x] [format %.3fum $y_plate]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_[incr serial] w $side l $side
        set x_top [expr {$x + 0.25 * $side}]
        rect metal4 [expr {$x_top - 0.5}] [expr {$y_plate - 2.4}] [expr {$x_top + 0.5}] [expr {$y_plate + 1.0}]
        square via3 $x_top [expr {$y_plate - 2.0}] 0.4
        cap_strap $top $key $x_top [expr {$y_plate - 1.8}]
        cap_strap $bottom $key [expr {$x + 0.75 * $side}] [expr {$y_plate + 0.5}]
        set x [expr {$x + $side + 1.86 + 2.0}]
        set top_edge [expr {max($top_edge, $y_plate + $side + 0.4)}]
    }
    set y [expr {$top_edge + 1.0}]
}

# ---------------------------------------------------------------- filter resistor
# Segments alternate top and bottom links; both ends come out at the bottom.
set x_resistor [expr {$x + 1.0}]
box values [format %.3fum $x_resistor] [format %.3fum $y_plate] [format %.3fum $x_resistor] [format %.3fum $y_plate]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RF1 w 0.35 l $resistor_length nx $resistor_segments
set resistor_height [expr {$resistor_length + 5.29}]
for {set segment 0} {$segment < $resistor_segments - 1} {incr segment} {
    set xa [expr {$x_resistor + 0.74 + 0.83 * $segment - 0.125}]
    set xb [expr {$xa + 0.83 + 0.25}]
    if {$segment % 2 == 0} {
        rect metal1 $xa [expr {$y_plate + $resistor_height - 2.2}] $xb [expr {$y_plate + $resistor_height - 1.2}]
    } else {
        rect metal1 $xa [expr {$y_plate + 1.2}] $xb [expr {$y_plate + 2.2}]
    }
}
strap nc  $key [expr {$x_resistor + 0.74}] [expr {$y_plate + 1.5}]
strap ncd $key [expr {$x_resistor + 0.74 + 0.83 * ($resistor_segments - 1)}] [expr {$y_plate + 1.5}]

# ---------------------------------------------------------------- tracks and trunks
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

# ---------------------------------------------------------------- ports
set index 0
foreach net $ports {
    incr index
    lassign $label_at($net) layer x y
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    port make $index
}

select top cell
puts "docc size: [box size]"
gds write $::env(GDS_OUT)
quit -noprompt
