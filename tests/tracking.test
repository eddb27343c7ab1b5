# ----------------------------------------------------------------------------
# tracking.test
# Tests of the tracking testbench measurements
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post tracking.tcl]
namespace import hoycs::tracking::*

configure {*}$argv

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {expected actual} {
    return [expr {abs($actual - $expected) <= 1e-6 * abs($expected)}]
}
customMatch near near

# times in ns to seconds
proc ns {args} {
    return [lmap t $args {expr {$t * 1e-9}}]
}

# Two pulses at 1.2 V: 2.0 to 5.2 ns and 7.0 to 8.2 ns, edges of 0.2 ns
set pulseTimes  [ns 0 2.0 2.2 5.0 5.2 7.0 7.2 8.0 8.2 10.0]
set pulseValues {0 0 1.2 1.2 0 0 1.2 1.2 0 0}

# Level at t of a 1.2 V signal built from {rise fall} pairs with 50 ps edges
proc pulses {t pairs} {
    foreach {rise fall} $pairs {
        if {$t <= $rise} {
            return 0.0
        }
        if {$t < $rise + 50e-12} {
            return [expr {1.2 * ($t - $rise) / 50e-12}]
        }
        if {$t <= $fall} {
            return 1.2
        }
        if {$t < $fall + 50e-12} {
            return [expr {1.2 * ($fall + 50e-12 - $t) / 50e-12}]
        }
    }
    return 0.0
}

# One run of the deck, sampled every 5 ps: CLK rising at 1, 6 and 11 ns,
# switch gate pulses of 200 ps after the second edge and 400 ps after the
# third, each closed by IWEN and followed by DWEN, and the copy's pair meeting
# from 1 ns with a 150 ps time constant
proc run_waves {{enable {7.2e-9 8.2e-9 12.4e-9 14.2e-9}}} {
    set clock {1e-9 3.5e-9 6e-9 8.5e-9 11e-9 13.5e-9}
    set gate {6.8e-9 7.0e-9 11.8e-9 12.2e-9}
    set interval {7.0e-9 8.0e-9 12.2e-9 14e-9}
    set waves [dict create time {} v(clk) {} v(iwen) {} v(dwen) {} v(swg0) {} \
        v(tbl) {} v(tblb) {}]
    for {set step 0} {$step <= 2800} {incr step} {
        set t [expr {$step * 5e-12}]
        set difference 1.2
        if {$t > 1e-9} {
            set difference [expr {1.2 * exp(-($t - 1e-9) / 150e-12)}]
        }
        dict lappend waves time $t
        dict lappend waves v(clk) [pulses $t $clock]
        dict lappend waves v(iwen) [pulses $t $interval]
        dict lappend waves v(dwen) [pulses $t $enable]
        dict lappend waves v(swg0) [pulses $t $gate]
        dict lappend waves v(tbl) [expr {0.6 + $difference / 2}]
        dict lappend waves v(tblb) [expr {0.6 - $difference / 2}]
    }
    return $waves
}
set runWaves [run_waves]

# 1.2 V falling with a 150 ps time constant, sampled every 2 ps
set decayTimes {}
set decayValues {}
for {set step 0} {$step <= 1000} {incr step} {
    set t [expr {$step * 2e-12}]
    lappend decayTimes $t
    lappend decayValues [expr {1.2 * exp(-$t / 150e-12)}]
}

# ----------------------------------------------------------------------------
# pulse_width
# ----------------------------------------------------------------------------

test tracking-pulse-1.1 {width at mid-level of a trapezoid} -body {
    pulse_width $pulseTimes $pulseValues 0.6 0
} -match near -result 3.0e-9

test tracking-pulse-1.2 {the level moves both edges the same way} -body {
    pulse_width $pulseTimes $pulseValues 0.3 0
} -match near -result 3.1e-9

test tracking-pulse-1.3 {takes the first pulse after the start} -body {
    pulse_width $pulseTimes $pulseValues 0.6 6e-9
} -match near -result 1.0e-9

test tracking-pulse-2.1 {a start inside a pulse fails} -body {
    pulse_width $pulseTimes $pulseValues 0.6 3e-9
} -returnCodes error -match glob -result {signal is already at or above 0.6 *}

test tracking-pulse-2.2 {a pulse that never ends fails} -body {
    pulse_width [ns 0 1 1.1 4] {0 0 1.2 1.2} 0.6 0
} -returnCodes error -match glob -result {fall crossing 1 of level 0.6 *not found*}

test tracking-pulse-2.3 {no pulse fails} -body {
    pulse_width [ns 0 4] {0 0} 0.6 0
} -returnCodes error -match glob -result {rise crossing 1 *not found*}

test tracking-pulse-2.4 {a garbled sample fails} -body {
    pulse_width [ns 0 1 1.1 4] {0 0 1.2V 0} 0.6 0
} -returnCodes error -match glob -result {*non-numeric*}

test tracking-pulse-2.5 {unequal lists fail} -body {
    pulse_width [ns 0 1 2] {0 1.2} 0.6 0
} -returnCodes error -match glob -result {times and values differ in length*}

# ----------------------------------------------------------------------------
# decay_tau
# ----------------------------------------------------------------------------

test tracking-tau-1.1 {time constant of an exponential at 120 and 40 mV} -body {
    set tau [decay_tau $decayTimes $decayValues 0.12 0.04 0]
    expr {abs($tau / 150e-12 - 1) < 1e-3}
} -result 1

test tracking-tau-1.2 {other levels give the same time constant} -body {
    set tau [decay_tau $decayTimes $decayValues 0.6 0.1 0]
    expr {abs($tau / 150e-12 - 1) < 1e-3}
} -result 1

test tracking-tau-1.3 {coarse steps of 25 ps still give a 40 ps time constant} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend times [expr {$step * 25e-12}]
        lappend values [expr {1.2 * exp(-$step * 25e-12 / 40e-12)}]
    }
    set tau [decay_tau $times $values 0.12 0.04 0]
    expr {abs($tau / 40e-12 - 1) < 1e-9}
} -result 1

test tracking-tau-2.1 {a rising difference, of the wrong sign, fails} -body {
    decay_tau $decayTimes [lmap v $decayValues {expr {-$v}}] 0.12 0.04 0
} -returnCodes error -match glob -result {fall crossing 1 of level 0.12 *not found*}

test tracking-tau-2.2 {swapped levels fail} -body {
    decay_tau $decayTimes $decayValues 0.04 0.12 0
} -returnCodes error -result {levels must satisfy high > low > 0, got 0.04 and 0.12}

test tracking-tau-2.3 {a difference that stops above the low level fails} -body {
    decay_tau $decayTimes [lmap v $decayValues {expr {$v + 0.05}}] 0.12 0.04 0
} -returnCodes error -match glob -result {fall crossing 1 of level 0.04 *not found*}

test tracking-tau-2.4 {a garbled level fails} -body {
    decay_tau $decayTimes $decayValues 120mV 0.04 0
} -returnCodes error -result {high level is not a number: "120mV"}

# ----------------------------------------------------------------------------
# worst_deviation_pct
# ----------------------------------------------------------------------------

test tracking-deviation-1.1 {largest deviation, in both orders} -body {
    set first [worst_deviation_pct 2.0 {2.2 1.9}]
    set second [worst_deviation_pct 2.0 {1.9 2.2}]
    list [near 10.0 $first] [near 10.0 $second]
} -result {1 1}

test tracking-deviation-1.2 {a deviation below the reference counts by its size} -body {
    list [worst_deviation_pct 2.0 {1.5 2.1}] [worst_deviation_pct 2.0 {2.1 1.5}]
} -result {25.0 25.0}

test tracking-deviation-1.3 {the value equal to the reference gives zero} -body {
    worst_deviation_pct 4.0 {4.0}
} -result 0.0

test tracking-deviation-2.1 {no values fail} -body {
    worst_deviation_pct 2.0 {}
} -returnCodes error -result {no values to compare}

test tracking-deviation-2.2 {a zero reference fails} -body {
    worst_deviation_pct 0.0 {1.0}
} -returnCodes error -result {reference is zero}

test tracking-deviation-2.3 {a garbled value fails} -body {
    worst_deviation_pct 2.0 {2.1 nan}
} -returnCodes error -result {value is not a number: "nan"}

# ----------------------------------------------------------------------------
# window_and_tau
# ----------------------------------------------------------------------------

test tracking-run-1.1 {window after the third edge and the copy's time constant} -body {
    lassign [window_and_tau $runWaves 1.2 3 0.12 0.04] window tau
    list [expr {abs($window / 400e-12 - 1) < 1e-3}] [expr {abs($tau / 150e-12 - 1) < 1e-2}]
} -result {1 1}

test tracking-run-1.2 {the second edge takes the earlier pulse} -body {
    lassign [window_and_tau $runWaves 1.2 2 0.12 0.04] window tau
    expr {abs($window / 200e-12 - 1) < 1e-3}
} -result 1

test tracking-run-2.1 {a missing bitline of the copy fails} -body {
    window_and_tau [dict remove $runWaves v(tblb)] 1.2 3 0.12 0.04
} -returnCodes error -match glob -result {no column "v(tblb)"*}

test tracking-run-2.2 {an edge that never comes fails} -body {
    window_and_tau $runWaves 1.2 4 0.12 0.04
} -returnCodes error -match glob -result {rise crossing 4 *not found*}

test tracking-run-2.3 {a switch gate that stays low fails} -body {
    set flat [dict replace $runWaves v(swg0) [lrepeat 2801 0.0]]
    window_and_tau $flat 1.2 3 0.12 0.04
} -returnCodes error -match glob -result {rise crossing 1 of level 0.6 *not found*}

test tracking-run-2.4 {a write still running at the edge fails} -body {
    window_and_tau [run_waves {7.2e-9 11.5e-9 12.4e-9 14.2e-9}] 1.2 3 0.12 0.04
} -returnCodes error -result {v(dwen) is high at CLK edge 3, so the write before it has not ended}

test tracking-run-2.5 {a missing IWEN fails} -body {
    window_and_tau [dict remove $runWaves v(iwen)] 1.2 3 0.12 0.04
} -returnCodes error -match glob -result {no column "v(iwen)"*}

test tracking-run-2.6 {a garbled supply fails} -body {
    window_and_tau $runWaves 1.2V 3 0.12 0.04
} -returnCodes error -result {vdd is not a number: "1.2V"}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

cleanupTests
