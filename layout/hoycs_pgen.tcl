# ----------------------------------------------------------------------------
# layout/hoycs_pgen.tcl
# Draws the window generator and its delay stages
# ----------------------------------------------------------------------------

# Grid of the device rows (um)
set pg_pitch      2.2
set pg_arm        0.75
set pg_track      0.6
set pg_rail       0.3
set pg_jog        0.75
set pg_clear      10.0

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Width and length (um) of every device, by cell and schematic instance
set pg_sizes {
    hoycs_pgen   XMP1         1.0    0.13
    hoycs_pgen   XMP2         1.0    0.13
    hoycs_pgen   XMP3         1.0    0.13
    hoycs_pgen   XMP4         1.0    0.13
    hoycs_pgen   XMP5         1.0    0.13
    hoycs_pgen   XMP43        1.0    0.13
    hoycs_pgen   XMP44        1.0    0.13
    hoycs_pgen   XMP45        1.0    0.13
    hoycs_pgen   XMP46        1.0    0.13
    hoycs_pgen   XC1          5.0    5.0
    hoycs_pgen   XMN2         0.4    0.13
    hoycs_pgen   XMN3         0.4    0.13
    hoycs_pgen   XMP6         0.3    0.13
    hoycs_pgen   XMP7         0.3    0.13
    hoycs_pgen   XMN4         0.2    0.13
    hoycs_pgen   XMP8         0.4    0.13
    hoycs_pgen   XMN5         0.8    0.13
    hoycs_pgen   XMN6         0.8    0.13
    hoycs_pgen   XMP9         0.5    0.13
    hoycs_pgen   XMP10        0.5    0.13
    hoycs_pgen   XMN7         1.2    0.13
    hoycs_pgen   XMP11        2.4    0.13
    hoycs_pgen   XMP12        0.6    0.13
    hoycs_pgen   XMN8         0.4    0.13
    hoycs_pgen   XMN9         0.4    0.13
    hoycs_pgen   XMN10        0.4    0.13
    hoycs_pgen   XMP13        0.8    0.13
    hoycs_pgen   XMN11        0.4    0.13
    hoycs_pgen   XMP14        1.2    0.13
    hoycs_pgen   XMN13        0.5    0.13
    hoycs_pgen   XMN14        0.5    0.13
    hoycs_pgen   XMP15        2      0.13
    hoycs_pgen   XMP16        2      0.13
    hoycs_pgen   XMN15        1.5    0.13
    hoycs_pgen   XMN26        1.5    0.13
    hoycs_pgen   XMP17        2.5    0.13
    hoycs_pgen   XMP28        2.5    0.13
    hoycs_pgen   XMN16        3      0.13
    hoycs_pgen   XMP18        6      0.13
    hoycs_pgen   XMN17        0.15   0.13
    hoycs_pgen   XMP19        0.3    0.13
    hoycs_pgen   XMN18        0.15   0.13
    hoycs_pgen   XMP20        0.3    0.13
    hoycs_pgen   XMN19        0.3    0.13
    hoycs_pgen   XMP21        0.6    0.13
    hoycs_pgen   XMN20        0.3    0.13
    hoycs_pgen   XMP22        0.6    0.13
    hoycs_pgen   XMN21        0.3    0.13
    hoycs_pgen   XMP23        0.6    0.13
    hoycs_pgen   XMN22        0.3    0.13
    hoycs_pgen   XMP24        0.6    0.13
    hoycs_pgen   XMN23        0.6    0.13
    hoycs_pgen   XMN24        0.6    0.13
    hoycs_pgen   XMP25        0.6    0.13
    hoycs_pgen   XMP26        0.6    0.13
    hoycs_delay  XMP1         0.5    0.13
    hoycs_delay  XMN1         0.6    0.13
    hoycs_delay  XMN2         0.3    0.3
    hoycs_delay  XMP2         0.3    0.13
    hoycs_delay  XMN3         0.3    0.3
    hoycs_delay  XMN4         0.3    0.13
    hoycs_delay  XMN5         0.3    0.13
    hoycs_delay  XMN6         0.3    0.13
    hoycs_delay  XMN7         0.3    0.13
    hoycs_delay  XMN8         0.3    0.13
    hoycs_delay  XMN9         0.3    0.13
    hoycs_delay  XMN10        0.3    0.13
    hoycs_delay  XMN11        0.3    0.13
    hoycs_delay  dummy_left   0.3    0.13
    hoycs_delay  dummy_right  0.3    0.13
    hoycs_delay  XMN12        0.6    0.13
    hoycs_delay  XMN13        1.2    0.13
    hoycs_delay  XMN14        1.2    0.13
    hoycs_delay  XMN15        1.2    0.13
    hoycs_delay  XMN16        0.4    0.13
    hoycs_delay  XMP3         0.6    0.13
    hoycs_delay  XMN17        0.15   0.13
    hoycs_delay  XMP4         0.15   0.13
    hoycs_delay  XMN18        0.15   0.13
    hoycs_delay  XMP5         0.15   0.13
    hoycs_delay  XMN19        0.15   0.13
    hoycs_delay  XMP6         0.15   0.13
}

proc pg_size {cell name} {
    global pg_sizes
    foreach {owner device w l} $pg_sizes {
        if {$owner eq $cell && $device eq $name} {
            return [list $w $l]
        }
    }
    error "pg_size: no size for $name in $cell"
}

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

# A row holds devices {name drain gate source column}, sized from pg_sizes.
# The N row has its gates up to the channel and its rail below, the P row is
# mirrored.
proc pg_rowheight {devices} {
    set height 0.3
    foreach device $devices {
        set w [lindex [pg_size hoycs_pgen [lindex $device 0]] 0]
        if {$w > $height} {set height $w}
    }
    return $height
}

proc pg_stub {net x y side} {
    global pg_stubs
    lappend pg_stubs [list $net [expr {double($x)}] $y $side]
}

# Stub columns of a row, before its height is known
proc pg_plan {devices side x0 rails} {
    global pg_pitch pg_arm
    foreach device $devices {
        lassign $device name drain gate source column
        set x [expr {$x0 + $column * $pg_pitch}]
        foreach {net offset} [list $gate 0 $drain -$pg_arm $source $pg_arm] {
            if {$net ni $rails} {pg_stub $net [expr {$x + $offset}] 0 $side}
        }
    }
}

# Gates on a net of ties go to the far rail, not to the channel
proc pg_row {devices side x0 ygate yrail rails ties} {
    global pg_pitch pg_arm pg_ties
    set kind [expr {$side eq "n" ? "n" : "p"}]
    set gate_side [expr {$side eq "n" ? "top" : "bottom"}]
    set xmin 1e9
    set xmax -1e9
    foreach device $devices {
        lassign $device name drain gate source column
        lassign [pg_size hoycs_pgen $name] w l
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
        if {$gate in $ties} {
            lappend pg_ties [list $x $yvia]
        } else {
            pg_stub $gate $x $yvia $side
        }

        # Drain and source strips
        foreach {terminal net offset} [list drain $drain -$pg_arm source $source $pg_arm] {
            set xc [dict get $geometry $terminal]
            if {$net in $rails} {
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

# Facing arms of two neighbouring devices, when nothing else is on their
# net, are joined on Metal2 beside the row and take no track
proc pg_links {extra draw} {
    global pg_stubs
    set long {}
    foreach item $extra {lappend long [lindex $item 0]}
    array set stubs {}
    foreach stub $pg_stubs {
        lappend stubs([lindex $stub 0]) $stub
    }
    set kept {}
    foreach net [array names stubs] {
        if {[llength $stubs($net)] == 2 && $net ni $long} {
            lassign $stubs($net) a b
            lassign $a name xa ya sa
            lassign $b name xb yb sb
            if {$sa eq $sb && abs($xa - $xb) < 1.0 && abs($ya - $yb) < 0.01} {
                if {$draw} {
                    pg_rect metal2 [expr {min($xa, $xb) - 0.15}] [expr {$ya - 0.15}] \
                        [expr {max($xa, $xb) + 0.15}] [expr {$ya + 0.15}]
                }
                continue
            }
        }
        set kept [concat $kept $stubs($net)]
    }
    set pg_stubs $kept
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
# Nets in last take the lowest tracks, below every other net.
proc pg_tracks {extra {last {}}} {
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
            set free [expr {$net ni $last || [llength $placed] >= [llength $nets] - [llength $last]}]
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

# PMOS on a supply of their own, as {net x}
proc pg_islands {devices x0 main} {
    global pg_pitch
    set islands {}
    foreach device $devices {
        lassign $device name drain gate source column
        foreach net [list $drain $source] {
            if {[string match VDD* $net] && $net ne $main} {
                lappend islands [list $net [expr {$x0 + $column * $pg_pitch}]]
                break
            }
        }
    }
    return $islands
}

# VDD rail, well and taps of the P row, broken around each island. An island
# keeps 1.8 um (NW.b1) to the VDD well, and VDD crosses its rail on Metal2.
proc pg_prail {x1 x2 ypgate yvdd islands} {
    global pg_rail
    set ylow [expr {$ypgate - 0.5}]
    set yhigh [expr {$yvdd + 0.7}]
    set wells [list [expr {$x1 - 0.1}]]
    set rails [list $x1]
    foreach island [lsort -real -index 1 $islands] {
        lassign $island net x
        pg_rect nwell [expr {$x - 0.95}] $ylow [expr {$x + 0.95}] $yhigh
        pg_supply p [expr {$x - 0.75}] [expr {$x + 0.75}] $yvdd
        lappend wells [expr {$x - 2.75}] [expr {$x + 2.75}]
        lappend rails [expr {$x - 1.05}] [expr {$x + 1.05}]
        pg_via1 [expr {$x - 1.25}] $yvdd
        pg_via1 [expr {$x + 1.25}] $yvdd
        pg_rect metal2 [expr {$x - 1.4}] [expr {$yvdd - 0.15}] [expr {$x + 1.4}] [expr {$yvdd + 0.15}]
    }
    lappend wells [expr {$x2 + 0.1}]
    lappend rails $x2
    foreach {a b} $rails {
        pg_rect metal1 $a [expr {$yvdd - $pg_rail}] $b [expr {$yvdd + $pg_rail}]
    }
    foreach {a b} $wells {
        pg_rect nwell $a $ylow $b $yhigh
        pg_rect nsd [expr {$a + 0.3}] [expr {$yvdd - 0.15}] [expr {$b - 0.3}] [expr {$yvdd + 0.15}]
        pg_rect nsc [expr {$a + 0.4}] [expr {$yvdd - 0.08}] [expr {$b - 0.4}] [expr {$yvdd + 0.08}]
    }
}

# Two rows facing one channel
proc pg_block {prow nrow extra last x0} {
    global pg_stubs pg_ties pg_track pg_rail pg_jog pg_pitch
    set pg_stubs {}
    set pg_ties {}
    set prails {VDD VDDS VDDD}

    # N row above its VSS rail at y = 0
    set nheight [pg_rowheight $nrow]
    set yvss 0.0
    set ynjog [expr {$yvss + $pg_jog}]
    set yngate [expr {$ynjog + 0.45 + $nheight + 0.14}]
    set nspan [pg_row $nrow n $x0 $yngate $yvss VSS VDD]

    # Channel sized from the stub columns of both rows
    set drawn $pg_stubs
    pg_plan $prow p $x0 $prails
    pg_links $extra 0
    set tracks [pg_tracks $extra $last]
    set count [pg_count $tracks]
    set pg_stubs $drawn

    # P row above the channel
    set pheight [pg_rowheight $prow]
    set ybottom [expr {$yngate + 0.16 + 0.6}]
    set ytop [expr {$ybottom + ($count - 1) * $pg_track}]
    set ypgate [expr {$ytop + 0.6 + 0.16}]
    set ypjog [expr {$ypgate + 0.45 + $pheight + 0.14}]
    set yvdd [expr {$ypjog + $pg_jog}]
    set pspan [pg_row $prow p $x0 $ypgate $yvdd $prails {}]
    pg_links $extra 1
    set levels [pg_channel $tracks $ytop]

    # Rails and wells
    set x1 [expr {min([lindex $nspan 0], [lindex $pspan 0])}]
    set x2 [expr {max([lindex $nspan 1], [lindex $pspan 1])}]
    set islands [pg_islands $prow $x0 VDD]
    pg_supply n $x1 $x2 $yvss
    pg_prail $x1 $x2 $ypgate $yvdd $islands

    # Tied gates in a row are joined, and go up to VDD where no PMOS stands
    set columns {}
    foreach device $prow {
        lappend columns [expr {$x0 + [lindex $device 4] * $pg_pitch}]
    }
    set previous ""
    foreach tie [lsort -real -index 0 $pg_ties] {
        lassign $tie x y
        if {$previous ne "" && abs($x - $previous - $pg_pitch) < 0.01} {
            pg_line metal2 $previous $x $y
        }
        if {[lsearch -real $columns $x] < 0} {
            pg_vwire metal2 $x $y $yvdd
            pg_via1 $x $yvdd
        }
        set previous $x
    }
    return [dict create levels $levels tracks $tracks yvss $yvss yvdd $yvdd \
        x1 $x1 x2 $x2 ytop $ytop ybottom $ybottom islands $islands]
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
# inverters. Each row entry is {name kind left gate right column}.
set pg_delay_lower {
    {XMN3         n VSS      trimcap  VSS      0}
    {XMN2         n VSS      ramp     VSS      1}
    {XMN16        n OUT      ramp     VSS      2}
    {XMN1         n ramp     IN       sink     3}
    {dummy_left   n VSS      VSS      VSS      4}
    {XMN5         n legb     VBN      VSS      5}
    {XMN6         n legc     VBN      VSS      6}
    {XMN7         n legc     VBN      VSS      7}
    {XMN8         n legc     VBN      VSS      8}
    {XMN4         n sink     VBN      VSS      9}
    {XMN9         n legbc    VBN      VSS      10}
    {XMN10        n legbc    VBN      VSS      11}
    {XMN11        n legbc    VBN      VSS      12}
    {dummy_right  n VSS      VSS      VSS      13}
    {XMN17        n trim0b   TRIM0    VSS      14}
    {XMN18        n trim1b   TRIM1    VSS      15}
    {XMN19        n trim2b   TRIM2    VSS      16}
}

# Upper row: PMOS facing the lower row with gates down, and the leg switches
# over the legs with gates up and no NWell
set pg_delay_upper {
    {XMP2         p trimcap  trim0b   ramp     1}
    {XMP3         p OUT      ramp     VDD      2}
    {XMP1         p ramp     IN       VDD      3}
    {XMN12        n legb     trim1b   sink     5}
    {XMN13        n legc     trim2b   sink     7}
    {XMN14        n sink     trim2b   legbcmid 9}
    {XMN15        n legbc    trim1b   legbcmid 11}
    {XMP4         p trim0b   TRIM0    VDD      14}
    {XMP5         p trim1b   TRIM1    VDD      15}
    {XMP6         p trim2b   TRIM2    VDD      16}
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
        lassign $device name kind left gate right column
        lassign [pg_size hoycs_delay $name] w l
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

# Columns run from the IWEN gate under the stages through SHR and the dummy
# capture to the DWEN gate, then the WDONE gates, the DWEN driver and the
# write timer, whose last stage runs back to XMN24. The PMOS on VDDS and VDDD
# stand alone in columns 6 and 19, with no PMOS in the columns either side.
# Column 18 carries VSS up to the stages.
set pg_pgen_nrow {
    {XMN2   iwenb    WACT     iwen1    0}
    {XMN3   iwen1    second   VSS      1}
    {XMN4   IWEN     iwenb    VSS      2}
    {XMN5   shrb     WACT     shr1     3}
    {XMN6   shr1     iwenb    VSS      4}
    {XMN7   SHR      shrb     VSS      5}
    {XMN8   dcap     VDD      dc1      6}
    {XMN9   dc1      VDD      dc2      7}
    {XMN10  dc2      SHR      VSS      8}
    {XMN11  dcapb    dcap     VSS      9}
    {XMN13  dwenpre  dcapb    VSS      11}
    {XMN14  VSS      iwenb    dwenpre  12}
    {XMN15  dwenb    dwenpre  dw2      13}
    {XMN26  dw2      WDONEB   VSS      14}
    {XMN23  WDONEB   WACT     wdone1   16}
    {XMN24  wdone1   write6   VSS      17}
    {XMN16  DWEN     dwenb    VSS      19}
    {XMN17  write1   DWEN     VSS      21}
    {XMN18  write2   write1   VSS      22}
    {XMN19  write3   write2   VSS      23}
    {XMN20  write4   write3   VSS      24}
    {XMN21  write5   write4   VSS      25}
    {XMN22  write6   write5   VSS      26}
}

set pg_pgen_prow {
    {XMP6   iwenb    WACT     VDD      0}
    {XMP7   VDD      second   iwenb    1}
    {XMP8   IWEN     iwenb    VDD      2}
    {XMP9   shrb     WACT     VDD      3}
    {XMP10  VDD      iwenb    shrb     4}
    {XMP11  SHR      shrb     VDDS     6}
    {XMP12  VDD      SHR      dcap     8}
    {XMP13  dcapb    dcap     VDD      9}
    {XMP14  VDD      dcap     VDD      10}
    {XMP16  dwenpre  dcapb    dw1      11}
    {XMP15  dw1      iwenb    VDD      12}
    {XMP17  dwenb    dwenpre  VDD      13}
    {XMP28  VDD      WDONEB   dwenb    14}
    {XMP25  WDONEB   WACT     VDD      16}
    {XMP26  VDD      write6   WDONEB   17}
    {XMP18  DWEN     dwenb    VDDD     19}
    {XMP19  write1   DWEN     VDD      21}
    {XMP20  write2   write1   VDD      22}
    {XMP21  write3   write2   VDD      23}
    {XMP22  write4   write3   VDD      24}
    {XMP23  write5   write4   VDD      25}
    {XMP24  write6   write5   VDD      26}
}
set pg_pgen_vss_column 18

# Bias chain from VSS up to VDD, left to right
set pg_bias_chain {XMP46 XMP45 XMP44 XMP43 XMP5 XMP4 XMP3 XMP2 XMP1}
set pg_bias_pitch 3.4
set pg_bias_tap   1.0

# Nine diodes, each in its own NWell island with its body tap on its source,
# and the VBN decoupling MIM below them. VBN leaves on Metal5 at yvbn.
proc pg_bias {xb yvbn yvss yvdd} {
    global pg_bias_chain pg_bias_pitch pg_bias_tap
    set xvbn [expr {$xb + 4.5 * $pg_bias_pitch}]
    set ytap [expr {$yvdd - $pg_bias_tap}]
    set wmax 0.0
    foreach name $pg_bias_chain {
        set wmax [expr {max($wmax, [lindex [pg_size hoycs_pgen $name] 0])}]
    }
    set ygate [expr {$ytap - 0.84 - $wmax}]
    set previous ""
    set index 0
    foreach name $pg_bias_chain {
        set x [expr {$xb + $index * $pg_bias_pitch}]
        lassign [pg_size hoycs_pgen $name] w l
        set geometry [pg_mos p $w $l $x $ygate bottom]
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

    # VBN up from the link between XMP4 and XMP5
    pg_stack $xvbn $vbnlink 1 5
    pg_rect metal5 [expr {$xvbn - 0.2}] $vbnlink [expr {$xvbn + 0.2}] $yvbn

    # MIM, drawn about its centre, top plate up to VBN, bottom plate to the
    # VSS rail
    lassign [pg_size hoycs_pgen XC1] w l
    set half [expr {$w / 2.0}]
    set xmim [expr {$xb + 0.5 + $half}]
    set ycap [expr {$yvss + 1.3 + $l / 2.0}]
    set xtop [expr {$xmim + $half + 2.4}]
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    pg_move $xmim $ycap

    # The cap generator leaves a fixed bounding box on the cell, which would
    # become a boundary at the origin in the GDS, so it is removed.
    property FIXED_BBOX {}
    pg_rect metal6 [expr {$xtop - 2.9}] [expr {$ycap - 0.9}] [expr {$xtop + 0.9}] [expr {$ycap + 0.9}]
    pg_rect metal6 [expr {$xtop - 0.9}] [expr {$ycap - 0.9}] [expr {$xtop + 0.9}] [expr {$yvbn + 0.9}]
    pg_rect via5 [expr {$xtop - 0.31}] [expr {$yvbn - 0.31}] [expr {$xtop + 0.31}] [expr {$yvbn + 0.31}]
    pg_rect metal5 [expr {$xmim - 0.4}] [expr {$yvss - 0.3}] [expr {$xmim + 0.4}] [expr {$ycap - $l / 2.0 - 0.5}]
    pg_stack $xmim $yvss 1 5
    return [expr {min($xvbn, $xtop)}]
}

proc pg_pgen {} {
    global pg_pgen_nrow pg_pgen_prow pg_pgen_vss_column pg_pitch pg_bias_pitch
    global pg_delay_pins pg_delay_size
    pg_fresh hoycs_pgen

    # Bias group at the left end, then the logic rows
    set xb 22.0
    set x0 [expr {$xb + 8 * $pg_bias_pitch + 1.7 + 2.5 + $pg_pitch / 2.0}]
    set width [lindex $pg_delay_size 0]

    # The stages sit above the rows, XD2 mirrored about the junction, so that
    # first stays inside the ramp islands and second comes down on XMN3.
    set xsecond [expr {$x0 + $pg_pitch}]
    set junction [expr {$xsecond + [lindex $pg_delay_pins(OUT) 0]}]
    set xwact [expr {$junction + [lindex $pg_delay_pins(IN) 0]}]

    # WACT runs nearly the length of the rows, so it takes the bottom track,
    # away from the long iwenb track
    set extra [list [list second $xsecond] [list WACT $xwact]]
    set block [pg_block $pg_pgen_prow $pg_pgen_nrow $extra WACT $x0]
    array set level [dict get $block levels]
    set yvss [dict get $block yvss]
    set yvdd [dict get $block yvdd]
    set ybase [expr {$yvdd + 1.6}]
    set yvbn [expr {$ybase - 0.8}]

    set xvbn [pg_bias $xb $yvbn $yvss $yvdd]

    # Rails over the bias group
    set xleft [expr {$xb - 1.7}]
    pg_rect metal1 $xleft [expr {$yvss - 0.3}] [dict get $block x1] [expr {$yvss + 0.3}]
    pg_rect metal1 $xleft [expr {$yvdd - 0.3}] [dict get $block x1] [expr {$yvdd + 0.3}]

    # Stages
    box values [pg_um $junction]um [pg_um $ybase]um [pg_um $junction]um [pg_um $ybase]um
    getcell build/layout/hoycs_delay.mag
    identify XD1
    select clear
    set xmirror [expr {$junction - $width}]
    box values [pg_um $xmirror]um [pg_um $ybase]um [pg_um $xmirror]um [pg_um $ybase]um
    getcell build/layout/hoycs_delay.mag
    identify XD2
    select clear
    select cell XD2
    sideways
    select clear
    foreach port [array names pg_delay_pins] {
        lassign $pg_delay_pins($port) px py
        set pin(XD1,$port) [list [expr {$junction + $px}] [expr {$ybase + $py}]]
        set pin(XD2,$port) [list [expr {$junction - $px}] [expr {$ybase + $py}]]
    }

    # first, over the islands on Metal3
    lassign $pin(XD2,IN) xa ya
    set xc [lindex $pin(XD1,OUT) 0]
    set yfirst [expr {$ya + 1.4}]
    foreach x [list $xa $xc] {
        pg_via2 $x $ya
        pg_vwire metal3 $x $ya $yfirst
    }
    pg_line metal3 $xa $xc $yfirst

    # second and WACT down to their tracks on Metal4
    foreach {stage port net} {XD2 OUT second XD1 IN WACT} {
        lassign $pin($stage,$port) x y
        pg_stack $x $y 2 4
        pg_vwire metal4 $x $level($net) $y
        pg_stack $x $level($net) 3 4
    }

    # VBN of both stages on Metal5, joined below the stages rather than over
    # the ramp islands, and along to the bias group
    lassign $pin(XD2,VBN) xa y
    lassign $pin(XD1,VBN) xc
    foreach x [list $xa $xc] {
        pg_stack $x $y 2 5
        pg_rect metal5 [expr {$x - 0.2}] $yvbn [expr {$x + 0.2}] $y
    }
    pg_rect metal5 [expr {$xvbn - 0.2}] [expr {$yvbn - 0.2}] [expr {$xc + 0.2}] [expr {$yvbn + 0.2}]

    # Supplies of the stages, VDD at the left end and VSS up the free column
    set ystagevdd [expr {$ybase + [lindex $pg_delay_pins(VDD) 1]}]
    set ystagevss [expr {$ybase + [lindex $pg_delay_pins(VSS) 1]}]
    set xstrap [expr {$xmirror - 0.9}]
    pg_rect metal1 [expr {$xstrap - 0.3}] [expr {$yvdd - 0.3}] [expr {$xstrap + 0.3}] [expr {$ystagevdd + 0.3}]
    pg_rect metal1 [expr {$xstrap - 0.3}] [expr {$ystagevdd - 0.3}] [expr {$xmirror + 0.5}] [expr {$ystagevdd + 0.3}]
    set xdrop [expr {$x0 + $pg_pgen_vss_column * $pg_pitch}]
    pg_vwire metal2 $xdrop $yvss $ystagevss
    pg_via1 $xdrop $yvss
    pg_via1 $xdrop $ystagevss

    # Ports
    array set plan [dict get $block tracks]
    foreach port {WACT SHR IWEN DWEN WDONEB} {
        pg_pin $port metal3 [lindex $plan($port) 1] $level($port)
    }
    foreach port {TRIM0 TRIM1 TRIM2} {
        lassign $pin(XD1,$port) x y
        pg_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        pg_pin $port metal3 $x $y
    }
    foreach island [dict get $block islands] {
        lassign $island net x
        pg_pin $net metal1 $x $yvdd
    }
    pg_pin VDD metal1 [expr {$xleft + 0.3}] $yvdd
    pg_pin VSS metal1 [expr {$xleft + 0.3}] $yvss

    pg_shift
    pg_write hoycs_pgen
}

pg_delay
pg_pgen
