# ------------------------------------------------------------------------------
# keeper.tcl
# Held bitline levels and flip of the keeper testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval hoycs::keeper {
    namespace import ::hoycs::measure::*
    namespace export extreme held_levels cells_opposite flip_written
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Lowest or highest value from 'from' to 'to', both ends included
proc hoycs::keeper::extreme {times values from to mode} {
    ::hoycs::measure::need_pair $times $values
    ::hoycs::measure::need_inside $times $from "start time"
    ::hoycs::measure::need_inside $times $to "end time"
    if {$from >= $to} {
        error "the span needs start < end, got $from and $to"
    }
    set picked [list [value_at $times $values $from] [value_at $times $values $to]]
    foreach t $times value $values {
        if {$t > $from && $t < $to} {
            lappend picked $value
        }
    }
    return [worst_of $picked $mode]
}

# VDD less the high bitline at its lowest and the low bitline at its highest
# over the span, then the same two at its end. The high one is the one above
# VDD/2 at the start, and both must be at opposite logic levels there.
proc hoycs::keeper::held_levels {times wbl wblb vdd from to} {
    ::hoycs::measure::need_number "vdd" $vdd
    set bitLine    [logic_level [value_at $times $wbl  $from] $vdd]
    set bitLineBar [logic_level [value_at $times $wblb $from] $vdd]
    if {$bitLine == $bitLineBar} {
        error "both bitlines are at $bitLine at $from, so nothing is held apart"
    }
    if {$bitLine} {
        set high $wbl
        set low  $wblb
    } else {
        set high $wblb
        set low  $wbl
    }
    set droop [expr {$vdd - [extreme $times $high $from $to min]}]
    set rise  [extreme $times $low $from $to max]
    set droopEnd [expr {$vdd - [value_at $times $high $to]}]
    set riseEnd  [value_at $times $low $to]
    return [list $droop $rise $droopEnd $riseEnd]
}

# Every storage node must hold the level opposite WBL at both ends of the
# span, or the cells do not leak against the held bitlines.
proc hoycs::keeper::cells_opposite {times wbl cells vdd from to} {
    if {[llength $cells] == 0} {
        error "no cells to check"
    }
    foreach t [list $from $to] {
        set held [logic_level [value_at $times $wbl $t] $vdd]
        set index 0
        foreach values $cells {
            if {[logic_level [value_at $times $values $t] $vdd] == $held} {
                error "cell $index holds $held at $t, the same as WBL"
            }
            incr index
        }
    }
    return [llength $cells]
}

# 1 when the bitlines, within a tenth of VDD of opposite rails before the
# flip, are within a tenth of VDD of the other rails after it
proc hoycs::keeper::flip_written {times wbl wblb vdd before after} {
    ::hoycs::measure::need_number "vdd" $vdd
    if {$before >= $after} {
        error "the flip needs before < after, got $before and $after"
    }
    set high [expr {0.9 * $vdd}]
    set low  [expr {0.1 * $vdd}]
    set levels {}
    foreach t [list $before $after] {
        set bitLine    [value_at $times $wbl  $t]
        set bitLineBar [value_at $times $wblb $t]
        if {$bitLine >= $high && $bitLineBar <= $low} {
            lappend levels 1
        } elseif {$bitLine <= $low && $bitLineBar >= $high} {
            lappend levels 0
        } else {
            lappend levels none
        }
    }
    lassign $levels first second
    return [expr {$first ne "none" && $second ne "none" && $first != $second}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The tests source this file for its procedures alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
namespace import hoycs::keeper::* hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set idle_least 5e-6

set waves [read_waves [file join $folder keeper.txt]]
set time  [column $waves time]
set clock [column $waves v(clk)]
set wbl   [column $waves v(wbl0)]
set wblb  [column $waves v(wblb0)]
set cells {}
for {set row 0} {$row < 16} {incr row} {
    lappend cells [column $waves v(xcol0.xcell$row.q)]
}

# Edge 2 writes 1, CLK stops after edge 3, edge 4 has no write, edge 5
# writes 0 and edge 6 follows it. D0 falls 0.8 ns after edge 4 while the
# data latch is open, so the span up to edge 5 holds that change as well as
# the stopped clock.
set half [expr {$vdd / 2.0}]
set edges {}
foreach n {3 4 5 6} {
    lappend edges [cross $time $clock $half rise $n]
}
lassign $edges idleStart restart flip flipEnd
if {$restart - $idleStart < $idle_least} {
    error [format "CLK stops for %.4g us, less than %.4g us" \
        [expr {1e6 * ($restart - $idleStart)}] [expr {1e6 * $idle_least}]]
}

cells_opposite $time $wbl $cells $vdd $idleStart $flip
lassign [held_levels $time $wbl $wblb $vdd $idleStart $flip] droop rise droopEnd riseEnd
lassign [held_levels $time $wbl $wblb $vdd $idleStart $restart] idleDroop idleRise

puts [format "keeper_high_droop_mv = %.4g" [expr {1e3 * $droop}]]
puts [format "keeper_low_rise_mv = %.4g" [expr {1e3 * $rise}]]
puts [format "keeper_high_droop_end_mv = %.4g" [expr {1e3 * $droopEnd}]]
puts [format "keeper_low_rise_end_mv = %.4g" [expr {1e3 * $riseEnd}]]
puts [format "keeper_stopped_droop_mv = %.4g" [expr {1e3 * $idleDroop}]]
puts [format "keeper_stopped_rise_mv = %.4g" [expr {1e3 * $idleRise}]]
puts [format "keeper_stopped_us = %.4g" [expr {1e6 * ($restart - $idleStart)}]]
puts "keeper_flip_written = [flip_written $time $wbl $wblb $vdd $flip $flipEnd]"
