# ------------------------------------------------------------------------------
# layout/hoycs_core.tcl
# Draws the write column and the window generator
# ------------------------------------------------------------------------------

units microns
file mkdir build/layout

# ------------------------------------------------------------------------------
# Write column
# ------------------------------------------------------------------------------

# Grid and pitches
set wc_grid      0.005
set wc_pitch     0.50
set wc_tpitch    0.45
set wc_rowgap    0.25
set wc_pad       0.64

# Bay columns from the bay's left edge: mirrored PMOS, VDD, PMOS, mirrored
# NMOS, VSS, NMOS. The bays sit side by side after the D track, and the
# bitline devices follow the last bay.
set wc_left      0.90
set wc_bays      2
set wc_baypitch  7.60
set wc_plx       0.80
set wc_vddx      1.80
set wc_px        2.80
set wc_nwellx    3.65
set wc_nlx       4.50
set wc_vssx      5.50
set wc_nx        6.50

# Bitline device columns from the last NMOS column, mirrored about the
# bitline pair, and the height and spacing of their NWell blocks, whose GDS
# carries nBuLay
set wc_sidevdd   1.40
set wc_colvdd    0.85
set wc_colgap    0.80
set wc_blsep     1.20
set wc_wellmin   2.40
set wc_wellspace 1.60

# Supply rails: name, centre from the cell edge, width
set wc_bottom {
    VSS   0.30  0.40
    VDD   1.40  0.40
}
set wc_top {
    VSS   0.30  0.40
    VDD   1.40  0.40
}

# Control rails, row margins and the height a row is planned with
set wc_railpitch 1.20
set wc_railgap   0.50
set wc_rowstart  1.95
set wc_rowend    1.95
set wc_rowplan   3.00

# Rows from the bottom. A device is pos name kind w l outer inner gate, with
# pos PLk or NLk (bay k, left of its supply strip, mirrored), Pk or Nk (right
# of it), L or R (WBL or WBLB side) and S (between the bitlines). RAIL places
# control rails across the cell at that height.
set wc_rows {
    {RAIL WEN DWEN}
    {
        {P1  XMP3  p 0.22 0.13 VDD   d1    D}
        {NL1 XMN3  n 0.15 0.13 VSS   d2    D}
        {N1  XMN4  n 0.15 0.13 d2    dlb   wenb}
        {PL2 XMP7  p 0.15 0.13 d3    dlb   wenb}
        {P2  XMP4  p 0.22 0.13 d1    dlb   WEN}
        {NL2 XMN7  n 0.15 0.13 dlb   d4    WEN}
    }
    {
        {P1  XMP15 p 0.60 0.13 r2    rel   wenb}
        {NL1 XMN15 n 0.15 0.13 VSS   rel   wenb}
        {N1  XMN1  n 0.15 0.13 VSS   wenb  WEN}
        {PL2 XMP1  p 0.22 0.13 VDD   wenb  WEN}
        {P2  XMP6  p 0.15 0.26 VDD   d3    dl}
        {NL2 XMN6  n 0.15 0.26 VSS   d4    dl}
        {L   XMN9  n 0.15 0.13 x     WBL   dlb}
        {R   XMN8  n 0.15 0.13 x     WBLB  dl}
    }
    {
        {PL1 XMP14 p 0.60 0.13 r2    r1    DWEN}
        {P1  XMP16 p 0.15 0.13 VDD   dwb   DWEN}
        {NL1 XMN16 n 0.22 0.13 w1    dwb   DWEN}
        {N1  XMN17 n 0.22 0.13 w1    w2    WEN}
        {PL2 XMP17 p 0.15 0.13 VDD   dwb   WEN}
        {P2  XMP5  p 0.22 0.13 VDD   dl    dlb}
        {N2  XMN5  n 0.15 0.13 VSS   dl    dlb}
        {L   XMP9  p 0.15 0.13 x     WBL   dl}
        {R   XMP8  p 0.15 0.13 x     WBLB  dlb}
    }
    {
        {PL1 XMP13 p 0.60 0.13 VDD   r1    flipb}
        {NL1 XMN13 n 0.15 0.13 VSS   rel   flipb}
        {N1  XMN14 n 0.15 0.13 VSS   rel   DWEN}
        {PL2 XMP31 p 0.30 0.13 p2    p1    DWEN}
        {P2  XMP32 p 0.30 0.13 p2    pre   WEN}
        {NL2 XMN31 n 0.15 0.13 VSS   pre   DWEN}
        {N2  XMN32 n 0.15 0.13 VSS   pre   WEN}
    }
    {
        {PL1 XMP12 p 0.22 0.13 VDD   f2    rel}
        {P1  XMP11 p 0.22 0.13 f2    flipb x}
        {NL1 XMN12 n 0.22 0.13 VSS   f1    rel}
        {N1  XMN11 n 0.22 0.13 VSS   f1    x}
        {P2  XMP33 p 0.30 0.13 VDD   preb  pre}
        {NL2 XMN33 n 0.15 0.13 VSS   preb  pre}
        {L   XMP34 p 0.40 0.13 VDD   WBL   preb}
        {R   XMP35 p 0.40 0.13 VDD   WBLB  preb}
    }
    {
        {P1  XMP10 p 0.15 0.13 VDD   flipb CSEN}
        {NL1 XMN10 n 0.22 0.13 f1    flipb CSEN}
        {N1  XMN30 n 0.15 0.13 VSS   pre   CSEN}
        {PL2 XMP30 p 0.30 0.13 VDD   p1    CSEN}
        {P2  XMPH  p 1.20 0.13 VDD   hd    rel}
        {L   XMP28 p 0.80 0.13 hd    WBL   qb}
        {R   XMP29 p 0.80 0.13 hd    WBLB  q}
    }
    {RAIL CSEN}
    {
        {P1  XMP2  p 0.15 0.13 VDD   csenb CSEN}
        {NL1 XMN2  n 0.15 0.13 VSS   csenb CSEN}
        {N1  XMN18 n 0.22 0.13 VSS   w2    csenb}
        {PL2 XMP24 p 0.22 0.13 qb    q1    ft}
        {P2  XMP26 p 0.15 0.26 VDD   q3    q}
        {NL2 XMN27 n 0.15 0.13 q4    qb    ft}
        {N2  XMN26 n 0.15 0.26 VSS   q4    q}
    }
    {
        {PL1 XMP20 p 0.45 0.13 VDD   w4    dwb}
        {P1  XMP18 p 0.15 0.13 VDD   dwb   csenb}
        {NL1 XMN21 n 0.15 0.13 VSS   w3    dwb}
        {N1  XMN20 n 0.15 0.13 w3    ft    csenb}
        {PL2 XMP23 p 0.22 0.13 VDD   q1    dl}
        {P2  XMP27 p 0.15 0.13 q3    qb    ftb}
        {NL2 XMN24 n 0.15 0.13 q2    qb    ftb}
        {N2  XMN23 n 0.15 0.13 VSS   q2    dl}
        {S   XMP40 p 2.00 0.13 WBL   WBLB  swgb}
    }
    {
        {P1  XMP21 p 0.45 0.13 w4    ft    rel}
        {NL1 XMN19 n 0.30 0.13 VSS   ft    rel}
        {N1  XMN22 n 0.15 0.13 VSS   ftb   ft}
        {PL2 XMP22 p 0.15 0.13 VDD   ftb   ft}
        {P2  XMP39 p 0.30 0.13 VDD   swgb  SWG}
        {NL2 XMN39 n 0.30 0.13 VSS   swgb  SWG}
        {S   XMN40 n 2.00 0.13 WBL   WBLB  SWG}
    }
    {
        {PL1 XMP19 p 0.45 0.13 VDD   w4    csenb}
        {P1  XMP36 p 0.80 0.13 VDD   s1    csenb}
        {NL1 XMN36 n 0.15 0.13 VSS   SWG   csenb}
        {N1  XMN38 n 0.15 0.13 VSS   SWG   ft}
        {PL2 XMP38 p 0.80 0.13 s2    SWG   ft}
        {NL2 XMNF  n 0.80 0.13 VSS   fd    ft}
        {L   XMN28 n 0.50 0.13 fd    WBL   qb}
        {R   XMN29 n 0.50 0.13 fd    WBLB  q}
    }
    {
        {N1  XMN37 n 0.15 0.13 VSS   SWG   IWEN}
        {PL2 XMP37 p 0.80 0.13 s2    s1    IWEN}
        {P2  XMP25 p 0.22 0.13 VDD   q     qb}
        {NL2 XMN25 n 0.15 0.13 VSS   q     qb}
    }
    {RAIL IWEN}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc wc_snap {value} {
    return [format %.3fum [expr {round($value / $::wc_grid) * $::wc_grid}]]
}

proc wc_round {value} {
    return [expr {round($value / $::wc_grid) * $::wc_grid}]
}

proc wc_paint {layer x1 y1 x2 y2} {
    box [wc_snap $x1] [wc_snap $y1] [wc_snap $x2] [wc_snap $y2]
    paint $layer
}

proc wc_label {name layer x1 y1 x2 y2} {
    wc_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Device outline relative to the generator origin
proc wc_probe {kind w l} {
    global wc_shape
    set key $kind/$w/$l
    if {[info exists wc_shape($key)]} {return $wc_shape($key)}
    load [wc_devcell $kind $w $l]
    box 0 0 0 0
    sg13g2::sg13_lv_${kind}mos_draw [wc_params $kind $w $l]
    box -5um -5um 5um 5um
    set shape [dict create]
    foreach {item layer} [list diffc ${kind}diffc gate polycont chan ${kind}mos \
            diff ${kind}diff poly poly] {
        select clear
        select area $layer
        dict set shape $item [select bbox]
    }
    select clear
    set wc_shape($key) $shape
    return $shape
}

proc wc_devcell {kind w l} {
    return [string map {. p} hoycs_wrcol_${kind}mos_w${w}_l${l}]
}

proc wc_params {kind w l} {
    return [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l m 1 nf 1 topc 1 botc 0 guard 0 doports 0 \
             viasrc 0 viadrn 0 viagate 0]]
}

# Terminal geometry of a device with its channel centred on (x, y)
proc wc_terminals {kind w l x y} {
    set shape [wc_probe $kind $w $l]
    lassign [dict get $shape chan] cx1 cy1 cx2 cy2
    set ox [wc_round [expr {$x - ($cx1 + $cx2) / 2.0}]]
    set oy [wc_round [expr {$y - ($cy1 + $cy2) / 2.0}]]
    lassign [dict get $shape diffc] dx1 dy1 dx2 dy2
    lassign [dict get $shape gate] gx1 gy1 gx2 gy2
    return [dict create \
        ox     $ox \
        oy     $oy \
        left   [expr {$ox + $dx1 + 0.08}] \
        right  [expr {$ox + $dx2 - 0.08}] \
        cbot   [expr {$oy + $dy1}] \
        ctop   [expr {$oy + $dy2}] \
        gy     [expr {$oy + ($gy1 + $gy2) / 2.0}]]
}

# Device with its channel centred on (x, y); returns terminal geometry.
# The kit's generators draw at the origin of the edit cell, so each size is
# drawn once in its own cell and placed as an instance.
proc wc_device {kind w l x y} {
    set term [wc_terminals $kind $w $l $x $y]
    set ox [dict get $term ox]
    set oy [dict get $term oy]
    box [wc_snap $ox] [wc_snap $oy] [wc_snap $ox] [wc_snap $oy]
    getcell [wc_devcell $kind $w $l] child 0 0
    return $term
}

# Terminals of one placed entry as {net x side pad term}, side diff or gate
proc wc_pins {entry y} {
    lassign $entry spec x rail role
    lassign $spec name kind w l outer inner gate
    set term [wc_terminals $kind $w $l $x $y]
    set left [dict get $term left]
    set right [dict get $term right]
    if {$role in {wblb mirror}} {
        set diff [list $outer $right outer $inner $left inner]
    } else {
        set diff [list $outer $left outer $inner $right inner]
    }
    set pad [dict get {logic right mirror right wbl left wblb right switch upright} $role]
    set pins {}
    foreach {net xt which} $diff {
        lappend pins [list $net $xt diff $pad $which]
    }
    lappend pins [list $gate [expr {($left + $right) / 2.0}] gate $pad gate]
    return $pins
}

# Metal1 bridges of a row as {index1 index2 term}. A PMOS right of its VDD
# strip faces the next NMOS column with no strip between them, and so does
# an NMOS right of its VSS strip with the next bay's mirrored PMOS. Facing
# drains of one net are joined at the contacts and gates of one net at the
# gate contacts, which leaves one stack for the pair.
proc wc_bridges {entries} {
    set bays $::wc_bays
    set pairs {}
    for {set k 1} {$k <= $bays} {incr k} {
        lappend pairs P$k NL$k
        if {$k < $bays} {lappend pairs N$k PL[expr {$k + 1}]}
    }
    set index [dict create]
    set i 0
    foreach entry $entries {
        dict set index [lindex $entry 4] $i
        incr i
    }
    set bridges {}
    foreach {left right} $pairs {
        if {![dict exists $index $left] || ![dict exists $index $right]} continue
        set a [dict get $index $left]
        set b [dict get $index $right]
        lassign [lindex $entries $a 0] name1 kind1 w1 l1 outer1 inner1 gate1
        lassign [lindex $entries $b 0] name2 kind2 w2 l2 outer2 inner2 gate2
        if {$inner1 eq $inner2 && $inner1 ni {VDD VSS}} {lappend bridges [list $a $b inner]}
        set gy1 [dict get [wc_terminals $kind1 $w1 $l1 0 0] gy]
        set gy2 [dict get [wc_terminals $kind2 $w2 $l2 0 0] gy]
        if {$gate1 eq $gate2 && abs($gy1 - $gy2) < 0.001} {lappend bridges [list $a $b gate]}
    }
    return $bridges
}

# Terminals of a row as {net x side pad index term bridged}, with the right
# terminal of each bridge left out
proc wc_rowpins {entries y} {
    set bridges [wc_bridges $entries]
    set dropped {}
    set kept {}
    foreach bridge $bridges {
        lassign $bridge a b which
        lappend dropped "$b $which"
        lappend kept "$a $which"
    }
    set pins {}
    set i 0
    foreach entry $entries {
        foreach pin [wc_pins $entry $y] {
            lassign $pin net xt side pad which
            if {"$i $which" in $dropped} continue
            lappend pins [list $net $xt $side $pad $i $which [expr {"$i $which" in $kept}]]
        }
        incr i
    }
    return $pins
}

# Metal3 line over the via stacks at xs. A line that ends on the switch runs
# on past WBLB, so both bitlines see the same crossings.
proc wc_extent {xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    if {$x2 > $::wc_wbl && $x2 < $::wc_wblb} {set x2 [expr {$::wc_wblb + 0.35}]}
    set short [expr {0.75 - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2.0}]
        set x2 [expr {$x2 + $short / 2.0}]
    }
    return [list $x1 $x2]
}

# Via stack from a Metal1 strip to a Metal3 line, its Metal2 pad running
# right, left or upright (between the bitlines)
proc wc_stack {x y pad} {
    wc_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    switch $pad {
        right   {wc_paint metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + $::wc_pad}] [expr {$y + 0.1}]}
        left    {wc_paint metal2 [expr {$x - $::wc_pad}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]}
        upright {wc_paint metal2 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]}
    }
}

proc wc_padspan {x pad} {
    switch $pad {
        right   {return [list [expr {$x - 0.145}] [expr {$x + $::wc_pad}]]}
        left    {return [list [expr {$x - $::wc_pad}] [expr {$x + 0.145}]]}
        upright {return [list [expr {$x - 0.145}] [expr {$x + 0.145}]]}
    }
}

# Metal1 strip over a contact span and a via, grown away from the gate
proc wc_strip {x c1 c2 y up} {
    set low  [expr {min($c1, $y - 0.11)}]
    set high [expr {max($c2, $y + 0.11)}]
    if {$high - $low < 0.32} {
        if {$up} {set high [expr {$low + 0.32}]} else {set low [expr {$high - 0.32}]}
    }
    wc_paint metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    return [list $low $high]
}

# Via stack from a Metal1 rail strip to a Metal3 rail
proc wc_railvia {x y} {
    wc_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc wc_via {layer x y} {
    set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
    wc_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Row placement
# ------------------------------------------------------------------------------

# Lines of one row as {net side x1 x2 slot}. A net's stacks on one side of
# the devices share one Metal3 line, which also reaches the net's track.
# Lines that do not overlap share a slot, left edge first.
proc wc_slots {entries tracks} {
    set groups [dict create]
    foreach pin [wc_rowpins $entries 0.0] {
        lassign $pin net xt side pad index which bridged
        if {$net in {VDD VSS WBL WBLB}} continue
        dict lappend groups "$net $side" [list $xt $pad $bridged]
    }
    set lines {}
    dict for {key stacks} $groups {
        lassign $key net side
        # a bridged pair that is the whole net needs no line
        if {[llength $stacks] == 1 && [lindex $stacks 0 2] && ![dict exists $tracks $net]} continue
        set xs {}
        set spans {}
        foreach stack $stacks {
            lassign $stack xt pad bridged
            lappend xs $xt
            lappend spans {*}[wc_padspan $xt $pad]
        }
        if {[dict exists $tracks $net]} {lappend xs [lindex [dict get $tracks $net] 0]}
        lassign [wc_extent $xs] x1 x2
        set low [tcl::mathfunc::min $x1 {*}$spans]
        set high [tcl::mathfunc::max $x2 {*}$spans]
        lappend lines [list $net $side $x1 $x2 $low $high]
    }
    set placed {}
    foreach side {diff gate} {
        set ends {}
        foreach line [lsort -real -index 4 $lines] {
            lassign $line net lside x1 x2 low high
            if {$lside ne $side} continue
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] > $low - 0.25} {incr slot}
            if {$slot == [llength $ends]} {lappend ends $high} else {lset ends $slot $high}
            lappend placed [list $net $side $x1 $x2 $slot]
        }
    }
    return $placed
}

# Place one row of devices and its lines and return the row's top extent.
# Each entry is {spec x rail role}, where rail is the x of the supply strip
# for a VDD or VSS outer terminal and role is logic, mirror (outer terminal
# on the right), wbl (bitline on the right), wblb (bitline on the left) or
# switch. tracks holds {x layer} for every net with a track.
proc wc_row {entries bottom tracks} {
    global wc_pitch wc_touch
    set below 0.0
    set above 0.0
    foreach entry $entries {
        lassign [lindex $entry 0] name kind w l
        set shape [wc_probe $kind $w $l]
        lassign [dict get $shape chan] cx1 cy1 cx2 cy2
        lassign [dict get $shape poly] px1 py1 px2 py2
        lassign [dict get $shape diff] fx1 fy1 fx2 fy2
        set mid [expr {($cy1 + $cy2) / 2.0}]
        set below [expr {max($below, $mid - min($py1, $fy1))}]
        set above [expr {max($above, max($py2, $fy2) - $mid)}]
    }
    set lines [wc_slots $entries $tracks]
    set ndiff 0
    foreach line $lines {
        lassign $line net side x1 x2 slot
        if {$side eq "diff"} {set ndiff [expr {max($ndiff, $slot + 1)}]}
    }

    # Devices
    set below [expr {max($below, 0.3, ($ndiff - 1) * $wc_pitch + 0.40)}]
    set yc [expr {$bottom + $below}]
    set shapes {}
    set topgate $yc
    foreach entry $entries {
        lassign $entry spec x rail role
        lassign $spec name kind w l
        set term [wc_device $kind $w $l $x $yc]
        lappend shapes [list $spec $term $rail $role]
        set topgate [expr {max($topgate, [dict get $term gy])}]
    }

    # Slot heights
    # The first diffusion slot sits 60 nm below the channel centre, so that
    # its via keeps Metal1 spacing to the gate contact of a 0.15 um device.
    set gbase [expr {max($topgate, $yc - 0.06 + $wc_pitch)}]
    set slot [dict create]
    set top [expr {$yc + $above}]
    set low [expr {$yc - $below}]
    foreach line $lines {
        lassign $line net side x1 x2 index
        if {$side eq "diff"} {
            set y [expr {$yc - 0.06 - $index * $wc_pitch}]
        } else {
            set y [expr {$gbase + $index * $wc_pitch}]
        }
        dict set slot "$net $side" $y
        wc_paint metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] xt layer
            wc_via $layer $xt $y
            lappend wc_touch($net) $y
        }
        set top [expr {max($top, $y + 0.145)}]
        set low [expr {min($low, $y - 0.145)}]
    }

    # Terminals
    foreach bridge [wc_bridges $entries] {
        lassign $bridge a b which
        set term1 [lindex $shapes $a 1]
        set term2 [lindex $shapes $b 1]
        if {$which eq "inner"} {
            set c1 [expr {max([dict get $term1 cbot], [dict get $term2 cbot])}]
            set c2 [expr {min([dict get $term1 ctop], [dict get $term2 ctop])}]
            wc_paint metal1 [expr {[dict get $term1 right] - 0.13}] $c1 [expr {[dict get $term2 left] + 0.13}] [expr {max($c2, $c1 + 0.16)}]
        } else {
            set gy [dict get $term1 gy]
            set x1 [expr {([dict get $term1 left] + [dict get $term1 right]) / 2.0}]
            set x2 [expr {([dict get $term2 left] + [dict get $term2 right]) / 2.0}]
            wc_paint metal1 [expr {$x1 - 0.08}] [expr {$gy - 0.08}] [expr {$x2 + 0.08}] [expr {$gy + 0.08}]
        }
    }
    foreach pin [wc_rowpins $entries $yc] {
        lassign $pin net xt side pad index which
        lassign [lindex $shapes $index] spec term rail role
        set cbot [dict get $term cbot]
        set ctop [dict get $term ctop]
        set gy [dict get $term gy]
        if {$net in {VDD VSS}} {
            wc_paint metal1 [expr {min($rail, $xt) - 0.13}] $cbot [expr {max($rail, $xt) + 0.13}] [expr {max($ctop, $cbot + 0.16)}]
            continue
        }
        if {$net in {WBL WBLB}} {
            lappend ::wc_bitterm [list $net $xt $cbot $ctop $role]
            continue
        }
        if {![dict exists $slot "$net $side"]} continue
        set y [dict get $slot "$net $side"]
        if {$side eq "diff"} {
            lassign [wc_strip $xt $cbot $ctop $y 0] s1 s2
            set low [expr {min($low, $s1)}]
        } else {
            lassign [wc_strip $xt [expr {$gy - 0.08}] [expr {$gy + 0.08}] $y 1] s1 s2
            set top [expr {max($top, $s2)}]
        }
        wc_stack $xt $y $pad
    }
    if {$low < $bottom - 0.001} {error "wc_row: row below its bottom by [expr {$bottom - $low}]"}
    return $top
}

# ------------------------------------------------------------------------------
# Write column cell
# ------------------------------------------------------------------------------

# Close the last NWell block of the bitline devices and return its top. The
# kit reads an NWell under 2.28 um across as a pnp, so a short block is
# grown upwards.
proc wc_wellclose {name} {
    upvar $name wells
    lassign [lindex $wells end] low high
    set high [expr {max($high, $low + $::wc_wellmin)}]
    lset wells end 1 $high
    return $high
}

proc wc_draw {} {
    global wc_rows wc_bottom wc_top wc_touch wc_pitch wc_tpitch wc_rowgap
    global wc_rowstart wc_rowend wc_railpitch wc_railgap wc_rowplan wc_wellmin wc_wellspace
    global wc_plx wc_vddx wc_px wc_nwellx wc_nlx wc_vssx wc_nx
    global wc_left wc_bays wc_baypitch
    global wc_sidevdd wc_colvdd wc_colgap wc_blsep
    array unset wc_touch
    set ::wc_bitterm {}

    # Columns
    set place [dict create]
    set bays {}
    for {set k 1} {$k <= $wc_bays} {incr k} {
        set origin [expr {$wc_left + ($k - 1) * $wc_baypitch}]
        foreach item {plx vddx px nwellx nlx vssx nx} {
            set $item [expr {$origin + [set wc_$item]}]
        }
        lappend bays [list $plx $vddx $nwellx $vssx $nx]
        dict set place PL$k [list $plx $vddx mirror]
        dict set place P$k  [list $px  $vddx logic]
        dict set place NL$k [list $nlx $vssx mirror]
        dict set place N$k  [list $nx  $vssx logic]
    }
    set firstplx [lindex $bays 0 0]
    set leftvdd  [expr {$nx + $wc_sidevdd}]
    set leftx    [expr {$leftvdd + $wc_colvdd}]
    set wbl      [expr {$leftx + $wc_colgap}]
    set wblb     [expr {$wbl + $wc_blsep}]
    set center   [expr {($wbl + $wblb) / 2.0}]
    set rightx   [expr {$wblb + $wc_colgap}]
    set rightvdd [expr {$rightx + $wc_colvdd}]
    set width    [expr {$rightvdd + 0.55}]
    set ::wc_wbl $wbl
    set ::wc_wblb $wblb
    dict set place L [list $leftx  $leftvdd  wbl]
    dict set place R [list $rightx $rightvdd wblb]
    dict set place S [list $center ""        switch]

    # Device outlines, taken before the cell is opened
    foreach row $wc_rows {
        if {[lindex $row 0] eq "RAIL"} continue
        foreach device $row {wc_probe {*}[lrange $device 2 4]}
    }

    # Row plan
    # Each net records the rows and sides it appears on and the x of its
    # stacks in each row. Rows are counted at an estimated height until
    # they are drawn.
    set plan {}
    set rownet [dict create]
    set estimate 0.0
    set heights {}
    foreach row $wc_rows {
        if {[lindex $row 0] eq "RAIL"} {
            lappend plan [list RAIL [lrange $row 1 end]]
            foreach net [lrange $row 1 end] {
                dict lappend rownet $net [list [llength $plan] rail $estimate]
            }
            lappend heights $estimate
            set estimate [expr {$estimate + $wc_railpitch * [llength $row]}]
            continue
        }
        set entries {}
        foreach device $row {
            set spec [lrange $device 1 end]
            lappend entries [list $spec {*}[dict get $place [lindex $device 0]] [lindex $device 0]]
        }
        lappend plan [list ROW $entries]
        foreach pin [wc_rowpins $entries 0.0] {
            lassign $pin net xt side
            if {$net in {VDD VSS WBL WBLB}} continue
            dict lappend rownet $net [list [llength $plan] $side $estimate $xt]
        }
        lappend heights $estimate
        set estimate [expr {$estimate + $wc_rowplan}]
    }

    # Track spans
    # A net whose stacks all sit on one side of one row is joined by its
    # Metal3 line alone.
    set spans {}
    dict for {net stacks} $rownet {
        set places {}
        set rows {}
        array unset reach
        foreach stack $stacks {
            lassign $stack index side y xt
            set key "$index $side"
            if {$key ni $places} {lappend places $key}
            if {$index ni $rows} {lappend rows $index}
            if {$side ne "rail"} {lappend reach($key) $xt}
        }
        if {[llength $places] == 1 && $net ni {D SWG}} continue
        set first [tcl::mathfunc::min {*}$rows]
        set last [tcl::mathfunc::max {*}$rows]
        set low [lindex $heights [expr {$first - 1}]]
        set high [lindex $heights [expr {$last - 1}]]
        if {$net eq "D"} {set low 0.0; set first 0}
        set lines {}
        foreach key [array names reach] {
            lappend lines [list [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)]]
        }
        lappend spans [list $net $first $last $low $high $lines [expr {$high - $low + 0.01 * [llength $places]}]]
    }

    # Track sites
    # Metal4 runs over the devices, where a track crosses the Metal3 lines
    # and adds little to them. D takes the Metal2 site left of the first bay
    # and leaves the cell at its bottom edge.
    set sites {}
    lappend sites [list [expr {$firstplx - 0.90}] metal2]
    for {set x [expr {$firstplx - 0.2}]} {$x < $nx + 0.25} {set x [expr {$x + $wc_tpitch}]} {
        lappend sites [list $x metal4]
    }

    # Track assignment, longest span first
    # Each span takes the free site of least estimated cost: coupling to
    # parallel tracks on its layer plus the Metal3 added to reach the site.
    # Two tracks on one site never share a row.
    set taken {}
    set tracks [dict create]
    foreach span [lsort -real -decreasing -index 6 $spans] {
        lassign $span net first last low high lines
        set best ""
        foreach site $sites {
            lassign $site x layer
            if {($net eq "D") != ($layer eq "metal2")} continue
            set cost 0.0
            foreach other $taken {
                lassign $other ox olayer ofirst olast olow ohigh
                if {$olayer ne $layer} continue
                set dx [expr {abs($x - $ox)}]
                if {$dx < 0.41 && $first <= $olast && $ofirst <= $last} {set cost ""; break}
                set run [expr {min($high, $ohigh) - max($low, $olow)}]
                if {$run > 0 && $dx < 2.5} {set cost [expr {$cost + $run * 0.045 / ($dx - 0.2)}]}
            }
            if {$cost eq ""} continue
            foreach line $lines {
                lassign $line x1 x2
                set cost [expr {$cost + 0.15 * (max(0.0, $x1 - $x) + max(0.0, $x - $x2))}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} {set best [list $site $cost]}
        }
        if {$best eq ""} {error "wc_draw: no free track for $net"}
        lassign [lindex $best 0] x layer
        lappend taken [list $x $layer $first $last $low $high]
        dict set tracks $net [list $x $layer]
    }

    load hoycs_wrcol
    box -1um -1um 100um 200um
    select area
    delete

    # Rows and control rails
    # The bitline devices change well from row to row, so a change of well
    # gets extra space and each PMOS run its own NWell.
    set y $wc_rowstart
    set well ""
    set welltop 0.0
    set wells {}
    set rails {}
    foreach item $plan {
        lassign $item type content
        if {$type eq "RAIL"} {
            set yr [expr {$y - $wc_rowgap + $wc_railgap + 0.1}]
            foreach net $content {
                lappend rails $net $yr
                lappend wc_touch($net) $yr
                set yr [expr {$yr + $wc_railpitch}]
            }
            set y [expr {$yr - $wc_railpitch + 0.1 + $wc_railgap}]
            continue
        }
        set kind ""
        foreach entry $content {
            if {[lindex $entry 3] in {wbl wblb switch}} {set kind [lindex $entry 0 1]}
        }
        if {$well ne "" && $kind ne "" && $kind ne $well} {
            if {$well eq "p"} {set welltop [wc_wellclose wells]}
            set y [expr {max($y, $welltop + 0.7)}]
        }
        if {$kind eq "p" && $well ne "p" && [llength $wells]} {
            set y [expr {max($y, [lindex $wells end 1] + $wc_wellspace)}]
        }
        set top [wc_row $content $y $tracks]
        if {$kind ne ""} {
            if {$kind eq "p" && $well ne "p"} {lappend wells [list [expr {$y - 0.1}] $top]}
            if {$kind eq "p"} {lset wells end 1 $top}
            set well $kind
            set welltop $top
        }
        set y [expr {$top + $wc_rowgap}]
    }
    if {$well eq "p"} {set y [expr {max($y, [wc_wellclose wells] + $wc_rowgap)}]}
    set height [expr {$y + $wc_rowend}]

    # Tracks
    dict for {net track} $tracks {
        lassign $track x layer
        set ys $wc_touch($net)
        if {$net eq "D"} {lappend ys 0.145}
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set grow [expr {max(0.145, 0.38 - ($high - $low) / 2.0)}]
        wc_paint $layer [expr {$x - 0.1}] [expr {$low - $grow}] [expr {$x + 0.1}] [expr {$high + $grow}]
        if {[dict exists $rails $net]} {wc_via $layer $x [dict get $rails $net]}
        dict set tracks $net [list $x $layer $low $high]
    }
    lassign [dict get $tracks D] x
    wc_label D metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
    lassign [dict get $tracks SWG] x layer low high
    wc_label SWG $layer [expr {$x - 0.1}] [expr {$high - 0.3}] [expr {$x + 0.1}] [expr {$high + 0.145}]

    # Control rails
    foreach {net yr} $rails {
        wc_label $net metal3 0 [expr {$yr - 0.1}] $width [expr {$yr + 0.1}]
    }

    # Bitlines
    foreach {net x} [list WBL $wbl WBLB $wblb] {
        wc_label $net metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }
    foreach term $::wc_bitterm {
        lassign $term net xt cbot ctop role
        set x [expr {$net eq "WBL" ? $wbl : $wblb}]
        wc_paint metal1 [expr {min($x, $xt) - 0.13}] $cbot [expr {max($x, $xt) + 0.13}] $ctop
        set mid [expr {($cbot + $ctop) / 2.0}]
        set half [expr {max(0.1, ($ctop - $cbot) / 2.0 - 0.06)}]
        wc_paint metal1 [expr {$x - 0.15}] [expr {$mid - $half - 0.06}] [expr {$x + 0.15}] [expr {$mid + $half + 0.06}]
        wc_paint via1 [expr {$x - 0.1}] [expr {$mid - $half}] [expr {$x + 0.1}] [expr {$mid + $half}]
    }

    # Wells and taps
    set strips {}
    foreach bay $bays {
        lassign $bay plx vddx nwellx vssx
        wc_paint nwell [expr {$plx - 0.85}] 0 $nwellx $height
        wc_paint ntap [expr {$vddx - 0.15}] 0.3 [expr {$vddx + 0.15}] [expr {$height - 0.3}]
        wc_paint ntapc [expr {$vddx - 0.08}] 0.37 [expr {$vddx + 0.08}] [expr {$height - 0.37}]
        wc_paint ptap [expr {$vssx - 0.15}] 0.3 [expr {$vssx + 0.15}] [expr {$height - 0.3}]
        wc_paint ptapc [expr {$vssx - 0.08}] 0.37 [expr {$vssx + 0.08}] [expr {$height - 0.37}]
        lappend strips VDD $vddx VSS $vssx
    }
    foreach block $wells {
        lassign $block low high
        wc_paint nwell [expr {$leftvdd - 0.45}] $low $width $high
        foreach x [list $leftvdd $rightvdd] {
            wc_paint ntap [expr {$x - 0.15}] [expr {$low + 0.3}] [expr {$x + 0.15}] [expr {$high - 0.3}]
            wc_paint ntapc [expr {$x - 0.08}] [expr {$low + 0.37}] [expr {$x + 0.08}] [expr {$high - 0.37}]
        }
    }
    lappend strips VDD $leftvdd VDD $rightvdd
    foreach {net x} $strips {
        wc_paint metal1 [expr {$x - 0.17}] 0.1 [expr {$x + 0.17}] [expr {$height - 0.1}]
    }

    # Supply rails
    foreach {net offset w} $wc_bottom {
        wc_paint metal3 0 [expr {$offset - $w / 2.0}] $width [expr {$offset + $w / 2.0}]
        foreach {strip x} $strips {
            if {$strip eq $net} {wc_railvia $x $offset}
        }
    }
    foreach {net offset w} $wc_top {
        set yr [expr {$height - $offset}]
        wc_label $net metal3 0 [expr {$yr - $w / 2.0}] $width [expr {$yr + $w / 2.0}]
        foreach {strip x} $strips {
            if {$strip eq $net} {wc_railvia $x $yr}
        }
    }

    puts "hoycs_wrcol: [format %.2f $width] x [format %.2f $height] um, [llength $taken] tracks"
    foreach {net yr} $rails {puts "hoycs_wrcol: $net rail at [format %.3f $yr] um"}
    set here [pwd]
    cd build/layout
    foreach child [cellname list children hoycs_wrcol] {
        load $child
        save $child
    }
    load hoycs_wrcol
    save hoycs_wrcol
    gds write hoycs_wrcol
    cd $here
}

wc_draw


# ----------------------------------------------------------------------------
# Window generator
# ----------------------------------------------------------------------------

# Grid of the device rows (um)
set pg_pitch      2.2
set pg_arm        0.75
set pg_track      0.6
set pg_rail       0.3
set pg_jog        0.75
set pg_clear      10.0

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc pg_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc pg_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [pg_um $x1]um [pg_um $y1]um [pg_um $x2]um [pg_um $y2]um
    paint $layer
}

proc pg_via1 {x y} {
    pg_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pg_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pg_rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc pg_via2 {x y} {
    pg_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pg_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pg_rect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Via stack between two metals, with pads large enough for the area rule
proc pg_stack {x y lower upper} {
    set cuts {via1 via2 via3 via4}
    for {set metal $lower} {$metal <= $upper} {incr metal} {
        pg_rect metal$metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set metal $lower} {$metal < $upper} {incr metal} {
        pg_rect [lindex $cuts [expr {$metal - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Wire between two via centres, square ends
proc pg_line {layer x1 x2 y} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    pg_rect $layer [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
}

# Metal2 landing of a port, large enough for the area rule
proc pg_land {x y} {
    pg_via1 $x $y
    pg_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pg_vwire {layer x y1 y2} {
    pg_rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc pg_pin {name layer x y} {
    box values [pg_um [expr {$x - 0.1}]]um [pg_um [expr {$y - 0.1}]]um \
        [pg_um [expr {$x + 0.1}]]um [pg_um [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

proc pg_bbox {layers} {
    global pg_clear
    box values -${pg_clear}um -${pg_clear}um ${pg_clear}um ${pg_clear}um
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

# The kit's generators always draw at the origin, so each device is drawn
# there and moved to its place in one step. Nothing else may lie within
# pg_clear of the origin, and a move in two steps would drag along whatever
# the device crosses on the way.
proc pg_generate {kind w l gate_side} {
    set params [dict create w $w l $l doports 0 viasrc 0 viadrn 0 viagate 0]
    if {$gate_side eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    box values 0 0 0 0
    if {$kind eq "n"} {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $params]
        return ndc
    }
    sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $params]
    return pdc
}

proc pg_move {dx dy} {
    global pg_clear
    box values -${pg_clear}um -${pg_clear}um ${pg_clear}um ${pg_clear}um
    select clear
    select area
    box values 0 0 0 0
    move to [pg_um $dx]um [pg_um $dy]um
    select clear
}

# One device, gate centred on x, gate contact edge at ygate
proc pg_mos {kind w l x ygate gate_side} {
    set contact [pg_generate $kind $w $l $gate_side]
    lassign [pg_bbox $contact] cx1 cy1 cx2 cy2
    lassign [pg_bbox pc] gx1 gy1 gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2.0}]
    if {$gate_side eq "top"} {set edge $gy1} else {set edge $gy2}
    set dx [expr {$x - $gx}]
    set dy [expr {$ygate - $edge}]
    pg_move $dx $dy
    return [dict create \
        drain  [expr {$cx1 + 0.08 + $dx}] \
        source [expr {$cx2 - 0.08 + $dx}] \
        ylow   [expr {$cy1 + $dy}] \
        yhigh  [expr {$cy2 + $dy}] \
        gate   $x \
        gy1    [expr {$gy1 + $dy}] \
        gy2    [expr {$gy2 + $dy}]]
}

# ----------------------------------------------------------------------------
# Rows and channel
# ----------------------------------------------------------------------------

# A row holds devices {name kind w l drain gate source column}. The N row
# has its gates up to the channel and its rail below, the P row is mirrored.
proc pg_rowheight {devices} {
    set height 0.3
    foreach device $devices {
        set w [lindex $device 2]
        if {$w > $height} {set height $w}
    }
    return $height
}

proc pg_stub {net x y side} {
    global pg_stubs
    lappend pg_stubs [list $net [expr {double($x)}] $y $side]
}

# Stub columns of a row, before its height is known
proc pg_plan {devices side x0 rail} {
    global pg_pitch pg_arm
    foreach device $devices {
        lassign $device name kind w l drain gate source column
        set x [expr {$x0 + $column * $pg_pitch}]
        foreach {net offset} [list $gate 0 $drain -$pg_arm $source $pg_arm] {
            if {$net ne $rail} {pg_stub $net [expr {$x + $offset}] 0 $side}
        }
    }
}

proc pg_row {devices side x0 ygate yrail rail} {
    global pg_pitch pg_arm
    set gate_side [expr {$side eq "n" ? "top" : "bottom"}]
    set xmin 1e9
    set xmax -1e9
    foreach device $devices {
        lassign $device name kind w l drain gate source column
        set x [expr {$x0 + $column * $pg_pitch}]
        set xmin [expr {min($xmin, $x - $pg_pitch / 2.0)}]
        set xmax [expr {max($xmax, $x + $pg_pitch / 2.0)}]
        set geometry [pg_mos $kind $w $l $x $ygate $gate_side]
        set yfar [expr {$side eq "n" ? [dict get $geometry ylow] : [dict get $geometry yhigh]}]

        # Gate contact and via
        set gy1 [dict get $geometry gy1]
        set gy2 [dict get $geometry gy2]
        if {$side eq "n"} {
            pg_rect metal1 [expr {$x - 0.13}] $gy1 [expr {$x + 0.13}] [expr {$gy1 + 0.32}]
            set yvia [expr {$gy1 + 0.16}]
        } else {
            pg_rect metal1 [expr {$x - 0.13}] [expr {$gy2 - 0.32}] [expr {$x + 0.13}] $gy2
            set yvia [expr {$gy2 - 0.16}]
        }
        pg_via1 $x $yvia
        pg_stub $gate $x $yvia $side

        # Drain and source strips
        foreach {terminal net offset} [list drain $drain -$pg_arm source $source $pg_arm] {
            set xc [dict get $geometry $terminal]
            if {$net eq $rail} {
                pg_rect metal1 [expr {$xc - 0.13}] $yfar [expr {$xc + 0.13}] $yrail
                continue
            }
            # Out beside the gate end of the strip, so that the stub does
            # not run along the device
            set xstub [expr {$x + $offset}]
            set ynear [expr {$side eq "n" ? $gy1 - 0.34 : $gy2 + 0.34}]
            pg_rect metal1 $xc [expr {$ynear - 0.15}] $xstub [expr {$ynear + 0.15}]
            pg_via1 $xstub $ynear
            pg_stub $net $xstub $ynear $side
        }
    }
    return [list $xmin $xmax]
}

# Supply rail over a row of taps
proc pg_supply {kind x1 x2 y} {
    global pg_rail
    pg_rect metal1 $x1 [expr {$y - $pg_rail}] $x2 [expr {$y + $pg_rail}]
    if {$kind eq "n"} {
        pg_rect psd [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
        pg_rect psc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    } else {
        pg_rect nsd [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
        pg_rect nsc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    }
}

# Give every net of the channel one horizontal Metal3 track. A column that
# holds a P stub and an N stub of two nets puts the P net's track higher
# (constrained left edge). extra holds {net x} spans the track must reach.
proc pg_tracks {extra} {
    global pg_stubs pg_track
    array set left {}
    array set right {}
    array set above {}
    array set column {}
    foreach stub $pg_stubs {
        lassign $stub net x y side
        lappend column($x) [list $net $side]
    }
    foreach item [concat $pg_stubs $extra] {
        lassign $item net x
        if {![info exists left($net)]} {
            set left($net) $x
            set right($net) $x
            set above($net) {}
        }
        set left($net) [expr {min($left($net), $x)}]
        set right($net) [expr {max($right($net), $x)}]
    }
    # A track with a single column is stretched to meet the Metal3 area rule
    foreach net [array names left] {
        set right($net) [expr {max($right($net), $left($net) + 0.6)}]
    }
    foreach x [array names column] {
        foreach upper $column($x) {
            foreach lower $column($x) {
                lassign $upper pnet pside
                lassign $lower nnet nside
                if {$pside eq "p" && $nside eq "n" && $pnet ne $nnet} {
                    lappend above($nnet) $pnet
                }
            }
        }
    }

    set nets [lsort [array names left]]
    set placed {}
    set track 0
    array set result {}
    while {[llength $placed] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[lsearch -exact $placed $net] >= 0} continue
            set free 1
            foreach upper $above($net) {
                if {![info exists result($upper)]} {set free 0}
            }
            if {$free} {lappend ready [list $net $left($net)]}
        }
        set reach -1e9
        set added {}
        foreach item [lsort -real -index 1 $ready] {
            set net [lindex $item 0]
            if {$left($net) > $reach + 0.55} {
                lappend added $net
                set reach $right($net)
            }
        }
        if {[llength $added] == 0} {
            error "pg_tracks: cyclic column constraint among [lsort [array names above]]"
        }
        foreach net $added {
            set result($net) [list $track $left($net) $right($net)]
            lappend placed $net
        }
        incr track
    }
    return [array get result]
}

# Tracks from ytop down, stubs to their tracks
proc pg_channel {tracks ytop} {
    global pg_stubs pg_track
    array set plan $tracks
    array set level {}
    foreach net [array names plan] {
        lassign $plan($net) track x1 x2
        set y [expr {$ytop - $track * $pg_track}]
        set level($net) $y
        pg_rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}]
    }
    foreach stub $pg_stubs {
        lassign $stub net x y side
        pg_vwire metal2 $x $y $level($net)
        pg_via2 $x $level($net)
    }
    return [array get level]
}

proc pg_count {tracks} {
    set deepest -1
    foreach {net plan} $tracks {
        set deepest [expr {max($deepest, [lindex $plan 0])}]
    }
    return [expr {$deepest + 1}]
}

# Two rows facing one channel
proc pg_block {prow nrow extra x0} {
    global pg_stubs pg_track pg_rail pg_jog
    set pg_stubs {}

    # N row above its VSS rail at y = 0
    set nheight [pg_rowheight $nrow]
    set yvss 0.0
    set ynjog [expr {$yvss + $pg_jog}]
    set yngate [expr {$ynjog + 0.45 + $nheight + 0.14}]
    set nspan [pg_row $nrow n $x0 $yngate $yvss VSS]

    # Channel sized from the stub columns of both rows
    set drawn $pg_stubs
    pg_plan $prow p $x0 VDD
    set tracks [pg_tracks $extra]
    set count [pg_count $tracks]
    set pg_stubs $drawn

    # P row above the channel
    set pheight [pg_rowheight $prow]
    set ybottom [expr {$yngate + 0.16 + 0.6}]
    set ytop [expr {$ybottom + ($count - 1) * $pg_track}]
    set ypgate [expr {$ytop + 0.6 + 0.16}]
    set ypjog [expr {$ypgate + 0.45 + $pheight + 0.14}]
    set yvdd [expr {$ypjog + $pg_jog}]
    set pspan [pg_row $prow p $x0 $ypgate $yvdd VDD]
    set levels [pg_channel $tracks $ytop]

    set x1 [expr {min([lindex $nspan 0], [lindex $pspan 0])}]
    set x2 [expr {max([lindex $nspan 1], [lindex $pspan 1])}]
    pg_supply n $x1 $x2 $yvss
    pg_supply p $x1 $x2 $yvdd
    pg_rect nwell [expr {$x1 - 0.1}] [expr {$ypgate - 0.5}] [expr {$x2 + 0.1}] [expr {$yvdd + 0.7}]
    return [dict create levels $levels tracks $tracks yvss $yvss yvdd $yvdd \
        x1 $x1 x2 $x2 ytop $ytop ybottom $ybottom]
}

proc pg_shift {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    box values [pg_um [expr {$x1 - 1}]]um [pg_um [expr {$y1 - 1}]]um \
        [pg_um [expr {$x2 + 1}]]um [pg_um [expr {$y2 + 1}]]um
    select clear
    select area
    box values 0 0 0 0
    move to [pg_um [expr {-$x1}]]um [pg_um [expr {-$y1}]]um
    select clear
    return [list $x1 $y1]
}

proc pg_write {cell} {
    file mkdir build/layout
    cellname filepath $cell build/layout
    writeall force $cell
    gds write build/layout/$cell.gds
}

proc pg_fresh {cell} {
    load $cell
    box values -2000um -2000um 2000um 2000um
    select clear
    select area
    delete
    select clear
}

# ----------------------------------------------------------------------------
# hoycs_delay
# ----------------------------------------------------------------------------

# Heights of the stage (um)
set pg_delay_ybjog   1.6
set pg_delay_yngate  1.94
set pg_delay_yujog   2.75
set pg_delay_ypgate  2.78
set pg_delay_ypjog   3.12
set pg_delay_ysink   3.25
set pg_delay_yswgate 4.54
set pg_delay_yvdd    5.4
set pg_delay_ytrack  6.4

# Lower row, gates up: ramp island, starving legs between two dummies, code
# inverters. Each row entry is {name kind w l left gate right column}.
set pg_delay_lower {
    {XMN3         n 0.3  0.3  VSS      trimcap  VSS      0}
    {XMN2         n 0.3  0.3  VSS      ramp     VSS      1}
    {XMN16        n 0.4  0.13 OUT      ramp     VSS      2}
    {XMN1         n 0.6  0.13 ramp     IN       sink     3}
    {dummy_left   n 0.3  0.13 VSS      VSS      VSS      4}
    {XMN5         n 0.3  0.13 legb     VBN      VSS      5}
    {XMN6         n 0.3  0.13 legc     VBN      VSS      6}
    {XMN7         n 0.3  0.13 legc     VBN      VSS      7}
    {XMN8         n 0.3  0.13 legc     VBN      VSS      8}
    {XMN4         n 0.3  0.13 sink     VBN      VSS      9}
    {XMN9         n 0.3  0.13 legbc    VBN      VSS      10}
    {XMN10        n 0.3  0.13 legbc    VBN      VSS      11}
    {XMN11        n 0.3  0.13 legbc    VBN      VSS      12}
    {dummy_right  n 0.3  0.13 VSS      VSS      VSS      13}
    {XMN17        n 0.15 0.13 trim0b   TRIM0    VSS      14}
    {XMN18        n 0.15 0.13 trim1b   TRIM1    VSS      15}
    {XMN19        n 0.15 0.13 trim2b   TRIM2    VSS      16}
}

# Upper row: PMOS facing the lower row with gates down, and the leg switches
# over the legs with gates up and no NWell
set pg_delay_upper {
    {XMP2         p 0.3  0.13 trimcap  trim0b   ramp     1}
    {XMP3         p 0.6  0.13 OUT      ramp     VDD      2}
    {XMP1         p 0.5  0.13 ramp     IN       VDD      3}
    {XMN12        n 0.6  0.13 legb     trim1b   sink     5}
    {XMN13        n 1.2  0.13 legc     trim2b   sink     7}
    {XMN14        n 1.2  0.13 sink     trim2b   legbcmid 9}
    {XMN15        n 1.2  0.13 legbc    trim1b   legbcmid 11}
    {XMP4         p 0.15 0.13 trim0b   TRIM0    VDD      14}
    {XMP5         p 0.15 0.13 trim1b   TRIM1    VDD      15}
    {XMP6         p 0.15 0.13 trim2b   TRIM2    VDD      16}
}

proc pg_column {column} {
    global pg_delay_x0 pg_pitch
    return [expr {$pg_delay_x0 + $column * $pg_pitch}]
}

# Gate pad of a placed device, returns the centre of its via
proc pg_pad {geometry side} {
    set x [dict get $geometry gate]
    if {$side eq "top"} {
        set y1 [dict get $geometry gy1]
        pg_rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.32}]
        return [expr {$y1 + 0.16}]
    }
    set y2 [dict get $geometry gy2]
    pg_rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.32}] [expr {$x + 0.13}] $y2
    return [expr {$y2 - 0.16}]
}

# Terminal strip to a rail, or out to a via at xstub on the jog line
proc pg_terminal {geometry terminal side yjog xstub} {
    set xc [dict get $geometry $terminal]
    set yfar [expr {$side eq "top" ? [dict get $geometry ylow] : [dict get $geometry yhigh]}]
    set sign [expr {$yjog < $yfar ? 1.0 : -1.0}]
    if {$xstub eq ""} {
        pg_rect metal1 [expr {$xc - 0.13}] $yfar [expr {$xc + 0.13}] $yjog
        return
    }
    pg_rect metal1 [expr {$xc - 0.13}] $yfar [expr {$xc + 0.13}] [expr {$yjog - 0.15 * $sign}]
    pg_rect metal1 $xc [expr {$yjog - 0.15}] $xstub [expr {$yjog + 0.15}]
    pg_via1 $xstub $yjog
}

# One row of the stage, gate pads kept for the wiring
proc pg_delay_row {devices x0 row} {
    global pg_pitch pg_arm pg_delay_yngate pg_delay_ypgate pg_delay_yswgate
    global pg_delay_ybjog pg_delay_yujog pg_delay_ypjog pg_delay_yvdd pg_pads
    foreach device $devices {
        lassign $device name kind w l left gate right column
        set x [expr {$x0 + $column * $pg_pitch}]
        if {$row eq "lower"} {
            lassign [list top $pg_delay_yngate $pg_delay_ybjog 0.0] side ygate yjog yrail
        } elseif {$kind eq "p"} {
            lassign [list bottom $pg_delay_ypgate $pg_delay_ypjog $pg_delay_yvdd] side ygate yjog yrail
        } else {
            lassign [list top $pg_delay_yswgate $pg_delay_yujog ""] side ygate yjog yrail
        }
        set geometry [pg_mos $kind $w $l $x $ygate $side]
        foreach {terminal net offset} [list drain $left -$pg_arm source $right $pg_arm] {
            if {$net eq "VSS" || $net eq "VDD"} {
                pg_terminal $geometry $terminal $side $yrail ""
            } else {
                pg_terminal $geometry $terminal $side $yjog [expr {$x + $offset}]
            }
        }
        if {$gate eq "VSS"} {
            # Dummy gate tied to its own source strip
            set xs [dict get $geometry source]
            set y1 [dict get $geometry gy1]
            pg_rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$xs + 0.13}] [expr {$y1 + 0.32}]
            pg_rect metal1 [expr {$xs - 0.13}] [dict get $geometry yhigh] [expr {$xs + 0.13}] [expr {$y1 + 0.32}]
        } else {
            set pg_pads($name) [list $x [pg_pad $geometry $side]]
        }
    }
}

proc pg_delay {} {
    global pg_delay_lower pg_delay_upper pg_pitch pg_arm pg_stubs pg_pads pg_track
    global pg_delay_ybjog pg_delay_yngate pg_delay_ypgate pg_delay_yujog
    global pg_delay_ysink pg_delay_ypjog pg_delay_yvdd pg_delay_ytrack
    global pg_delay_pins pg_delay_size pg_delay_x0
    pg_fresh hoycs_delay
    array unset pg_pads
    set pg_stubs {}

    set pg_delay_x0 20.0
    pg_delay_row $pg_delay_lower $pg_delay_x0 lower
    pg_delay_row $pg_delay_upper $pg_delay_x0 upper
    set ymid [expr {($pg_delay_yngate + 0.32 + $pg_delay_ypgate - 0.32) / 2.0}]
    set ypad [expr {$pg_delay_yngate + 0.22}]

    # Legs to their switches overhead
    foreach c {5 7 9 11} {
        pg_vwire metal2 [expr {[pg_column $c] - $pg_arm}] $pg_delay_ybjog $pg_delay_yujog
    }
    foreach {first last} {6 8 10 12} {
        set xa [expr {[pg_column $first] - $pg_arm}]
        set xb [expr {[pg_column $last] - $pg_arm}]
        pg_line metal2 $xa $xb $pg_delay_ybjog
    }

    # sink and legbcmid over the switches, sink on Metal3 to keep it off the
    # switch strips
    set xsink [expr {[pg_column 3] + $pg_arm}]
    pg_vwire metal2 $xsink $pg_delay_ybjog $pg_delay_ysink
    pg_via2 $xsink $pg_delay_ysink
    pg_line metal3 $xsink [expr {[pg_column 9] - $pg_arm}] $pg_delay_ysink
    foreach x [list [expr {[pg_column 5] + $pg_arm}] [expr {[pg_column 7] + $pg_arm}] [expr {[pg_column 9] - $pg_arm}]] {
        pg_rect metal2 [expr {$x - 0.15}] $pg_delay_yujog [expr {$x + 0.15}] $pg_delay_ysink
        pg_via2 $x $pg_delay_ysink
    }
    set xa [expr {[pg_column 9] + $pg_arm}]
    set xb [expr {[pg_column 11] + $pg_arm}]
    pg_line metal2 $xa $xb $pg_delay_ysink
    pg_vwire metal2 $xa $pg_delay_yujog $pg_delay_ysink
    pg_vwire metal2 $xb $pg_delay_yujog $pg_delay_ysink

    # VBN along the leg gates
    pg_rect metal1 [expr {[pg_column 5] - 0.13}] [expr {$pg_delay_yngate + 0.16}] \
        [expr {[pg_column 12] + 0.13}] [expr {$pg_delay_yngate + 0.32}]
    set xvbn [expr {[pg_column 7] + $pg_pitch / 2.0}]
    pg_land $xvbn $ypad

    # Ramp island
    foreach c {2 3} {
        pg_rect metal1 [expr {[pg_column $c] - 0.13}] $pg_delay_yngate [expr {[pg_column $c] + 0.13}] $pg_delay_ypgate
    }
    set xramp [expr {[pg_column 3] - $pg_arm}]
    set xrampcap [expr {[pg_column 1] + $pg_arm}]
    pg_rect metal1 [pg_column 1] [expr {$pg_delay_yngate + 0.16}] $xramp [expr {$pg_delay_yngate + 0.32}]
    pg_vwire metal2 $xramp $pg_delay_ybjog $pg_delay_ypjog
    pg_vwire metal2 $xrampcap $ypad $pg_delay_ypjog
    pg_via1 $xramp $ypad
    pg_via1 $xrampcap $ypad
    set xout [expr {[pg_column 2] - $pg_arm}]
    pg_vwire metal2 $xout $pg_delay_ybjog $pg_delay_ypjog
    pg_land [pg_column 3] $ymid

    # trimcap from XMP2 down to the XMN3 gate
    set xcap [expr {[pg_column 1] - $pg_arm}]
    pg_vwire metal2 $xcap $ypad $pg_delay_ypjog
    pg_via1 $xcap $ypad
    pg_rect metal1 [pg_column 0] [expr {$pg_delay_yngate + 0.16}] $xcap [expr {$pg_delay_yngate + 0.32}]

    # Code inverters, input on the gate link and output up from the lower jog
    foreach c {14 15 16} net {TRIM0 TRIM1 TRIM2} out {trim0b trim1b trim2b} {
        pg_rect metal1 [expr {[pg_column $c] - 0.13}] $pg_delay_yngate [expr {[pg_column $c] + 0.13}] $pg_delay_ypgate
        pg_via1 [pg_column $c] $ymid
        pg_stub $net [pg_column $c] $ymid n
        pg_stub $out [expr {[pg_column $c] - $pg_arm}] $pg_delay_ybjog n
    }
    foreach name {XMN12 XMN13 XMN14 XMN15 XMP2} net {trim1b trim2b trim2b trim1b trim0b} {
        lassign $pg_pads($name) x y
        pg_via1 $x $y
        pg_stub $net $x $y n
    }

    # Code tracks above the VDD rail, ports at the island end
    set edge [expr {[pg_column 0] - $pg_pitch / 2.0}]
    set right [expr {[pg_column 16] + $pg_pitch / 2.0}]
    set extra {}
    foreach net {TRIM0 TRIM1 TRIM2} {lappend extra [list $net $edge]}
    set tracks [pg_tracks $extra]
    set ytop [expr {$pg_delay_ytrack + ([pg_count $tracks] - 1) * $pg_track}]
    array set level [pg_channel $tracks $ytop]

    # Rails, with taps and NWell only where the PMOS stand. Rails and wells
    # reach the ends of the tracks, so that stages placed side by side join.
    set outer [expr {$edge - 0.15}]
    set outer_right [expr {$right + 0.15}]
    pg_supply n $outer $outer_right 0.0
    pg_rect metal1 $outer [expr {$pg_delay_yvdd - 0.3}] $outer_right [expr {$pg_delay_yvdd + 0.3}]
    foreach {xa xb} [list $outer [expr {[pg_column 3] + 1.1}] [expr {[pg_column 14] - 1.1}] $outer_right] {
        pg_supply p [expr {$xa + 0.1}] [expr {$xb - 0.1}] $pg_delay_yvdd
        pg_rect nwell $xa [expr {$pg_delay_ypgate - 0.5}] $xb [expr {$pg_delay_yvdd + 0.7}]
    }

    # Ports
    pg_pin IN metal2 [pg_column 3] $ymid
    pg_pin OUT metal2 $xout $ymid
    pg_pin VBN metal2 $xvbn $ypad
    foreach net {TRIM0 TRIM1 TRIM2} {
        pg_pin $net metal3 $edge $level($net)
    }
    pg_pin VDD metal1 [expr {$edge + 0.3}] $pg_delay_yvdd
    pg_pin VSS metal1 [expr {$edge + 0.3}] 0.0

    lassign [pg_shift] dx dy
    select top cell
    set pg_delay_size [lrange [select bbox] 2 3]
    select clear
    array unset pg_delay_pins
    set pg_delay_pins(IN)  [list [expr {[pg_column 3] - $dx}] [expr {$ymid - $dy}]]
    set pg_delay_pins(OUT) [list [expr {$xout - $dx}] [expr {$ymid - $dy}]]
    set pg_delay_pins(VBN) [list [expr {$xvbn - $dx}] [expr {$ypad - $dy}]]
    foreach net {TRIM0 TRIM1 TRIM2} {
        set pg_delay_pins($net) [list [expr {$edge - $dx}] [expr {$level($net) - $dy}]]
    }
    set pg_delay_pins(VDD) [list [expr {$edge - $dx}] [expr {$pg_delay_yvdd - $dy}]]
    set pg_delay_pins(VSS) [list [expr {$edge - $dx}] [expr {-$dy}]]
    pg_write hoycs_delay
}


# ----------------------------------------------------------------------------
# hoycs_pgen
# ----------------------------------------------------------------------------

# Columns run from the HOLD outputs through DWEN, WDONE and the WACT gates to
# IWEN and the lead chain, which end under the two stages
set pg_pgen_nrow {
    {XMN23  n 0.6  0.13 HOLDB    holdhigh VSS      0}
    {XMN22  n 0.15 0.13 holdhigh holdlow  VSS      1}
    {XMN21  n 0.6  0.13 HOLD     holdlow  VSS      2}
    {XMN24  n 0.4  0.13 holdlow  CK       VSS      3}
    {XMN20  n 0.3  0.13 holdlow  DWEN     VSS      4}
    {XMN9   n 2.2  0.13 DWEN     dwenb    VSS      5}
    {XMN10  n 0.15 0.13 write1   DWEN     VSS      6}
    {XMN11  n 0.15 0.13 write2   write1   VSS      7}
    {XMN12  n 0.15 0.4  write3   write2   VSS      8}
    {XMN13  n 0.15 0.4  write4   write3   VSS      9}
    {XMN14  n 0.15 0.4  write5   write4   VSS      10}
    {XMN15  n 0.15 0.4  write6   write5   VSS      11}
    {XMN17  n 0.3  0.13 wdone1   write6   VSS      12}
    {XMN18  n 0.3  0.13 WDONE    wdoneb   VSS      13}
    {XMN16  n 0.3  0.13 wdoneb   WACT     wdone1   14}
    {XMN19  n 0.3  0.13 holdlow  WACT     VSS      15}
    {XMN8   n 0.7  0.13 dwen1    WACT     VSS      16}
    {XMN7   n 0.7  0.13 dwenb    IWEN     dwen1    17}
    {XMN4   n 1.5  0.13 IWEN     iwenb    VSS      18}
    {XMN2   n 0.8  0.13 iwenb    WACT     iwen1    19}
    {XMN3   n 0.8  0.13 iwen1    second   VSS      20}
    {XMN25  n 0.15 0.13 lead1    WACT     VSS      21}
    {XMN26  n 0.15 0.13 lead2    lead1    VSS      22}
    {XMN27  n 0.15 0.13 lead3    lead2    VSS      23}
    {XMN28  n 0.15 0.13 lead4    lead3    VSS      24}
    {XMN29  n 0.15 0.26 lead5    lead4    VSS      25}
    {XMN30  n 0.15 0.26 lead6    lead5    VSS      26}
}

set pg_pgen_prow {
    {XMP27  p 1.2  0.13 HOLDB    holdhigh VDD      0}
    {XMP26  p 0.3  0.13 holdhigh holdlow  VDD      1}
    {XMP25  p 1.2  0.13 HOLD     holdlow  VDD      2}
    {XMP28  p 1.0  0.13 hold0    CK       VDD      3}
    {XMP24  p 1.0  0.13 holdlow  DWEN     hold1    4}
    {XMP13  p 4.4  0.13 DWEN     dwenb    VDD      5}
    {XMP14  p 0.3  0.13 write1   DWEN     VDD      6}
    {XMP15  p 0.3  0.13 write2   write1   VDD      7}
    {XMP16  p 0.3  0.4  write3   write2   VDD      8}
    {XMP17  p 0.3  0.4  write4   write3   VDD      9}
    {XMP18  p 0.3  0.4  write5   write4   VDD      10}
    {XMP19  p 0.3  0.4  write6   write5   VDD      11}
    {XMP21  p 0.3  0.13 wdoneb   write6   VDD      12}
    {XMP22  p 0.6  0.13 WDONE    wdoneb   VDD      13}
    {XMP20  p 0.3  0.13 wdoneb   WACT     VDD      14}
    {XMP23  p 1.0  0.13 hold1    WACT     hold0    15}
    {XMP12  p 0.9  0.13 dwenb    WACT     VDD      16}
    {XMP11  p 0.9  0.13 dwenb    IWEN     VDD      17}
    {XMP8   p 3.0  0.13 IWEN     iwenb    VDD      18}
    {XMP6   p 0.8  0.13 iwenb    WACT     VDD      19}
    {XMP7   p 0.8  0.13 iwenb    second   VDD      20}
    {XMP29  p 0.3  0.13 lead1    WACT     VDD      21}
    {XMP30  p 0.3  0.13 lead2    lead1    VDD      22}
    {XMP31  p 0.3  0.13 lead3    lead2    VDD      23}
    {XMP32  p 0.3  0.13 lead4    lead3    VDD      24}
    {XMP33  p 0.3  0.26 lead5    lead4    VDD      25}
    {XMP34  p 0.3  0.26 lead6    lead5    VDD      26}
}

# Bias chain from VSS up to VDD, left to right
set pg_bias_chain {XMP46 XMP45 XMP44 XMP43 XMP5 XMP4 XMP3 XMP2 XMP1}
set pg_bias_pitch 3.4
set pg_bias_tap   1.0

# Columns of the VBN stub, the MIM and its top plate via
proc pg_bias_columns {xb} {
    global pg_bias_pitch
    set vbn [expr {$xb + 4.5 * $pg_bias_pitch}]
    set mim [expr {$xb + 3.0}]
    return [list $vbn $mim [expr {$mim + 4.9}]]
}

# Nine diodes, each in its own NWell island with its body tap on its source,
# and the VBN decoupling MIM below them
proc pg_bias {xb level yvss yvdd} {
    global pg_bias_chain pg_bias_pitch pg_bias_tap
    lassign [pg_bias_columns $xb] xvbn xmim xtop
    set ytap [expr {$yvdd - $pg_bias_tap}]
    set ygate [expr {$ytap - 1.84}]
    set previous ""
    set index 0
    foreach name $pg_bias_chain {
        set x [expr {$xb + $index * $pg_bias_pitch}]
        set geometry [pg_mos p 1.0 0.13 $x $ygate bottom]
        set xd [dict get $geometry drain]
        set xs [dict get $geometry source]
        set ymid [expr {([dict get $geometry ylow] + [dict get $geometry yhigh]) / 2.0}]

        # Island and body tap on the source
        pg_rect nwell [expr {$x - 1.3}] [expr {$ygate - 0.65}] [expr {$x + 1.3}] [expr {$ytap + 0.45}]
        pg_rect nsd [expr {$x - 0.5}] [expr {$ytap - 0.15}] [expr {$x + 0.5}] [expr {$ytap + 0.15}]
        pg_rect nsc [expr {$x - 0.4}] [expr {$ytap - 0.08}] [expr {$x + 0.4}] [expr {$ytap + 0.08}]
        pg_rect metal1 [expr {$x - 0.5}] [expr {$ytap - 0.15}] [expr {$x + 0.5}] [expr {$ytap + 0.15}]
        pg_rect metal1 [expr {$xs - 0.13}] [dict get $geometry yhigh] [expr {$xs + 0.13}] $ytap

        # Gate to drain
        set gy2 [dict get $geometry gy2]
        pg_rect metal1 [expr {$x - 0.13}] [expr {$gy2 - 0.32}] [expr {$x + 0.13}] $gy2
        set yvia [expr {$gy2 - 0.16}]
        pg_via1 $x $yvia
        pg_via1 $xd $ymid
        pg_rect metal2 [expr {$xd - 0.15}] [expr {$yvia - 0.15}] [expr {$x + 0.15}] [expr {$yvia + 0.15}]
        pg_vwire metal2 $xd $yvia $ymid

        # Chain link from the source on the left
        if {$previous ne ""} {
            pg_rect metal1 $previous [expr {$ymid - 0.15}] $xd [expr {$ymid + 0.15}]
        }
        set previous $xs

        # Chain ends on the rails
        if {$index == 0} {
            pg_vwire metal2 $x $yvia $yvss
            pg_via1 $x $yvss
        }
        if {$name eq "XMP1"} {
            pg_rect metal1 $x $ytap [expr {$x + 0.3}] $yvdd
        }
        if {$name eq "XMP5"} {
            set vbnlink $ymid
        }
        incr index
    }

    # VBN stub from the link between XMP4 and XMP5
    pg_via1 $xvbn $vbnlink
    pg_vwire metal2 $xvbn $vbnlink $level
    pg_via2 $xvbn $level

    # MIM, top plate to the VBN track, bottom plate to the VSS rail
    set ycap [expr {$yvss + 3.8}]
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 5 l 5 doports 0}]
    pg_move $xmim $ycap

    # The cap generator leaves a fixed bounding box on the cell, which would
    # become a boundary at the origin in the GDS, so it is removed.
    property FIXED_BBOX {}
    pg_rect metal6 [expr {$xmim + 2.0}] [expr {$ycap - 0.9}] [expr {$xmim + 5.8}] [expr {$ycap + 0.9}]
    pg_rect metal6 [expr {$xmim + 4.0}] [expr {min($ycap, $level) - 0.9}] \
        [expr {$xmim + 5.8}] [expr {max($ycap, $level) + 0.9}]
    pg_rect via5 [expr {$xtop - 0.31}] [expr {$level - 0.31}] [expr {$xtop + 0.31}] [expr {$level + 0.31}]
    pg_stack $xtop $level 3 5
    pg_rect metal5 [expr {$xmim - 0.4}] [expr {$yvss - 0.3}] [expr {$xmim + 0.4}] [expr {$ycap - 3.0}]
    pg_stack $xmim $yvss 1 5
}

proc pg_pgen {} {
    global pg_pgen_nrow pg_pgen_prow pg_pitch pg_bias_pitch pg_delay_pins pg_delay_size
    pg_fresh hoycs_pgen

    # Bias group at the left end, then the logic rows
    set xb 22.0
    set x0 [expr {$xb + 8 * $pg_bias_pitch + 1.7 + 2.5 + $pg_pitch / 2.0}]
    lassign [pg_bias_columns $xb] xvbn xmim xtop
    set width [lindex $pg_delay_size 0]

    # The stages sit above the rows, mirrored about the junction so that
    # first stays inside the ramp islands and second comes down on XMN3.
    set xsecond [expr {$x0 + 20 * $pg_pitch}]
    set junction [expr {$xsecond + [lindex $pg_delay_pins(OUT) 0]}]
    set xlead [expr {$junction + [lindex $pg_delay_pins(IN) 0]}]
    set xbias [expr {$junction - [lindex $pg_delay_pins(VBN) 0]}]

    set extra [list [list VBN $xvbn] [list VBN $xtop] [list VBN $xbias] \
        [list second $xsecond] [list lead6 $xlead]]
    set block [pg_block $pg_pgen_prow $pg_pgen_nrow $extra $x0]
    array set level [dict get $block levels]
    set yvss [dict get $block yvss]
    set yvdd [dict get $block yvdd]

    pg_bias $xb $level(VBN) $yvss $yvdd

    # Rails over the bias group
    set xleft [expr {$xb - 1.7}]
    pg_rect metal1 $xleft [expr {$yvss - 0.3}] [dict get $block x1] [expr {$yvss + 0.3}]
    pg_rect metal1 $xleft [expr {$yvdd - 0.3}] [dict get $block x1] [expr {$yvdd + 0.3}]

    # Stages
    set ybase [expr {$yvdd + 1.6}]
    box values [pg_um $junction]um [pg_um $ybase]um [pg_um $junction]um [pg_um $ybase]um
    getcell build/layout/hoycs_delay.mag
    identify first_stage
    select clear
    set xmirror [expr {$junction - $width}]
    box values [pg_um $xmirror]um [pg_um $ybase]um [pg_um $xmirror]um [pg_um $ybase]um
    getcell build/layout/hoycs_delay.mag
    identify second_stage
    select clear
    select cell second_stage
    sideways
    select clear
    foreach port [array names pg_delay_pins] {
        lassign $pg_delay_pins($port) px py
        set pin(first,$port)  [list [expr {$junction + $px}] [expr {$ybase + $py}]]
        set pin(second,$port) [list [expr {$junction - $px}] [expr {$ybase + $py}]]
    }

    # first, over the islands on Metal3
    lassign $pin(second,IN) xa ya
    set xc [lindex $pin(first,OUT) 0]
    set yfirst [expr {$ya + 1.4}]
    foreach x [list $xa $xc] {
        pg_via2 $x $ya
        pg_vwire metal3 $x $ya $yfirst
    }
    pg_line metal3 $xa $xc $yfirst

    # second and lead6 down to their tracks on Metal4
    foreach {stage port net} {second OUT second first IN lead6} {
        lassign $pin($stage,$port) x y
        pg_stack $x $y 2 4
        pg_vwire metal4 $x $level($net) $y
        pg_stack $x $level($net) 3 4
    }

    # VBN of both stages on Metal5, joined below the stages rather than over
    # the ramp islands, and down to the bias track
    lassign $pin(second,VBN) xa y
    lassign $pin(first,VBN) xc
    set yjoin [expr {$ybase - 0.8}]
    foreach x [list $xa $xc] {
        pg_stack $x $y 2 5
        pg_rect metal5 [expr {$x - 0.2}] $yjoin [expr {$x + 0.2}] $y
    }
    pg_rect metal5 [expr {$xa - 0.2}] [expr {$yjoin - 0.2}] [expr {$xc + 0.2}] [expr {$yjoin + 0.2}]
    pg_stack $xa $level(VBN) 3 5
    pg_rect metal5 [expr {$xa - 0.2}] $level(VBN) [expr {$xa + 0.2}] $yjoin

    # Supplies of the stages, VDD at the left end and VSS at the right end
    set x2 [dict get $block x2]
    set ystagevdd [expr {$ybase + [lindex $pg_delay_pins(VDD) 1]}]
    set ystagevss [expr {$ybase + [lindex $pg_delay_pins(VSS) 1]}]
    set xstrap [expr {$xmirror - 0.9}]
    pg_rect metal1 [expr {$xstrap - 0.3}] [expr {$yvdd - 0.3}] [expr {$xstrap + 0.3}] [expr {$ystagevdd + 0.3}]
    pg_rect metal1 [expr {$xstrap - 0.3}] [expr {$ystagevdd - 0.3}] [expr {$xmirror + 0.5}] [expr {$ystagevdd + 0.3}]
    set xstrap [expr {$junction + $width + 0.9}]
    pg_rect metal1 [expr {$xstrap - 0.3}] [expr {$yvss - 0.3}] [expr {$xstrap + 0.3}] [expr {$ystagevss + 0.3}]
    pg_rect metal1 [expr {$junction + $width - 0.5}] [expr {$ystagevss - 0.3}] [expr {$xstrap + 0.3}] [expr {$ystagevss + 0.3}]
    pg_rect metal1 $x2 [expr {$yvss - 0.3}] [expr {$xstrap + 0.3}] [expr {$yvss + 0.3}]

    # Ports
    array set plan [dict get $block tracks]
    foreach port {WACT CK IWEN DWEN HOLD HOLDB WDONE} {
        pg_pin $port metal3 [lindex $plan($port) 1] $level($port)
    }
    foreach port {TRIM0 TRIM1 TRIM2} {
        lassign $pin(first,$port) x y
        pg_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        pg_pin $port metal3 $x $y
    }
    pg_pin VDD metal1 [expr {$xleft + 0.3}] $yvdd
    pg_pin VSS metal1 [expr {$xleft + 0.3}] $yvss

    pg_shift
    pg_write hoycs_pgen
}

pg_delay
pg_pgen

quit -noprompt
