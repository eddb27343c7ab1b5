# ----------------------------------------------------------------------------
# measure.tcl
# Waveform measurements on ngspice wrdata files
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide hoycs::measure 1.0

namespace eval hoycs::measure {
    namespace export read_waves column value_at cross integral energy \
        residual gap flip_start bit_errors logic_level worst_of

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc hoycs::measure::is_number {text} {
    variable number
    if {![regexp "^$number\$" $text]} {
        return 0
    }
    # 1e400 passes the pattern but reads as Inf
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc hoycs::measure::need_number {what text} {
    if {![is_number $text]} {
        error "$what is not a number: \"$text\""
    }
}

proc hoycs::measure::need_pair {times values} {
    set count [llength $times]
    if {$count < 2} {
        error "need at least 2 time points, got $count"
    }
    if {[llength $values] != $count} {
        error "times and values differ in length ($count and [llength $values])"
    }
}

proc hoycs::measure::need_inside {times t what} {
    need_number $what $t
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t < $first || $t > $last} {
        error "$what $t is outside the waveform \[$first, $last\]"
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc hoycs::measure::read_waves {path} {
    variable number

    if {![file isfile $path]} {
        error "no waveform file \"$path\""
    }
    if {[catch {open $path r} channel]} {
        error "cannot read \"$path\": $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $lineNumber $line
        }
    }
    if {[llength $lines] == 0} {
        error "\"$path\" is empty"
    }

    # header
    lassign [lrange $lines 0 1] headerLine header
    set names [regexp -all -inline {\S+} $header]
    if {[is_number [lindex $names 0]]} {
        error "\"$path\" has no header line (line $headerLine starts with a number)"
    }
    if {[lindex $names 0] ne "time"} {
        error "\"$path\": first column is \"[lindex $names 0]\", expected \"time\"\
            (write with wr_singlescale from a transient)"
    }
    foreach name $names {
        if {[info exists seen($name)]} {
            error "\"$path\": column \"$name\" appears twice in the header\
                (a repeated time means wr_singlescale was not set)"
        }
        set seen($name) 1
    }
    set width [llength $names]

    # rows
    # A line that matches this pattern is also a clean Tcl list, so it is
    # used as a list without being split again.
    set rowPattern "^$number\(?:\\s+$number\)*\$"
    set columns [lrepeat $width {}]
    set previous ""
    foreach {lineNumber line} [lrange $lines 2 end] {
        if {![regexp $rowPattern $line]} {
            set bad [lsearch -inline -not -regexp \
                [regexp -all -inline {\S+} $line] "^$number\$"]
            error "\"$path\" line $lineNumber: non-numeric field \"$bad\""
        }
        if {[llength $line] != $width} {
            error "\"$path\" line $lineNumber: [llength $line] fields, header has $width"
        }
        if {[regexp {[eE][-+]?[0-9]{3}} $line]} {
            foreach field $line {
                if {![is_number $field]} {
                    error "\"$path\" line $lineNumber: non-numeric field \"$field\""
                }
            }
        }
        set t [lindex $line 0]
        if {$previous ne "" && $t < $previous} {
            error "\"$path\" line $lineNumber: time goes back from $previous to $t"
        }
        set previous $t
        set index 0
        foreach field $line {
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    set rows [llength [lindex $columns 0]]
    if {$rows < 2} {
        error "\"$path\" has $rows data rows, need at least 2"
    }

    set waves [dict create]
    foreach name $names values $columns {
        dict set waves $name $values
    }
    return $waves
}

proc hoycs::measure::column {waves name} {
    if {![dict exists $waves $name]} {
        error "no column \"$name\", available: [join [dict keys $waves] {, }]"
    }
    return [dict get $waves $name]
}

# ----------------------------------------------------------------------------
# Basic measurements
# ----------------------------------------------------------------------------

proc hoycs::measure::value_at {times values t} {
    need_pair $times $values
    need_inside $times $t "time"

    set index [lsearch -bisect -real $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times  $index]
    set t1 [lindex $times  $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t == $t0} {
        return [expr {double($v0)}]
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc hoycs::measure::cross {times values level edge n {after ""}} {
    need_pair $times $values
    need_number "level" $level
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, got \"$edge\""
    }
    if {![string is integer -strict $n] || $n < 1} {
        error "crossing count must be an integer >= 1, got \"$n\""
    }
    if {$after eq ""} {
        set after [lindex $times 0]
    }
    need_number "after" $after
    if {$after > [lindex $times end]} {
        error "after $after is beyond the last time [lindex $times end]"
    }

    # start one segment early so that a crossing exactly at 'after' counts
    set index [lsearch -bisect -real $times $after]
    while {$index > 0 && [lindex $times $index] >= $after} {
        incr index -1
    }
    if {$index < 0} {
        set index 0
    }

    set found 0
    set last [expr {[llength $times] - 1}]
    for {set i $index} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} {
            continue
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t < $after} {
            continue
        }
        if {[incr found] == $n} {
            return $t
        }
    }
    error "$edge crossing $n of level $level after $after not found ($found found)"
}

proc hoycs::measure::integral {times values t1 t2} {
    need_pair $times $values
    need_inside $times $t1 "start time"
    need_inside $times $t2 "end time"
    if {$t1 >= $t2} {
        error "integral needs start < end, got $t1 and $t2"
    }

    set tPrevious $t1
    set vPrevious [value_at $times $values $t1]
    set sum 0.0
    set index [expr {[lsearch -bisect -real $times $t1] + 1}]
    set count [llength $times]
    # Samples at exactly t2 are taken in, so a step there ends the window
    # at its earlier value.
    for {set i $index} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t > $t2} {
            break
        }
        set v [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($v + $vPrevious) * ($t - $tPrevious)}]
        set tPrevious $t
        set vPrevious $v
    }
    set v [value_at $times $values $t2]
    return [expr {$sum + 0.5 * ($v + $vPrevious) * ($t2 - $tPrevious)}]
}

proc hoycs::measure::energy {times current vdd t1 t2} {
    need_number "vdd" $vdd
    # ngspice gives the current into the source's + terminal, so a supply
    # that delivers power shows a negative current
    return [expr {-$vdd * [integral $times $current $t1 $t2]}]
}

# ----------------------------------------------------------------------------
# Write path figures
# ----------------------------------------------------------------------------

proc hoycs::measure::window_end {waves swg vdd after} {
    need_number "vdd" $vdd
    set times [column $waves time]
    return [cross $times [column $waves $swg] [expr {$vdd / 2.0}] fall 1 $after]
}

proc hoycs::measure::residual {waves swg wbl wblb vdd after} {
    set end        [window_end $waves $swg $vdd $after]
    set times      [column $waves time]
    set bitLine    [value_at $times [column $waves $wbl]  $end]
    set bitLineBar [value_at $times [column $waves $wblb] $end]
    return [expr {abs($bitLine - $bitLineBar)}]
}

proc hoycs::measure::gap {waves swg dwen vdd after} {
    set end [window_end $waves $swg $vdd $after]

    # Search the enable from 'after', not from the window end, so that an
    # enable rising before the switch has opened shows as a negative gap.
    set rise [cross [column $waves time] [column $waves $dwen] \
        [expr {$vdd / 2.0}] rise 1 $after]
    return [expr {$rise - $end}]
}

# Time of CLK rising edge 'edge' at VDD/2. A write still running at the edge
# would hold off the flip or cut its window short, so IWEN and DWEN must both
# be low there.
proc hoycs::measure::flip_start {waves vdd edge} {
    need_number "vdd" $vdd
    set times [column $waves time]
    set half [expr {$vdd / 2.0}]
    set start [cross $times [column $waves v(clk)] $half rise $edge]
    foreach name {v(iwen) v(dwen)} {
        if {[value_at $times [column $waves $name] $start] >= $half} {
            error "$name is high at CLK edge $edge, so the write before it has not ended"
        }
    }
    return $start
}

proc hoycs::measure::bit_errors {waves q_names reads vdd} {
    need_number "vdd" $vdd
    if {$vdd <= 0} {
        error "vdd must be positive, got $vdd"
    }
    if {[llength $q_names] != 16} {
        error "need 16 output names, got [llength $q_names]"
    }
    if {[llength $reads] == 0} {
        error "no reads to check"
    }

    set times [column $waves time]
    set outputs {}
    foreach name $q_names {
        lappend outputs [column $waves $name]
    }

    # the undecided band 0.4 to 0.6 vdd counts as wrong
    set high [expr {0.6 * $vdd}]
    set low  [expr {0.4 * $vdd}]
    set errors 0
    set readNumber 0
    foreach read $reads {
        incr readNumber
        if {[llength $read] != 3} {
            error "read $readNumber: expected {t_start t_end hex}, got \"$read\""
        }
        lassign $read start end hex
        need_inside $times $start "read $readNumber start"
        need_inside $times $end   "read $readNumber end"
        if {$start > $end} {
            error "read $readNumber: start $start is after end $end"
        }
        if {![regexp {^[0-9a-fA-F]{1,4}$} $hex]} {
            error "read $readNumber: \"$hex\" is not a 1 to 4 digit hex word"
        }
        scan $hex %x word
        set samples [list $start [expr {0.5 * ($start + $end)}] $end]

        set bit 0
        foreach values $outputs {
            set expected [expr {($word >> $bit) & 1}]
            foreach t $samples {
                set v [value_at $times $values $t]
                if {$expected ? $v <= $high : $v >= $low} {
                    incr errors
                    break
                }
            }
            incr bit
        }
    }
    return $errors
}

# 1 at or above 0.8 VDD, 0 at or below 0.2 VDD; a level in between is refused
proc hoycs::measure::logic_level {value vdd} {
    need_number "value" $value
    need_number "vdd" $vdd
    if {$vdd <= 0} {
        error "vdd must be positive, got $vdd"
    }
    if {$value >= 0.8 * $vdd} {
        return 1
    }
    if {$value <= 0.2 * $vdd} {
        return 0
    }
    error "level $value is undecided at vdd $vdd"
}

proc hoycs::measure::worst_of {values mode} {
    if {$mode ni {min max}} {
        error "mode must be min or max, got \"$mode\""
    }
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    foreach value $values {
        need_number "value" $value
    }
    return [tcl::mathfunc::$mode {*}$values]
}

# ----------------------------------------------------------------------------
# Comparator decisions
# ----------------------------------------------------------------------------

namespace eval hoycs::measure {
    namespace export decision_change decision_time input_kick
}

# Halfway between the last fail (0) and the first pass (1) of a ramp whose
# input difference falls at every step. Decisions that never change, change
# more than once or go from pass to fail give no figure.
proc hoycs::measure::decision_change {differences decisions} {
    set count [llength $differences]
    if {$count < 2} {
        error "need at least 2 decisions, got $count"
    }
    if {[llength $decisions] != $count} {
        error "differences and decisions differ in length\
            ($count and [llength $decisions])"
    }
    foreach difference $differences {
        need_number "input difference" $difference
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "decision must be 0 or 1, got \"$decision\""
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $differences $i] >= [lindex $differences $i-1]} {
            error "input difference does not fall at step $i"
        }
    }

    set changes {}
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $decisions $i] != [lindex $decisions $i-1]} {
            lappend changes $i
        }
    }
    if {[llength $changes] == 0} {
        error "decisions never change (all [lindex $decisions 0])"
    }
    if {[llength $changes] > 1} {
        error "decisions change [llength $changes] times, at steps [join $changes {, }]"
    }
    set i [lindex $changes 0]
    if {[lindex $decisions $i] != 1} {
        error "decisions go from pass to fail at step $i"
    }
    return [expr {0.5 * ([lindex $differences $i-1] + [lindex $differences $i])}]
}

# First rising crossing of any detector between the clock and the end time,
# or an empty string when none rises, so that the caller counts the cycle
proc hoycs::measure::decision_time {times detectors level clock end} {
    need_number "level" $level
    need_inside $times $clock "clock time"
    need_inside $times $end "end time"
    if {$clock >= $end} {
        error "decision search needs clock < end, got $clock and $end"
    }
    if {[llength $detectors] == 0} {
        error "no detectors"
    }
    set first ""
    foreach values $detectors {
        need_pair $times $values
        if {[catch {cross $times $values $level rise 1 $clock} t]} {
            if {![string match "rise crossing*not found*" $t]} {
                error $t
            }
            continue
        }
        if {$t <= $end && ($first eq "" || $t < $first)} {
            set first $t
        }
    }
    return $first
}

# Largest move of any input between the clock and the decision
proc hoycs::measure::input_kick {times inputs clock decision} {
    need_inside $times $clock "clock time"
    need_inside $times $decision "decision time"
    if {$clock > $decision} {
        error "clock $clock is after decision $decision"
    }
    if {[llength $inputs] == 0} {
        error "no inputs"
    }
    set largest 0.0
    foreach values $inputs {
        set move [expr {abs([value_at $times $values $decision]
            - [value_at $times $values $clock])}]
        if {$move > $largest} {
            set largest $move
        }
    }
    return $largest
}
