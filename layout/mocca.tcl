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
# drawing rules and steps shared with the other block scripts
source [file join [file dirname [file normalize [info script]]] shared draw.tcl]
set trunk_space   3.2   ;# between local trunks, keeps their coupling low

# ---------------------------------------------------------------- pass 1: placement and nets
set units {}
set rings {}
set channels {}

set band_index [place_bands]
for {set band 1} {$band <= $band_index} {incr band} {
    set ordinal(g$band) [expr {2 * $band - 2}]
    set ordinal(s$band) [expr {2 * $band - 1}]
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
plan_trunks

# local trunks: the median of the users, moved aside by whole pitches
# until clear of every trunk already placed over the same channels
foreach net $local_nets {
    set ranks {}
    foreach key $channel_count($net) {lappend ranks $ordinal($key)}
    set ranks [lsort -integer $ranks]
    set low [lindex $ranks 0]
    set high [lindex $ranks end]
    set trunk_x($net) [local_trunk_x $net $low $high $trunk_space 0.0]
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

set y [stack_bands $band_index]

# ---------------------------------------------------------------- transistors, wells and tap rings
draw_units
draw_rings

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

# ---------------------------------------------------------------- tracks, trunks and ports
draw_tracks
label_ports

select top cell
puts "mocca size: [box size]"
gds write $::env(GDS_OUT)
quit -noprompt
