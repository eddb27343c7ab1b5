# ------------------------------------------------------------------------------
# offset.tcl
# Comparator offset and kickback from the input ramps
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# decision cycles of the deck, seconds
set first_cycle 14e-9
set period      10e-9
set cycles      16
set read_delay  9e-9

# Input difference and VREF - VDD/2 are taken where the switch gate falls,
# and PASS 9 ns into the cycle, before the next write clears it. A cycle
# whose latch has not resolved when RWEN ends the arming reads as a fail,
# as in the replica, and is counted in its own figure.
proc ramp {file} {
    global folder vdd first_cycle period cycles read_delay
    set waves [read_waves [file join $folder $file]]
    set time [column $waves time]
    set gate [column $waves v(swg)]
    set positive [column $waves v(inp)]
    set negative [column $waves v(inm)]
    set pass [column $waves v(pass)]
    set reference [column $waves v(vref)]
    set detectors [list [column $waves v(xsa.setpass)] [column $waves v(xsa.setfail)]]

    set result [dict create undecided 0 kicks {} delays {}]
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {$first_cycle + $k * $period}]
        set end [expr {$start + $period}]
        set clock [cross $time $gate [expr {$vdd / 2}] fall 1 $start]
        if {$clock >= $end} {
            error "$file: no switch gate edge in cycle $k"
        }
        set decided [decision_time $time $detectors [expr {$vdd / 2}] $clock $end]

        dict lappend result differences [expr {[value_at $time $positive $clock]
            - [value_at $time $negative $clock]}]
        dict lappend result thresholds [expr {[value_at $time $reference $clock] - $vdd / 2}]
        dict lappend result decisions [logic_level \
            [value_at $time $pass [expr {$start + $read_delay}]] $vdd]
        if {$decided eq ""} {
            dict incr result undecided
        } else {
            dict lappend result kicks [input_kick $time [list $positive $negative] $clock $decided]
            dict lappend result delays [expr {$decided - $clock}]
        }
    }
    return $result
}

# The coarse ramp must change once, as the fine one does.
set coarse [ramp offset_coarse.txt]
decision_change [dict get $coarse differences] [dict get $coarse decisions]

set fine [ramp offset_fine.txt]
set change [decision_change [dict get $fine differences] [dict get $fine decisions]]
set thresholds [dict get $fine thresholds]
set threshold [expr {[tcl::mathop::+ {*}$thresholds] / [llength $thresholds]}]
set undecided [expr {[dict get $coarse undecided] + [dict get $fine undecided]}]

puts [format "offset_mv = %.4f" [expr {1e3 * ($change - $threshold)}]]
puts [format "kickback_mv = %.3f" [expr {1e3 * [worst_of [dict get $fine kicks] max]}]]
puts [format "decision_ns = %.4f" [expr {1e9 * [worst_of [dict get $fine delays] max]}]]
puts "undecided = $undecided"
