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
# first net, second net, segments, segment length
set resistor(RF1) {nc ncd 20 59.75}

# ---------------------------------------------------------------- rules
# drawing rules and steps shared with the other block scripts
source [file join [file dirname [file normalize [info script]]] shared draw.tcl]

# ---------------------------------------------------------------- pass 1: placement and nets
set units {}
set rings {}
set channels {}

set band_index [place_bands]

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
plan_trunks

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

set y [stack_bands $band_index]

# local trunks: the median of the users, moved aside by whole pitches
# until clear of every trunk already placed over the same rows
foreach net $local_nets {
    set ys {}
    foreach key $channel_count($net) {lappend ys $track_y($key,$net)}
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set trunk_x($net) [local_trunk_x $net $low $high $trunk_pitch 1.0]
}

# ---------------------------------------------------------------- transistors, wells and tap rings
draw_units
draw_rings

# ---------------------------------------------------------------- capacitors and filter resistor
# The filter resistor follows the last MIM of the last row.
set cap_band 0
foreach row $cap_rows {
    incr cap_band
    set key "c$cap_band"
    set y [lay_channel $key $y]
    set y_plate [expr {$y + 3.0}]
    set x [expr {$spine + 2.0}]
    set top_edge 0.0
    foreach name $row {
        lassign [place_capacitor $name $key $x $y_plate] x top
        set top_edge [expr {max($top_edge, $top)}]
    }
    set y [expr {$top_edge + 1.0}]
}
place_resistor RF1 $key [expr {$x + 1.0}] $y_plate

# ---------------------------------------------------------------- tracks, trunks and ports
draw_tracks
label_ports

select top cell
puts "docc size: [box size]"
gds write $::env(GDS_OUT)
quit -noprompt
