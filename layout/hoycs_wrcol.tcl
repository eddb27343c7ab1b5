# ------------------------------------------------------------------------------
# layout/hoycs_wrcol.tcl
# Draws the write column tile hoycs_wrcol
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Instance, kind, w and l in um, as in spice/hoycs_wrcol.spice
set wc_devices {
    XMN1   n  0.15  0.13
    XMP1   p  0.15  0.13
    XMN2   n  0.30  0.13
    XMN3   n  0.30  0.13
    XMN4   n  0.30  0.13
    XMP2   p  0.15  0.26
    XMN5   n  0.15  0.13
    XMP3   p  0.15  0.26
    XMN6   n  0.15  0.13
    XMN7   n  0.15  0.13
    XMP4   p  0.15  0.26
    XMN8   n  0.15  0.13
    XMP5   p  0.15  0.26
    XMP6   p  0.30  0.13
    XMP7   p  0.15  0.13
    XMN9   n  0.40  0.13
    XMN10  n  0.40  0.13
    XMN11  n  0.40  0.13
    XMP8   p  0.40  0.13
    XMN12  n  0.20  0.13
    XMN13  n  1.20  0.13
    XMP9   p  1.20  0.13
    XMP10  p  0.15  0.13
    XMP11  p  0.15  0.13
    XMP12  p  0.15  1.00
    XMP13  p  0.15  1.00
    XMN14  n  0.15  1.00
    XMN15  n  0.15  1.00
    XMN16  n  0.15  0.13
    XMN17  n  0.15  0.13
    XMN18  n  0.15  0.13
    XMP14  p  0.30  0.13
    XMN19  n  0.15  0.13
    XMP15  p  0.80  0.13
    XMP16  p  0.80  0.13
    XMN20  n  0.80  0.13
    XMN21  n  0.80  0.13
    XMP17  p  0.80  0.13
    XMP18  p  0.80  0.13
    XMN22  n  0.80  0.13
    XMN23  n  0.80  0.13
    XMP19  p  0.30  0.13
    XMP20  p  0.30  0.13
}

# ------------------------------------------------------------------------------
# Fixed tracks
# ------------------------------------------------------------------------------
set wc_width 5.00
set wc_wbl   0.46
set wc_wblb  4.54

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc wc_snap {v} {return [format %.3fum [expr {round($v / 0.005) * 0.005}]]}

proc wc_rect {layer x1 y1 x2 y2} {
    box [wc_snap [expr {min($x1,$x2)}]] [wc_snap [expr {min($y1,$y2)}]] \
        [wc_snap [expr {max($x1,$x2)}]] [wc_snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Wire of width w between two points on one axis, ends grown by w/2
proc wc_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    wc_rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
# Path through points x1 y1 x2 y2 ..., each leg horizontal or vertical
proc wc_path {layer w pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        wc_wire $layer $w $x1 $y1 $x2 $y2
    }
}
proc wc_m1 {args} {wc_path metal1 0.16 $args}
proc wc_m2 {args} {wc_path metal2 0.20 $args}

# Via1 with its pads; dir v or h gives the pads' long side
proc wc_via1 {x y {dir v}} {
    wc_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "v"} {
        wc_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        wc_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } else {
        wc_rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
        wc_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
}
# Via1 with compact pads, for contacts next to a gate contact
proc wc_cvia1 {x y {dy 0} {dx 0.21}} {
    wc_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal1 [expr {$x - $dx}] [expr {$y - 0.11 + min(0, 0.14 * $dy)}] [expr {$x + $dx}] [expr {$y + 0.11 + max(0, 0.14 * $dy)}]
    wc_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
# Via1 and Via2 stacked; at the end of a lane (dir lane) the lane gives the
# Metal2 its area
proc wc_stack {x y {dir v}} {
    wc_via1 $x $y v
    if {$dir eq "v"} {
        wc_rect metal2 [expr {$x - 0.12}] [expr {$y - 0.30}] [expr {$x + 0.12}] [expr {$y + 0.30}]
    }
    wc_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# Via1, Via2 and Via3 stacked, up to a Metal4 spine
proc wc_stack4 {x y {dx 0.21}} {
    wc_cvia1 $x $y 0 $dx
    wc_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    wc_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    wc_via3 $x $y
}
# Via3 with its Metal4 pad
proc wc_via3 {x y} {
    wc_rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal4 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
# A gate contact or contact joined on Metal1 to a lane at x, the via moved
# by dy away from the row
proc wc_tolane {pin x dy} {
    lassign [wc_xy $pin] px py
    wc_m1 $px $py $x $py
    wc_via1 $x [expr {$py + $dy}] v
    wc_rect metal1 [expr {$x - 0.13}] [expr {min($py, $py + $dy)}] [expr {$x + 0.13}] [expr {max($py, $py + $dy)}]
}
# Via2 and Via3 stacked on a Metal2 lane, up to Metal4
proc wc_stack23 {x y} {
    wc_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    wc_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    wc_via3 $x $y
}
proc wc_m4 {args} {wc_path metal4 0.20 $args}

# A net that crosses the tile: one Metal3 line from edge to edge, labelled
proc wc_rail {net y {w 0.20}} {
    set h [expr {$w / 2.0}]
    wc_rect metal3 0 [expr {$y - $h}] $::wc_width [expr {$y + $h}]
    label $net c metal3
    port make
}

# Substrate and well ties: a strip of tap with Metal1 over it
proc wc_tap {kind x1 x2 y} {
    wc_rect ${kind} $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    wc_rect ${kind}c [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    wc_rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.08}] [expr {$x2 - 0.02}] [expr {$y + 0.08}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The kit's generator draws one finger with its gate contact above (t), below
# (b) or nowhere (n); each size and side is drawn once in its own cell.
proc wc_devcell {kind w l pads} {
    return [string map {. p} hoycs_wrcol_${kind}_w${w}_l${l}_$pads]
}

proc wc_probe {kind w l pads} {
    global wc_shape
    set key $kind/$w/$l/$pads
    if {[info exists wc_shape($key)]} {return $wc_shape($key)}
    load [wc_devcell $kind $w $l $pads]
    box 0 0 0 0
    sg13g2::sg13_lv_${kind}mos_draw [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l m 1 nf 1 topc [expr {$pads eq "t"}] botc [expr {$pads eq "b"}] \
             guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    box -5um -5um 5um 5um
    set shape [dict create]
    foreach {item layer} [list diffc ${kind}diffc gate polycont diff ${kind}diff poly poly] {
        select clear
        select area $layer
        dict set shape $item [select bbox]
    }
    select clear
    set wc_shape($key) $shape
    return $shape
}

# Place a device with its left contact centred on x, y. Pins: NAME.c0 and
# NAME.c1 {x y}, NAME.g {x y} of the gate contact, NAME.diff and NAME.poly
# boxes.
proc wc_dev {name x y pads} {
    global wc_size wc_pin
    lassign $wc_size($name) kind w l
    set shape [wc_probe $kind $w $l $pads]
    lassign [dict get $shape diffc] cx1 cy1 cx2 cy2
    set ox [expr {round(($x - $cx1 - 0.08) / 0.005) * 0.005}]
    set oy [expr {round(($y - ($cy1 + $cy2) / 2.0) / 0.005) * 0.005}]
    box [wc_snap $ox] [wc_snap $oy] [wc_snap $ox] [wc_snap $oy]
    getcell [wc_devcell $kind $w $l $pads] child 0 0
    set wc_pin($name.c0) [list $x $y]
    set wc_pin($name.c1) [list [expr {$ox + $cx2 - 0.08}] $y]
    if {$pads ne "n"} {
        lassign [dict get $shape gate] gx1 gy1 gx2 gy2
        set wc_pin($name.g) [list [expr {$ox + ($gx1 + $gx2) / 2.0}] [expr {$oy + ($gy1 + $gy2) / 2.0}]]
    }
    foreach item {diff poly} {
        lassign [dict get $shape $item] x1 y1 x2 y2
        set wc_pin($name.$item) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    }
}

# Contact pitch of a device
proc wc_pitch {name} {
    lassign [dict get [wc_probe {*}$::wc_size($name) n] diffc] x1 y1 x2 y2
    return [expr {$x2 - $x1 - 0.16}]
}

# A chain of devices sharing their contacts, from x to the right
proc wc_chain {x y args} {
    foreach {name pads} $args {
        wc_dev $name $x $y $pads
        set x [wc_x $name.c1]
    }
}

# Metal1 of the minimum area on a contact between two gates
proc wc_inner {pin {dx 0.26} {dy 0.09} {up 0}} {
    lassign [wc_xy $pin] x y
    wc_rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy + $up}]
}

# Polysilicon contact with its pads at x, y
proc wc_pcont {x y} {
    wc_rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    wc_rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    wc_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Gate polysilicon of a device drawn on from its end to height y
proc wc_gext {dev y {w 0.13}} {
    lassign $::wc_pin($dev.poly) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set h [expr {$w / 2.0}]
    if {$y > $y2} {
        wc_rect poly [expr {$x - $h}] [expr {$y2 - 0.01}] [expr {$x + $h}] $y
    } else {
        wc_rect poly [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y1 + 0.01}]
    }
}

# Half height of the tallest diffusion among devices
proc wc_half {args} {
    set h 0.15
    foreach name $args {set h [expr {max($h, [lindex $::wc_size($name) 1] / 2.0)}]}
    return $h
}

# Pin coordinates and device edges
proc wc_x {pin} {return [lindex $::wc_pin($pin) 0]}
proc wc_y {pin} {return [lindex $::wc_pin($pin) 1]}
proc wc_xy {pin} {return [lrange $::wc_pin($pin) 0 1]}
proc wc_top {dev} {return [lindex $::wc_pin($dev.diff) 3]}
proc wc_bot {dev} {return [lindex $::wc_pin($dev.diff) 1]}
# Gate x of a device, with or without a gate contact
proc wc_gx {dev} {
    lassign $::wc_pin($dev.poly) x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Via1 on a contact, moved by dy from its centre, away from the gate contacts
proc wc_cvia {pin dy} {
    lassign [wc_xy $pin] x y
    set y [expr {$y + $dy}]
    wc_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    wc_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wc_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    return $y
}

# A contact on a bitline: Metal1 from the contact to the bitline and a via
proc wc_bitpin {pin net {grow 0}} {
    set x [expr {$net eq "WBL" ? $::wc_wbl : $::wc_wblb}]
    set out [expr {$net eq "WBL" ? -0.16 : 0.16}]
    lassign [wc_xy $pin] px y
    wc_rect metal1 [expr {min($x + $out, $px - 0.13)}] [expr {$y - 0.11}] [expr {max($x + $out, $px + 0.13)}] [expr {$y + 0.11}]
    if {abs($px - $x) < 0.3} {
        set lo [expr {$y - 0.155 + 0.045 * $grow}]
        wc_rect metal1 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] [expr {$lo + 0.31}]
    }
    wc_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
proc wc_draw {} {
    global wc_devices wc_size wc_pin wc_width wc_wbl wc_wblb
    array unset wc_pin
    foreach {name kind w l} $wc_devices {set wc_size($name) [list $kind $w $l]}
    foreach name [array names wc_size] {
        foreach pads {t b n} {wc_probe {*}$wc_size($name) $pads}
    }
    load hoycs_wrcol
    box -1um -1um 100um 200um
    select area
    delete

    # --- Switch PMOS, over a VDD tie -----------------------------------------
    set ytap0 0.40
    wc_tap ntap 1.00 4.00 $ytap0
    wc_dev XMP9 [expr {2.50 - [wc_pitch XMP9] / 2.0}] [expr {$ytap0 + 0.55 + [wc_half XMP9]}] t
    wc_bitpin XMP9.c0 WBL
    wc_bitpin XMP9.c1 WBLB
    set a1top [wc_top XMP9]

    # --- Capture PMOS and switch inverter PMOS --------------------------------
    set y [expr {$a1top + 0.54 + [wc_half XMP8 XMP6 XMP7]}]
    wc_dev XMP8 1.655 $y b
    wc_chain 2.705 $y XMP6 t XMP7 t
    set a2top [wc_top XMP8]
    # cap on a track between the rows, at the gate contacts of XMP9 and XMP8
    set ycap [wc_y XMP9.g]
    foreach pin {XMP6.c0 XMP7.c1} {
        wc_rect metal1 [expr {[wc_x $pin] - 0.08}] [expr {$ycap - 0.08}] [expr {[wc_x $pin] + 0.08}] $y
    }
    set ycap [wc_y XMP9.g]
    wc_m1 [wc_x XMP8.g] $ycap [wc_x XMP7.c1] $ycap
    wc_rect metal1 [expr {[wc_x XMP8.g] - 0.13}] $ycap [expr {[wc_x XMP8.g] + 0.13}] [wc_y XMP8.g]
    # VDD down two short lanes to the tie
    foreach {pin dy} {XMP8.c1 0.05 XMP6.c1 -0.07} {
        set x [wc_x $pin]
        set yv [wc_cvia $pin $dy]
        wc_via1 $x $ytap0 h
        wc_m2 $x $ytap0 $x $yv
    }
    wc_rect metal1 [expr {[wc_x XMP8.c1] - 0.23}] [expr {$ytap0 - 0.105}] [expr {[wc_x XMP6.c1] + 0.23}] [expr {$ytap0 + 0.145}]
    set nwa [expr {$a2top + 0.50}]

    # --- Capture NMOS and switch inverter NMOS --------------------------------
    # The gates line up with the PMOS gates above, the CSEN and SHR rails run
    # between the rows, and cap reaches the inverter gate in polysilicon.
    set n1bot [expr {$a2top + 1.40}]
    set y [expr {$n1bot + [wc_half XMN12 XMN9 XMN10 XMN11]}]
    wc_dev XMN12 1.625 $y t
    wc_chain 2.705 $y XMN11 b XMN10 b XMN9 b
    set n1top [wc_top XMN9]
    # VSS of the inverter and the capture foot side by side
    wc_m1 [wc_x XMN12.c1] $y [wc_x XMN11.c0] $y
    set ycsen [expr {$a2top + 0.27}]
    set yshr  [expr {$ycsen + 0.78}]
    foreach {p n yr} [list XMP7 XMN10 $ycsen XMP6 XMN11 $yshr] {
        set x1 [expr {min([wc_x $p.g], [wc_x $n.g]) - 0.13}]
        set x2 [expr {max([wc_x $p.g], [wc_x $n.g]) + 0.13}]
        wc_rect metal1 $x1 [expr {[wc_y $p.g] - 0.08}] $x2 [expr {[wc_y $n.g] + 0.08}]
    }
    wc_stack [wc_x XMN10.g] $ycsen lane
    wc_stack [wc_x XMN11.g] $yshr v
    lassign $wc_pin(XMP8.poly) x1 y1 x2 y2
    wc_rect poly [expr {[wc_gx XMP8] - 0.065}] [expr {$y2 - 0.01}] [expr {[wc_gx XMP8] + 0.065}] [expr {[lindex $wc_pin(XMN12.poly) 1] + 0.01}]
    # SWG between the inverter halves
    set xs [expr {([wc_x XMP8.c0] + [wc_x XMN12.c0]) / 2.0}]
    wc_rect metal1 [expr {$xs - 0.08}] [wc_y XMP8.c0] [expr {$xs + 0.08}] [wc_y XMN12.c0]
    # cap over the row from the capture node to the inverter gate
    set ycap1 [expr {[wc_y XMN9.c1] + 0.45}]
    wc_m1 [wc_x XMN12.g] [wc_y XMN12.g] [wc_x XMN12.g] $ycap1 [wc_x XMN9.c1] $ycap1
    wc_rect metal1 [expr {[wc_x XMN9.c1] - 0.13}] [wc_y XMN9.c1] [expr {[wc_x XMN9.c1] + 0.13}] [expr {$ycap1 + 0.08}]
    foreach pin {XMN11.c1 XMN10.c1} {wc_inner $pin 0.15 0.13 0.06}
    # x arrives at the capture input from above
    set xx 4.05
    wc_via1 $xx [expr {[wc_y XMN9.g] - 0.10}] v
    wc_rect metal1 [expr {$xx - 0.13}] [expr {[wc_y XMN9.g] - 0.10}] [expr {$xx + 0.13}] [wc_y XMN9.g]
    wc_m1 [wc_x XMN9.g] [wc_y XMN9.g] $xx [wc_y XMN9.g]
    set yx0 [expr {[wc_y XMN9.g] - 0.10}]

    # --- VSS along the capture row --------------------------------------------
    set yvss [wc_y XMN9.c0]
    set x [expr {([wc_x XMN12.c1] + [wc_x XMN11.c0]) / 2.0}]
    wc_stack $x $yvss lane
    wc_rect metal2 [expr {$x - 0.12}] [expr {$yvss - 0.45}] [expr {$x + 0.12}] [expr {$yvss + 0.15}]

    # --- Switch NMOS -----------------------------------------------------------
    set ysw [expr {$n1top + 0.85}]
    set y [expr {$ysw + 0.22 + [wc_half XMN13]}]
    wc_dev XMN13 [expr {2.50 - [wc_pitch XMN13] / 2.0}] $y b
    wc_bitpin XMN13.c0 WBL
    wc_bitpin XMN13.c1 WBLB
    set yptap [expr {[wc_y XMN13.c0] + 0.40}]
    set n2top [expr {max([wc_top XMN13], $yptap + 0.20)}]
    wc_tap ptap 0.75 1.75 $yptap
    # SWG from the inverter: up a lane, under the switch, on to the keeper
    set xsl 1.48
    set ysl [expr {($a2top + $n1bot) / 2.0 + 0.05}]
    wc_m1 $xs $ysl $xsl $ysl
    wc_via1 $xsl $ysl v
    wc_via1 $xsl $ysw v
    wc_m2 $xsl $ysl $xsl $ysw
    set xsr [wc_x XMN11.g]
    wc_m1 $xsl $ysw $xsr $ysw
    wc_via1 $xsr [expr {$ysw - 0.12}] v
    wc_rect metal1 [expr {$xsr - 0.13}] [expr {$ysw - 0.12}] [expr {$xsr + 0.13}] $ysw

    # --- Keeper foot, from kf at the centre line to the left --------------------
    set y [expr {$n2top + 1.00 + [wc_half XMN16 XMN17 XMN18]}]
    set p [wc_pitch XMN16]
    wc_chain [expr {2.50 - 3 * $p}] $y XMN18 b XMN17 b XMN16 b
    set n3top [wc_top XMN16]
    foreach pin {XMN17.c0 XMN16.c0} {wc_inner $pin 0.195 0.11 0.02}
    # cap up a lane from the capture row
    set xc [wc_x XMN16.g]
    set yrow [wc_y XMN16.g]
    wc_via1 $xc [expr {$ycap1 + 0.10}] v
    wc_rect metal1 [expr {$xc - 0.13}] $ycap1 [expr {$xc + 0.13}] [expr {$ycap1 + 0.10}]
    wc_tolane XMN16.g $xc -0.10
    wc_m2 $xc [expr {$ycap1 + 0.10}] $xc [expr {$yrow - 0.10}]
    # CSEN from the rail, on a track below the gate contacts
    set xcs [wc_x XMN10.g]
    set ycl [expr {$yrow - 0.55}]
    wc_via1 $xcs $ycl v
    wc_m2 $xcs $ycsen $xcs $ycl
    wc_m1 $xcs $ycl [wc_x XMN18.g] $ycl [wc_x XMN18.g] [wc_y XMN18.g]
    # VSS over the row and down a lane to the rail
    set xv 1.00
    set yv [expr {[wc_y XMN17.c0] + 0.45}]
    wc_m1 [wc_x XMN18.c0] [wc_y XMN18.c0] [wc_x XMN18.c0] $yv $xv $yv
    wc_cvia1 $xv $yv
    wc_m2 $xv $yvss $xv $yv
    wc_via1 $xv $yptap h
    wc_rect via2 [expr {$xv - 0.1}] [expr {$yvss - 0.1}] [expr {$xv + 0.1}] [expr {$yvss + 0.1}]
    wc_rect metal2 [expr {$xv - 0.12}] [expr {$yvss - 0.15}] [expr {$xv + 0.12}] [expr {$yvss + 0.15}]
    # dwenb up its lane
    set xdw [wc_x XMN17.g]
    set ydw0 [expr {[wc_y XMN17.g] - 0.10}]
    wc_tolane XMN17.g $xdw -0.10

    # --- Keeper NMOS -------------------------------------------------------------
    set y [expr {$n3top + 0.70 + [wc_half XMN14 XMN15]}]
    wc_chain 1.06 $y XMN14 n XMN15 n
    wc_bitpin XMN14.c0 WBL
    wc_bitpin XMN15.c1 WBLB
    wc_inner XMN14.c1 0.30 0.08
    set n4top [wc_top XMN14]
    wc_m1 2.50 [wc_y XMN16.c1] 2.50 [wc_y XMN14.c1]

    # --- Keeper PMOS, its gates joined to the NMOS gates --------------------------
    set y [expr {$n4top + 0.90 + [wc_half XMP12 XMP13]}]
    wc_chain 1.06 $y XMP12 n XMP13 n
    wc_bitpin XMP12.c0 WBL
    wc_bitpin XMP13.c1 WBLB
    set p1bot [wc_bot XMP12]
    set p1top [wc_top XMP12]
    set nwb [expr {($n4top + $p1bot) / 2.0}]
    foreach {n p} {XMN14 XMP12 XMN15 XMP13} {
        lassign $wc_pin($n.poly) x1 y1 x2 y2
        wc_rect poly $x1 [expr {$y2 - 0.01}] $x2 [expr {[lindex $wc_pin($p.poly) 1] + 0.01}]
    }
    # cross-coupling: WBLB to the left gates, WBL to the right gates
    set yb [expr {$n4top + 0.28}]
    set ya [expr {$n4top + 0.62}]
    wc_pcont [wc_gx XMN14] $ya
    wc_pcont [wc_gx XMN15] $yb
    wc_m1 [wc_gx XMN14] $ya $wc_wblb $ya
    wc_m1 [wc_gx XMN15] $yb $wc_wbl $yb
    foreach {x y} [list $wc_wblb $ya $wc_wbl $yb] {
        wc_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        wc_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.11}] [expr {$x + 0.16}] [expr {$y + 0.11}]
    }

    # --- Keeper header and its DWEN gate ----------------------------------------
    set y [expr {$p1top + 0.70 + [wc_half XMP10 XMP11]}]
    wc_chain 2.50 $y XMP11 t XMP10 b
    set p2top [wc_top XMP11]
    wc_inner XMP11.c1 0.24 0.10
    wc_m1 2.50 [wc_y XMP12.c1] 2.50 [wc_y XMP11.c0]
    wc_inner XMP12.c1 0.30 0.08
    # SWG up its lane to the header gate
    set ysg [expr {[wc_y XMP10.g] - 0.10}]
    wc_via1 $xsr $ysg v
    wc_rect metal1 [expr {$xsr - 0.13}] $ysg [expr {$xsr + 0.13}] [wc_y XMP10.g]
    wc_m2 $xsr [expr {$ysw - 0.12}] $xsr $ysg
    wc_m1 [wc_x XMP10.g] [wc_y XMP10.g] $xsr [wc_y XMP10.g]
    # DWEN down its lane
    set xdwen [wc_x XMP11.g]
    set ydn [wc_y XMP11.g]
    set ydn [expr {$ydn + 0.10}]
    wc_via1 $xdwen $ydn v

    # --- Precharge and the VDDB tie ---------------------------------------------
    set y [expr {$p2top + 0.75 + [wc_half XMP19 XMP20]}]
    wc_dev XMP19 $wc_wbl $y n
    wc_dev XMP20 [expr {$wc_wblb - [wc_pitch XMP20]}] $y n
    wc_bitpin XMP19.c0 WBL
    wc_bitpin XMP20.c1 WBLB
    set p3top [wc_top XMP19]
    set ytap1 $y
    wc_tap ntap [expr {[lindex $wc_pin(XMP19.diff) 2] + 0.21}] [expr {[lindex $wc_pin(XMP20.diff) 0] - 0.21}] $ytap1
    wc_m1 [wc_x XMP19.c1] $y [wc_x XMP20.c0] $y
    wc_m1 [wc_x XMP10.c1] [wc_y XMP10.c1] [wc_x XMP10.c1] $y
    # WPREB on a polysilicon bar over the row
    # No via fits between a gate beside a bitline and the bitline's Metal2, so
    # the twin gates at the two bitlines are joined by a polysilicon bar and
    # contacted once, away from the bitlines.
    set ywp [expr {$p3top + 0.305}]
    foreach dev {XMP19 XMP20} {wc_gext $dev [expr {$ywp + 0.075}]}
    wc_rect poly [expr {[wc_gx XMP19] - 0.065}] [expr {$ywp - 0.075}] [expr {[wc_gx XMP20] + 0.065}] [expr {$ywp + 0.075}]
    set xwp 3.30
    wc_pcont $xwp $ywp
    wc_stack $xwp $ywp v

    # --- Driver PMOS -----------------------------------------------------------
    set ydb [expr {$ywp + 0.43}]
    set y [expr {$ydb + 0.46 + [wc_half XMP15 XMP16 XMP17 XMP18]}]
    wc_chain $wc_wbl $y XMP16 n XMP15 n
    wc_chain [expr {$wc_wblb - 2 * [wc_pitch XMP18]}] $y XMP17 n XMP18 n
    wc_bitpin XMP16.c0 WBL
    wc_bitpin XMP18.c1 WBLB
    set p4top [wc_top XMP16]
    wc_m1 [wc_x XMP15.c1] $y [wc_x XMP17.c0] $y
    wc_m1 2.60 $ytap1 2.60 $y
    set yvddb $y
    wc_stack [wc_x XMP15.c1] $y v
    # dwenb on a polysilicon bar under the row
    foreach dev {XMP16 XMP18} {wc_gext $dev [expr {$ydb - 0.075}]}
    wc_rect poly [expr {[wc_gx XMP16] - 0.065}] [expr {$ydb - 0.075}] [expr {[wc_gx XMP18] + 0.065}] [expr {$ydb + 0.075}]
    wc_pcont $xdw $ydb
    wc_via1 $xdw $ydb v
    wc_m2 $xdw $ydw0 $xdw $ydb
    set nwc [expr {$p4top + 0.40}]

    # --- Driver NMOS and dwenb inverter NMOS ----------------------------------
    # The inverter sits above the row's centre line, so that VSS passes under it.
    set ydl [expr {$p4top + 0.40}]
    set y [expr {$p4top + 0.80 + [wc_half XMN20 XMN21 XMN22 XMN23]}]
    wc_chain $wc_wbl $y XMN20 n XMN21 n
    wc_chain [expr {$wc_wblb - 2 * [wc_pitch XMN22]}] $y XMN23 n XMN22 n
    wc_bitpin XMN20.c0 WBL
    wc_bitpin XMN22.c1 WBLB
    set m1top [wc_top XMN20]
    set xdwb 2.185
    wc_dev XMN19 $xdwb [expr {$y + 0.30}] n
    # dl and dlb gates joined in polysilicon
    foreach {n p net} {XMN21 XMP15 dlb XMN23 XMP17 dl} {
        set x [wc_gx $n]
        lassign $wc_pin($p.poly) x1 y1 x2 y2
        wc_rect poly [expr {$x - 0.065}] [expr {$y2 - 0.01}] [expr {$x + 0.065}] [expr {[lindex $wc_pin($n.poly) 1] + 0.01}]
        wc_pcont $x $ydl
        if {$net eq "dl"} {set x 3.62}
        wc_m1 [wc_gx $n] $ydl $x $ydl
        wc_via1 $x $ydl v
        set xlane($net) $x
    }
    # VSS under the inverter
    set yvs [expr {$y - 0.14}]
    wc_m1 [wc_x XMN21.c1] $yvs [wc_x XMN23.c0] $yvs
    wc_rect metal1 [expr {[wc_x XMN19.c1] - 0.13}] $yvs [expr {[wc_x XMN19.c1] + 0.13}] [wc_y XMN19.c1]
    # dwenb down to its bar and up to the inverter PMOS
    wc_cvia1 $xdwb [expr {[wc_y XMN19.c0] + 0.05}] 1 0.15
    wc_m2 $xdwb [wc_y XMN19.c0] $xdwb $ydb $xdw $ydb
    # DWEN on a polysilicon bar over the row, and the rail
    set ydw [expr {$m1top + 0.485}]
    foreach dev {XMN20 XMN22 XMN19} {wc_gext $dev [expr {$ydw + 0.075}]}
    wc_rect poly [expr {[wc_gx XMN20] - 0.065}] [expr {$ydw - 0.075}] [expr {[wc_gx XMN22] + 0.065}] [expr {$ydw + 0.075}]
    wc_pcont $xdwen $ydw
    wc_rect poly [expr {[wc_gx XMN19] - 0.065}] [expr {$ydw - 0.15}] [expr {$xdwen + 0.15}] [expr {$ydw + 0.075}]
    wc_stack $xdwen [expr {$ydw + 0.05}] lane
    wc_m2 $xdwen $ydn $xdwen [expr {$ydw + 0.05}]
    set yrdwen $ydw

    # --- XOR NMOS at the bitlines -------------------------------------------------
    set y [expr {$m1top + 1.15 + [wc_half XMN7 XMN8]}]
    wc_dev XMN8 $wc_wbl $y b
    wc_dev XMN7 [expr {$wc_wblb - [wc_pitch XMN7]}] $y b
    wc_bitpin XMN8.c0 WBL 1
    wc_bitpin XMN7.c1 WBLB 1
    set m2top [wc_top XMN8]
    wc_m1 [wc_x XMN8.c1] $y [wc_x XMN7.c0] $y
    foreach {dev net} {XMN8 dlb XMN7 dl} {
        lassign [wc_xy $dev.g] gx gy
        wc_m1 $gx $gy $xlane($net) $gy
        wc_via1 $xlane($net) [expr {$gy - 0.10}] v
        wc_rect metal1 [expr {$xlane($net) - 0.13}] [expr {$gy - 0.10}] [expr {$xlane($net) + 0.13}] $gy
        lappend ends($net) $ydl $gy
    }
    wc_cvia1 $xx [wc_y XMN7.c0] 0 0.15
    wc_m1 [wc_x XMN7.c0] [wc_y XMN7.c0] $xx [wc_y XMN7.c0]
    # x rises on Metal4, because a Metal2 lane there coupled 2.3 fF to WBLB.
    set yx4 [expr {$n1top + 0.50}]
    wc_m2 $xx $yx0 $xx $yx4
    wc_stack23 $xx $yx4
    wc_stack23 $xx [wc_y XMN7.c0]
    wc_m4 $xx $yx4 $xx [wc_y XMN7.c0]

    # --- XOR PMOS and dwenb inverter PMOS ------------------------------------
    set v1bot [expr {$m2top + 0.80}]
    set y [expr {$v1bot + [wc_half XMP4 XMP5 XMP14]}]
    set nwd [expr {$v1bot - 0.31}]
    wc_dev XMP5 $wc_wbl $y t
    wc_dev XMP4 [expr {$wc_wblb - [wc_pitch XMP4]}] $y t
    wc_bitpin XMP5.c0 WBL -1
    wc_bitpin XMP4.c1 WBLB -1
    foreach {n p} {XMN8.c1 XMP5.c1 XMN7.c0 XMP4.c0} {
        wc_rect metal1 [expr {min([wc_x $n], [wc_x $p]) - 0.08}] [wc_y $n] [expr {max([wc_x $n], [wc_x $p]) + 0.08}] [wc_y $p]
    }
    set v1top [wc_top XMP5]
    # dl to the left gate, dlb to the right gate
    set yt1 [wc_y XMP5.g]
    set yt2 [expr {$yt1 + 0.90}]
    set yt1 [expr {$yt1 + 0.27}]
    wc_m1 $xlane(dlb) $yt1 [wc_x XMP4.g] $yt1
    wc_rect metal1 [expr {[wc_x XMP4.g] - 0.13}] [wc_y XMP4.g] [expr {[wc_x XMP4.g] + 0.13}] [expr {$yt1 + 0.08}]
    wc_rect via1 [expr {$xlane(dlb) - 0.1}] [expr {$yt1 + 0.04}] [expr {$xlane(dlb) + 0.1}] [expr {$yt1 + 0.24}]
    wc_rect metal1 [expr {$xlane(dlb) - 0.13}] [expr {$yt1 - 0.08}] [expr {$xlane(dlb) + 0.13}] [expr {$yt1 + 0.32}]
    wc_rect metal2 [expr {$xlane(dlb) - 0.1}] [expr {$yt1 - 0.01}] [expr {$xlane(dlb) + 0.1}] [expr {$yt1 + 0.29}]
    wc_rect metal1 [expr {[wc_x XMP5.g] - 0.13}] [wc_y XMP5.g] [expr {[wc_x XMP5.g] + 0.03}] [expr {$yt2 + 0.08}]
    wc_m1 [expr {[wc_x XMP5.g] - 0.05}] $yt2 $xlane(dl) $yt2
    wc_via1 $xlane(dl) $yt2 v
    # dwenb inverter PMOS, DWEN up a short lane from the rail
    wc_dev XMP14 1.675 $y b
    set xdw2 1.66
    set yp [expr {[wc_y XMP14.g] - 0.10}]
    wc_via1 $xdw2 $yp v
    wc_m1 $xdw2 $yp $xdw2 [wc_y XMP14.g] [wc_x XMP14.g] [wc_y XMP14.g]
    wc_m2 $xdw2 $ydw $xdw2 $yp
    wc_rect via2 [expr {$xdw2 - 0.1}] [expr {$ydw - 0.1}] [expr {$xdw2 + 0.1}] [expr {$ydw + 0.1}]
    wc_rect metal2 [expr {$xdw2 - 0.1}] [expr {$ydw - 0.15}] [expr {$xdw2 + 0.1}] $ydw
    set yd1 [wc_cvia XMP14.c1 0.07]
    wc_m2 $xdwb [wc_y XMN19.c0] $xdwb $yd1
    set yv1 [wc_cvia XMP14.c0 0.07]

    # --- Data latch ----------------------------------------------------------------
    # One chain a row, each pin taken to its lane: dlb, VDD or VSS, D, db, dl.
    set xD  2.70
    set xdb 3.15
    set xl  $xlane(dl)
    set xb  $xlane(dlb)
    set xvd [wc_x XMP14.c0]
    set y [expr {$yt2 + 0.75}]
    wc_chain $xb $y XMP3 b XMP2 t
    set yvdd $y
    wc_cvia1 [wc_x XMP3.c1] $y
    wc_m2 $xvd $yv1 $xvd $y [wc_x XMP3.c1] $y
    wc_rect metal2 $xvd [expr {$y - 0.15}] [wc_x XMP3.c1] [expr {$y + 0.15}]
    wc_rect via2 [expr {[wc_x XMP3.c1] - 0.1}] [expr {$y - 0.1}] [expr {[wc_x XMP3.c1] + 0.1}] [expr {$y + 0.1}]
    wc_rect metal2 [expr {[wc_x XMP3.c1] - 0.12}] [expr {$y - 0.15}] [expr {[wc_x XMP3.c1] + 0.12}] [expr {$y + 0.15}]
    wc_cvia XMP3.c0 0.07
    wc_rect metal1 [expr {$xb - 0.13}] $y [expr {$xb + 0.13}] [wc_y XMP2.g]
    wc_tolane XMP2.c1 $xl 0.10
    wc_m1 [wc_x XMP3.g] [wc_y XMP3.g] [wc_x XMP3.g] $yt2
    wc_m1 [wc_x XMP2.g] [wc_y XMP2.g] $xb [wc_y XMP2.g]
    set v2top [wc_top XMP3]

    # D inverter PMOS and the VDD tie
    set y [expr {$v2top + 1.00}]
    wc_dev XMP1 $xvd $y t
    wc_cvia1 $xvd $y
    wc_m2 $xvd $yvdd $xvd $y
    wc_m1 [wc_x XMP1.c1] $y $xdb $y
    wc_cvia1 $xdb $y
    wc_tolane XMP1.g $xD 0.10
    wc_tap ntap 0.50 [expr {[lindex $wc_pin(XMP1.diff) 0] - 0.21}] $y
    wc_m1 0.55 $y $xvd $y
    set v3top [wc_top XMP1]
    set yD0 [expr {[wc_y XMP1.g] + 0.10}]
    set ydb0 $y
    set nwe [expr {$v3top + 0.45}]

    # Cross-coupled NMOS
    set y [expr {$nwe + 0.55 + [wc_half XMN5 XMN6]}]
    wc_chain $xb $y XMN6 b XMN5 t
    wc_cvia XMN6.c0 0.07
    wc_rect metal1 [expr {$xb - 0.13}] $y [expr {$xb + 0.13}] [wc_y XMN5.g]
    set yvs1 $y
    wc_stack4 [wc_x XMN6.c1] $y
    wc_tolane XMN5.c1 $xl -0.10
    wc_rect metal1 [expr {$xl - 0.13}] [wc_y XMN6.g] [expr {$xl + 0.13}] $y
    wc_m1 [wc_x XMN6.g] [wc_y XMN6.g] $xl [wc_y XMN6.g]
    wc_m1 [wc_x XMN5.g] [wc_y XMN5.g] $xb [wc_y XMN5.g]
    set t1top [wc_top XMN6]

    # Data pull-downs, their common node lf on a strap between them
    set y [expr {$t1top + 1.10 + [wc_half XMN3 XMN4]}]
    wc_dev XMN3 $xb $y t
    wc_dev XMN4 [expr {[wc_x XMN3.c1] + 0.51}] $y b
    wc_cvia XMN3.c0 -0.07
    wc_tolane XMN4.c1 $xl 0.10
    wc_tolane XMN3.g $xD 0.10
    wc_tolane XMN4.g $xdb -0.10
    wc_m1 [wc_x XMN3.c1] $y [wc_x XMN4.c0] $y
    set xlf [expr {([wc_x XMN3.c1] + [wc_x XMN4.c0]) / 2.0}]
    wc_cvia1 $xlf $y
    set t2top [wc_top XMN3]

    # Latch foot on DOPEN
    set y [expr {$t2top + 1.00 + [wc_half XMN2]}]
    wc_dev XMN2 $xlf $y b
    set ylf1 [wc_cvia XMN2.c0 0.07]
    wc_m2 $xlf [wc_y XMN3.c1] $xlf $ylf1
    set ydopen [wc_y XMN2.g]
    set t3top [wc_top XMN2]
    set ytop [expr {$t3top + 0.55}]
    wc_tap ptap 1.00 4.00 $ytop
    wc_m1 [wc_x XMN2.c1] $y [wc_x XMN2.c1] $ytop

    # D inverter NMOS over the substrate tie
    set y [expr {$ytop + 0.55 + [wc_half XMN1]}]
    wc_dev XMN1 [expr {$xdb - [wc_pitch XMN1]}] $y t
    wc_m1 [wc_x XMN1.c0] $y [wc_x XMN1.c0] $ytop
    wc_tolane XMN1.g $xD 0.10
    set ydb1 [wc_cvia XMN1.c1 -0.07]
    wc_m2 $xD $yD0 $xD [expr {[wc_y XMN1.g] + 0.10}]
    wc_m2 $xdb $ydb0 $xdb $ydb1
    foreach {x y1 y2} [list $xb [expr {$yt1 + 0.14}] [wc_y XMN3.c0] $xl $yt2 [expr {[wc_y XMN4.c1] + 0.10}]] {wc_m2 $x $y1 $x $y2}
    set t4top [wc_top XMN1]
    set v1toptrack $ytop
    foreach net {dl dlb} {wc_m2 $xlane($net) $ydl $xlane($net) [expr {$net eq "dl" ? $yt2 : $yt1 + 0.14}]}

    # --- Supply spines on Metal4 ----------------------------------------------
    # VSS and VDD each cross once on their own rail and reach their other rows
    # on Metal4, above the lanes.
    set xvs 3.20
    wc_stack4 $xvs $yvs 0.13
    wc_rect metal1 [expr {$xvs - 0.13}] [expr {$yvs - 0.15}] [expr {[wc_x XMN23.c0] + 0.13}] [expr {$yvs + 0.15}]
    wc_stack4 3.65 $ytop
    wc_via3 $xvs $yvss
    wc_m4 $xvs $yvss $xvs $ytop
    wc_rect metal4 [expr {$xvs - 0.145}] [expr {$ytop - 0.145}] 3.795 [expr {$ytop + 0.145}]
    wc_m4 $xvs $yvs1 [wc_x XMN6.c1] $yvs1
    set xvd4 2.69
    wc_stack4 $xvd4 $ytap0
    wc_via3 $xvd4 $yvdd
    wc_m4 $xvd4 $ytap0 $xvd4 $yvdd

    # --- Ports inside the tile -------------------------------------------------------
    foreach {net x y} [list D $xD [expr {$t2top + 0.5}] SWG $xsr [expr {$ysw + 0.6}]] {
        box [wc_snap [expr {$x - 0.05}]] [wc_snap [expr {$y - 0.05}]] [wc_snap [expr {$x + 0.05}]] [wc_snap [expr {$y + 0.05}]]
        label $net c metal2
        port make
    }

    # DOPEN crosses on Metal1, at the latch foot's gate contact
    wc_rect metal1 0 [expr {$ydopen - 0.08}] $wc_width [expr {$ydopen + 0.08}]
    label DOPEN c metal1
    port make

    set rails [list CSEN $ycsen SHR $yshr VSS $yvss WPREB $ywp VDDB $yvddb DWEN $yrdwen VDD $yvdd]
    set wells [list 0 $nwa $nwb $nwc $nwd $nwe]
    set height [expr {$t4top + 0.40}]

    # --- Bitlines, rails, wells --------------------------------------------------
    foreach {net x} [list WBL $wc_wbl WBLB $wc_wblb] {
        wc_rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
        label $net c metal2
        port make
    }
    foreach {net y} $rails {wc_rail $net $y}
    foreach {lo hi} $wells {wc_rect nwell 0 $lo $wc_width $hi}

    # --- Save ------------------------------------------------------------------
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
