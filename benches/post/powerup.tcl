# ------------------------------------------------------------------------------
# powerup.tcl
# Bias settling and first kept write after power-up
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval hoycs::powerup {
    namespace import ::hoycs::measure::*
    namespace export settle_time rising_edges first_kept_cycle
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Time at which the values enter, for the last time between 'from' and 'to',
# the band of the relative tolerance around the reference, or 'from' when they
# never leave it. Values still outside the band at 'to' give no figure.
proc hoycs::powerup::settle_time {times values reference tolerance from to} {
    ::hoycs::measure::need_pair $times $values
    ::hoycs::measure::need_number "reference" $reference
    ::hoycs::measure::need_number "tolerance" $tolerance
    if {$reference == 0} {
        error "reference is zero"
    }
    if {!($tolerance > 0 && $tolerance < 1)} {
        error "tolerance must lie between 0 and 1, got $tolerance"
    }
    ::hoycs::measure::need_inside $times $from "start time"
    ::hoycs::measure::need_inside $times $to "end time"
    if {$from >= $to} {
        error "settling needs start < end, got $from and $to"
    }

    # deviations relative to the reference, from 'from' to 'to' inclusive
    set points [list $from [expr {[value_at $times $values $from] / double($reference) - 1.0}]]
    foreach t $times value $values {
        ::hoycs::measure::need_number "value" $value
        if {$t > $from && $t < $to} {
            lappend points $t [expr {$value / double($reference) - 1.0}]
        }
    }
    lappend points $to [expr {[value_at $times $values $to] / double($reference) - 1.0}]

    set lastOutside -1
    set index 0
    foreach {t deviation} $points {
        if {abs($deviation) > $tolerance} {
            set lastOutside $index
        }
        incr index
    }
    if {$lastOutside < 0} {
        return [expr {double($from)}]
    }
    if {$lastOutside == $index - 1} {
        error [format "values are still %.3g%% from the reference at %s, outside the %g%% band" \
            [expr {100.0 * abs([lindex $points end])}] $to [expr {100.0 * $tolerance}]]
    }

    lassign [lrange $points [expr {2 * $lastOutside}] [expr {2 * $lastOutside + 3}]] t0 d0 t1 d1
    set edge [expr {$d0 > 0 ? $tolerance : -$tolerance}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $d0) / ($d1 - $d0)}]
}

# Every rising crossing of the level, in order
proc hoycs::powerup::rising_edges {times values level} {
    ::hoycs::measure::need_pair $times $values
    ::hoycs::measure::need_number "level" $level
    set edges {}
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        ::hoycs::measure::need_number "value" $v0
        ::hoycs::measure::need_number "value" $v1
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    if {[llength $edges] == 0} {
        error "no rising crossing of level $level"
    }
    return $edges
}

# Cycle k runs from edge k to edge k + 1 and writes bit k. Its write is kept
# when, at edge k + 1, the bitline that carries the bit is within a tenth of
# VDD of its rail and the other one within a tenth of VDD of the opposite
# rail. The first kept cycle is the one after the last cycle not kept, and the
# run must end with at least 'least' kept cycles.
proc hoycs::powerup::first_kept_cycle {times wbl wblb edges bits vdd {least 4}} {
    ::hoycs::measure::need_pair $times $wbl
    ::hoycs::measure::need_pair $times $wblb
    ::hoycs::measure::need_number "vdd" $vdd
    if {$vdd <= 0} {
        error "vdd must be positive, got $vdd"
    }
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < 1} {
        error "need at least 2 clock edges, got [llength $edges]"
    }
    if {[llength $bits] != $cycles} {
        error "[llength $bits] bits for $cycles cycles"
    }
    if {![string is integer -strict $least] || $least < 1} {
        error "least must be an integer >= 1, got \"$least\""
    }

    set high [expr {0.9 * $vdd}]
    set low  [expr {0.1 * $vdd}]
    set lastLost 0
    for {set k 1} {$k <= $cycles} {incr k} {
        set bit [lindex $bits $k-1]
        if {$bit ni {0 1}} {
            error "bit of cycle $k must be 0 or 1, got \"$bit\""
        }
        set t [lindex $edges $k]
        set bitLine    [value_at $times $wbl  $t]
        set bitLineBar [value_at $times $wblb $t]
        if {$bit} {
            set kept [expr {$bitLine >= $high && $bitLineBar <= $low}]
        } else {
            set kept [expr {$bitLine <= $low && $bitLineBar >= $high}]
        }
        if {!$kept} {
            set lastLost $k
        }
    }
    if {$lastLost == $cycles} {
        error "the write of the last cycle, $cycles, is not kept"
    }
    if {$cycles - $lastLost < $least} {
        error "the run ends with [expr {$cycles - $lastLost}] kept cycles, fewer than $least"
    }
    return [expr {$lastLost + 1}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The tests source this file for its procedures alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
namespace import hoycs::powerup::* hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# A code step lengthens the window about 1.41 times, and the window is
# inversely proportional to the leg current, so a tenth of a code step is
# a leg current within 1.41^0.1 - 1 = 3.5% of its settled value.
set tolerance 0.035

set waves [read_waves [file join $folder powerup.txt]]
set time   [column $waves time]
set supply [column $waves v(vdd)]
set clock  [column $waves v(clk)]
set data   [column $waves v(d0)]
set bias   [column $waves v(xcore.xpgen.vbn)]
set probe  [column $waves i(vprobe)]

# Bias settling, between the end of the ramp and the first clock edge
set rampEnd [cross $time $supply [expr {0.999 * $vdd}] rise 1]
set edges [rising_edges $time $clock [expr {$vdd / 2.0}]]
set wakeUp [cross $time $clock [expr {0.1 * $vdd}] rise 1]
if {$wakeUp <= $rampEnd} {
    error "the clock starts at $wakeUp, before the supply ramp ends at $rampEnd"
}
set reference [value_at $time $probe $wakeUp]
set settled [settle_time $time $probe $reference $tolerance $rampEnd $wakeUp]

# The reference is only as good as the wait after settling, so a bias that
# settles in the second half of the wait gives no figure.
if {$settled - $rampEnd > 0.5 * ($wakeUp - $rampEnd)} {
    error [format "leg current settles %.4g us after the ramp, later than half of the\
        %.4g us wait before the clock" [expr {1e6 * ($settled - $rampEnd)}] \
        [expr {1e6 * ($wakeUp - $rampEnd)}]]
}
puts [format "bias_settle_ns = %.1f" [expr {1e9 * ($settled - $rampEnd)}]]
puts [format "vbn_settled_v = %.4g" [value_at $time $bias $wakeUp]]

# Kept writes, each cycle's bit taken from D0 at its edge
set bits {}
foreach edge [lrange $edges 0 end-1] {
    lappend bits [logic_level [value_at $time $data $edge] $vdd]
}
set first [first_kept_cycle $time [column $waves v(wbl0)] [column $waves v(wblb0)] \
    $edges $bits $vdd]

puts [format "first_kept_cycle = %d" $first]
puts [format "vbn_end_v = %.4g" [lindex $bias end]]
