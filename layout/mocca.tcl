# ============================================================================
# mocca.tcl  --  Magic layout of the translinear MO-CCCA
# ============================================================================

drc off
load mocca

# ---------------------------------------------------------------- widths
# Total width of each device in um; fingers and units split it below.
# The K-setting pairs are D1 against X1 and Pf against Y1.
array set total_width {
    D1    3
    X1    2.955
    Pf    3
    Y1    2.955
    D1r   3
    X1r   2.955
    Pfr   3
    Y1r   2.955
    No5   2.955
    Po5   2.955
    Dn    2.8
    No1   2.8
    No2   2.8
    No3   2.8
    No4   2.8
    Pp    2
    Po1   2
    Po2   2
    Po3   2
    Po4   2
    Dnc   8
    Noc1  8
    Noc2  8
    Noc3  8
    Noc4  8
    Noc5  8
    Ppc   16
    Poc1  16
    Poc2  16
    Poc3  16
    Poc4  16
    Poc5  16
    D1c   3
    X1c   3
    D1rc  3
    Y1c   3
    Mn    14
    Mp    28
    N3    7.3684
    P2    14.7368
    N2    10
    N1    5
    Ns    10
    Nf    20
    Nbx   4
    Pby   8
    Pa    6
    Pac   6
    Pb    6
    Pbc   6
    Pnr   6
    Pnrc  6
    Pnb   6
    Pnbc  6
    Pvn   6
    Pvnc  6
    Pc    6
    Pq    6
    Pqc   10
    Pra   6
    Prac  6
    Prb   6
    Prbc  6
    Plx   6
    Pvp   1
    Nrc   3
    Nr    3
    Nbc   3
    Nb    3
    Nvn   1
    Nvpc  3
    Nvp   3
    Nsu   1
    Nsa   3
    Nsrc  3
    Nsr   3
    Ngpc  3
    Ngp   3
    Nrac  3
    Nra   3
    Nrbc  3
    Nrb   3
    Nly   3
    Phi   1
    Nhi   1
    Sfa   1
    Sfn   1
    Sfx   1
    Sfy   1
}

# ---------------------------------------------------------------- devices
# name  type L    nf mult drain  gate   source
# Every multi-finger or multiplied device is drawn as nf*mult units of W/nf.
set devices {
    Phi  p 0.5  1  1    holdb  hold   vdda
    Nhi  n 0.5  1  1    holdb  hold   vss
    Pa   p 8    1  2    pa_k   ia     vdda
    Pac  p 1    1  2    ia     vcp    pa_k
    Pb   p 8    1  2    pb_k   ib     vdda
    Pbc  p 1    1  2    ib     vcp    pb_k
    Sfa  p 0.5  1  1    iaf    holdb  ia
    Pnr  p 8    1  2    pnr_k  ia     vdda
    Pnrc p 1    1  2    nr     vcp    pnr_k
    Nrc  n 1    1  2    nr     vcn    nr_k
    Nr   n 8    1  2    nr_k   nr     vss
    Sfn  n 0.5  1  1    nref   hold   nr
    Pnb  p 8    1  1    pnb_k  ib     vdda
    Pnbc p 1    1  1    nb     vcp    pnb_k
    Nbc  n 1    1  1    nb     vcn    nb_k
    Nb   n 8    1  1    nb_k   nb     vss
    Pvn  p 8    1  1    pvn_k  ia     vdda
    Pvnc p 1    1  1    vcn    vss    pvn_k
    Nvn  n 16   1  1    vcn    vcn    vss
    Pvp  p 7    1  1    vcp    vcp    vdda
    Nvpc n 1    1  1    vcp    vcn    nvp_k
    Nvp  n 8    1  1    nvp_k  nr     vss
    Nsu  n 20   1  1    vcp    vcn    vss
    Pc   p 8    1  4    b      iaf    vdda
    N3   n 0.5  1  1    b      b      q
    Pq   p 8    1  30   pq_k   iaf    vdda
    Pqc  p 0.5  2  1    q      vcp    pq_k
    P2   p 0.5  2  1    a      a      q
    Nsa  n 8    1  4    a      nref   vss
    N2   n 0.5  2  1    q      q      r
    N1   n 0.5  1  1    vdda   vcm    r
    Ns   n 0.5  2  5    q      in     r
    Nsrc n 1    1  31   r      vcn    nsr_k
    Nsr  n 8    1  31   nsr_k  nref   vss
    Mn   n 0.5  2  1    dn     b      in
    Mp   p 0.5  4  1    g1     a      in
    D1c  n 0.5  1  3    g1     vcn    d1_k
    D1   n 1    1  3    d1_k   g1     vss
    X1c  n 0.5  1  5    gpp    vcn    x1_k
    X1   n 1    1  5    x1_k   g1     vss
    Ppc  p 0.5  2  1    gpp    vcp    pp_k
    Pp   p 0.5  1  1    pp_k   gpp    vdda
    Pf   p 1    1  3    dn     gp     vdda
    Nf   n 1    4  1    vdda   dn     gp
    Ngpc n 1    1  6    gp     vcn    ngp_k
    Ngp  n 8    1  6    ngp_k  nref   vss
    Y1   p 1    1  5    y1_k   gp     vdda
    Y1c  p 0.5  1  5    gnn    vcp    y1_k
    Dnc  n 0.5  1  1    gnn    vcn    dn_k
    Dn   n 2    1  1    dn_k   gnn    vss
    Pra  p 8    1  1    pra_k  iaf    vdda
    Prac p 1    1  1    g1r    vcp    pra_k
    D1rc n 0.5  1  3    g1r    vcn    d1r_k
    D1r  n 1    1  3    d1r_k  g1r    vss
    Prb  p 8    1  1    prb_k  ib     vdda
    Prbc p 1    1  1    xr     vcp    prb_k
    X1r  n 1    1  5    xr     g1r    vss
    Plx  p 8    1  2    lx     iaf    vdda
    Nbx  n 1    1  1    lx     xr     vbx
    Sfx  n 0.5  1  1    vbxf   hold   vbx
    Nrac n 1    1  1    gpr    vcn    nra_k
    Nra  n 8    1  1    nra_k  nref   vss
    Pfr  p 1    1  3    gpr    gpr    vdda
    Nrbc n 1    1  1    yr     vcn    nrb_k
    Nrb  n 8    1  1    nrb_k  nb     vss
    Y1r  p 1    1  5    yr     gpr    vdda
    Nly  n 8    1  2    ly     nref   vss
    Pby  p 1    1  1    ly     yr     vby
    Sfy  p 0.5  1  1    vbyf   holdb  vby
    Po1  p 0.5  1  1    po1    gpp    vdda
    Poc1 p 0.5  2  1    o1     vcp    po1
    Noc1 n 0.5  1  1    o1     vcn    no1
    No1  n 2    1  1    no1    gnn    vss
    Po2  p 0.5  1  1    po2    gpp    vdda
    Poc2 p 0.5  2  1    o2     vcp    po2
    Noc2 n 0.5  1  1    o2     vcn    no2
    No2  n 2    1  1    no2    gnn    vss
    Po3  p 0.5  1  1    po3    gpp    vdda
    Poc3 p 0.5  2  1    o3     vcp    po3
    Noc3 n 0.5  1  1    o3     vcn    no3
    No3  n 2    1  1    no3    gnn    vss
    Po4  p 0.5  1  1    po4    gpp    vdda
    Poc4 p 0.5  2  1    o4     vcp    po4
    Noc4 n 0.5  1  1    o4     vcn    no4
    No4  n 2    1  1    no4    gnn    vss
    Po5  p 1    1  5    po5    gp     vdda
    Poc5 p 0.5  2  1    o5     vcp    po5
    Noc5 n 0.5  1  1    o5     vcn    no5
    No5  n 1    1  5    no5    g1     vss
}
foreach {name type length fingers mult drain gate source} $devices {
    set unit_width [expr {round($total_width($name) / $fingers / 0.005) * 0.005}]
    set device($name) [list $type $unit_width $length $drain $gate $source]
    set wanted($name) [expr {$fingers * $mult}]
    set placed($name) 0
}

# ---------------------------------------------------------------- floorplan
# Bands from the bottom up. A band holds segments side by side, each in its
# own tap ring: n on vss, p in an N-well on vdda, pi in an N-well on its own
# body net, ni in an isolated p-well (deep N-well) on its own body net.
# A dash is a dummy tied to the body, of the size of its inner neighbour or
# of the device named after the dash. The long sinks on nref and the ia and
# ib sources fill two rows each, interleaved around their reference units.
# The input core (Ns, N3, P2, Pqc, Pc, Nsa, Mn, Mp) shares the third band
# with D1 and X1 to keep q, a, b, in and g1 short, because their wiring
# capacitance sets the phase margin of the filter loop. N3 and P2 sit in the
# wells of Mn and Mp on in, so no well hangs on q.
set bands {
    {{n  vss  {- Nsr Nsr Nsr Nsr Nsr Nsr Nsr Nsr Nr Nb Nra Nsr Nsr Nsr Nsr Nly Nsr Nsr Nsr Nsr -}}
     {n  vss  {- Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nrc Nbc Nrac Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc -}}}
    {{n  vss  {- Nsr Nsr Nsr Nsr Nly Nsr Nsr Nsr Nsr Nvp Nrb Nr Nsr Nsr Nsr Nsr Nsr Nsr Nsr -}}
     {n  vss  {- Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nrc Nvpc Nrbc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc Nsrc -}}}
    {{ni r    {- Ns Ns N2 Ns Ns Ns N1 Ns Ns Ns N2 Ns Ns -}}
     {p  vdda {- Pqc Pqc Pc Pc Pc Pc -}}
     {n  vss  {- Nsa Nsa Nsa Nsa -}}
     {ni in   {- Mn N3 Mn -}}
     {pi in   {- Mp Mp P2 P2 Mp Mp -}}
     {n  vss  {- D1r D1 D1r D1 D1r D1 -}}
     {ni vbxf {- X1 No5 No5 X1 X1 No5 No5 X1 X1 No5 -}}
     {ni gp   {- Nf Nf Nf Nf -}}
     {n  vss  {- Ngpc Ngp Ngpc Ngp Ngpc Ngp Ngp Ngpc Ngp Ngpc Ngp Ngpc -}}
     {ni vbx  {- X1r X1r X1r X1r X1r -}}}
    {{n  vss  {Nvn Nsu Nbx Sfx Sfn Nhi}}
     {p  vdda {- Y1c Y1c Y1c Y1c Y1c -}}
     {n  vss  {- No1 No3 Dn No4 No2 -}}
     {n  vss  {- Noc1 Noc3 Dnc Noc5 Noc4 Noc2 -}}
     {p  vdda {- Poc1 Poc2 Poc3 Poc4 Poc5 Ppc Ppc Poc5 Poc4 Poc3 Poc2 Poc1 -}}
     {p  vdda {- Po1 Po3 Pp Po4 Po2 -}}
     {n  vss  {- X1c X1c D1c D1c D1c D1rc D1rc D1rc X1c X1c X1c -}}
     {p  vdda {Pvp Phi Sfa Sfy Pby}}}
    {{p  vdda {- Pf Pfr Pf Pfr Pf Pfr -}}
     {pi vbyf {- Y1 Po5 Po5 Y1 Y1 Po5 Po5 Y1 Y1 Po5 -}}
     {pi vby  {- Y1r Y1r Y1r Y1r Y1r -}}
     {p  vdda {- Pac Pac Pbc Pbc Pnrc Pnrc Pnbc Pvnc Prac Prbc -}}}
    {{p  vdda {- Pq Pq Pq Pq Pq Pq Pnr Pq Pq Pa Pra Pb Pq Plx Pq Pnb Pq Pq Pq Pq Pq Pq -}}}
    {{p  vdda {- Pq Pq Pq Pq Pq Pvn Pq Plx Pq Pb Prb Pa Pq Pq Pnr Pq Pq Pq Pq Pq -}}}
}

# MIM units: the 35x35 filter capacitors as four 17.5 um squares and Cr
# (39x39) as four 19.5 um squares, the 30x30 loop capacitors whole.
# top net, bottom net, side
set capacitor(Cfa) {iaf  vdda 17.5}
set capacitor(Cfn) {nref vss  17.5}
set capacitor(Cfx) {vbxf vss  17.5}
set capacitor(Cfy) {vbyf vdda 17.5}
set capacitor(Cr)  {r    vss  19.5}
set capacitor(Ccx) {xr   vss  30}
set capacitor(Ccy) {yr   vdda 30}

# Poly resistors as series segments; an even count brings both ends out at
# the bottom.
# end, end, segments, length
set resistor(Rfa) {iaf  ia   32 50}
set resistor(Rfn) {nref nr   32 50}
set resistor(Rfx) {vbxf vbx  32 50}
set resistor(Rfy) {vbyf vby  32 50}
set resistor(Rbx) {vss  vbx  2  55}
set resistor(Rby) {vdda vby  2  55}

# The loop capacitors share the tall resistor row.
set passive_rows {
    {Cfa Cfn Cfx Cfy Cfa Cfn Cfx Cfy Cr Cr}
    {Cfy Cfx Cfn Cfa Cfy Cfx Cfn Cfa Cr Cr}
    {Rfa Rfn Rfx Rfy Rbx Rby Ccx Ccy}
}

# ---------------------------------------------------------------- rules
set pitch         1.2   ;# routing track pitch in a channel
set track_width   0.36
set trunk_pitch   1.6
set trunk_space   3.2   ;# between local trunks, keeps their coupling low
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
    set ordinal(g$band_index) [expr {2 * $band_index - 2}]
    set ordinal(s$band_index) [expr {2 * $band_index - 1}]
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

# nets of each channel, and where their straps land
proc reach {key net x} {
    global reach_x
    channel_net $key $net
    lappend reach_x($key,$net) $x
}

foreach unit $units {
    lassign $unit name type width length x band terminals
    lassign $terminals drain gate source
    reach "s$band" $drain [expr {$x + $length + 0.62}]
    reach "s$band" $source [expr {$x + 0.33}]
    reach "g$band" $gate [expr {$x + $length / 2.0 + 0.475}]
    foreach net [lsort -unique $terminals] {
        lappend user_x($net) [expr {$x + $length / 2.0 + 0.475}]
    }
}
foreach item $rings {
    lassign $item kind body x0 x1 band
    set x_ring [expr {$x0 - $tap_margin - $tap_width}]
    reach "s$band" $body [expr {$x_ring - 0.55}]
    lappend user_x($body) $x0
    if {$kind eq "ni"} {
        reach "s$band" vdda [expr {$x_ring - $well_gap - $well_ring + 0.4}]
    }
}
set row_index 0
foreach row $passive_rows {
    incr row_index
    lappend channels "c$row_index"
    foreach name $row {
        if {[info exists capacitor($name)]} {
            lassign $capacitor($name) first second
        } else {
            lassign $resistor($name) first second
        }
        channel_net "c$row_index" $first
        channel_net "c$row_index" $second
    }
}

# trunks for nets met in more than one channel
# Supplies and the nets of the capacitor and resistor rows run in the spine
# on the left.
# Every other trunk stands over its own devices, which keeps the mirror
# gates and cascode drains short; metal3 is otherwise free there.
set ports {vdda vss hold vcm ia ib in o1 o2 o3 o4 o5}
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

# local trunks: the median of the users, moved aside by whole pitches
# until clear of every trunk already placed over the same channels
set placed_trunks {}
foreach net $local_nets {
    set ranks {}
    foreach key $channel_count($net) {lappend ranks $ordinal($key)}
    set ranks [lsort -integer $ranks]
    set low [lindex $ranks 0]
    set high [lindex $ranks end]
    set xs [lsort -real $user_x($net)]
    set want [expr {$spine + [lindex $xs [expr {[llength $xs] / 2}]]}]
    set want [expr {round($want / 0.1) * 0.1}]
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        set candidate [expr {$want + $offset}]
        set clear 1
        foreach other $placed_trunks {
            lassign $other other_x other_low other_high
            if {abs($other_x - $candidate) < $trunk_space && $other_low <= $high && $low <= $other_high} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    set trunk_x($net) $candidate
    lappend placed_trunks [list $candidate $low $high]
}

# tracks: nets of a band channel share a track where their spans leave
# 1 um free (left-edge packing); capacitor and resistor channels keep one
# track for each net
foreach key $channels {
    if {[string index $key 0] eq "c"} {
        set track 0
        foreach net [lsort $channel_nets($key)] {
            set track_index($key,$net) $track
            incr track
        }
        set track_count($key) $track
        continue
    }
    set spans {}
    foreach net $channel_nets($key) {
        set xs {}
        foreach x $reach_x($key,$net) {lappend xs [expr {$x + $spine}]}
        if {[info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.0 > $low} {incr track}
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        set track_index($key,$net) $track
    }
    set track_count($key) [llength $ends]
}

# ---------------------------------------------------------------- pass 2: vertical plan
# channel tracks, then the band, then its upper channel
proc lay_channel {key y} {
    global track_index track_count track_y pitch channel_edge
    set y [expr {$y + $channel_edge}]
    foreach name [array names track_index $key,*] {
        set track_y($name) [expr {$y + $track_index($name) * $pitch}]
    }
    return [expr {$y + ($track_count($key) - 1) * $pitch + $channel_edge}]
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
# Segments alternate top and bottom links.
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

# ---------------------------------------------------------------- passive rows
set row_index 0
foreach row $passive_rows {
    set key "c[incr row_index]"
    set y [lay_channel $key $y]
    set y_plate [expr {$y + 3.0}]
    set x [expr {$spine + 2.0}]
    set top_edge 0.0
    foreach name $row {
        if {[info exists capacitor($name)]} {
            lassign [place_capacitor $name $key $x $y_plate] x top
        } else {
            lassign [place_resistor $name $key $x $y_plate] x top
        }
        set top_edge [expr {max($top_edge, $top)}]
    }
    set y [expr {$top_edge + 1.0}]
}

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
puts "mocca size: [box size]"
gds write $::env(GDS_OUT)
quit -noprompt
