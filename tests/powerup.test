# ----------------------------------------------------------------------------
# powerup.test
# Tests of the power-up testbench measurements
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post powerup.tcl]
source $script
namespace import hoycs::powerup::*

# scratch folders go outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_powerup_[pid]]
configure -tmpdir $scratch {*}$argv

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# numbers, or lists of numbers, equal to a relative 1e-3
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-3 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# times in ns to seconds
proc ns {args} {
    return [lmap t $args {expr {$t * 1e-9}}]
}

# 1 - exp(-t / 10 us), sampled every 50 ns to 200 us; it enters the 3.5% band
# at 10 us * ln(1 / 0.035) = 33.524 us
set riseTimes {}
set riseValues {}
for {set step 0} {$step <= 4000} {incr step} {
    set t [expr {$step * 50e-9}]
    lappend riseTimes $t
    lappend riseValues [expr {1.0 - exp(-$t / 10e-6)}]
}
set riseSettle [expr {10e-6 * log(1 / 0.035)}]

# Two excursions from 1.0, a large one (to 1.5) and a small one (to 1.1), in
# either order. The second one peaks at 7 ns and is back at 1.0 at 8 ns, so it
# enters the 5% band at 7.5 ns when small and at 7.9 ns when large.
set largeFirst  {1.0 1.0 1.5 1.0 1.0 1.1 1.0 1.0}
set smallFirst  {1.0 1.0 1.1 1.0 1.0 1.5 1.0 1.0}
set earlyOnly   {1.0 1.0 1.5 1.0 1.0 1.0 1.0 1.0}
set bumpTimes   [ns 0 2 3 4 6 7 8 10]

# Clock of 5 ns with edges at 1.5, 6.5, 11.5 ns and so on at 0.6 V. Around
# edge k + 1 the bitlines hold bit k, written in cycle k, unless 'held' gives
# that cycle's WBL and WBLB levels.
proc clock_and_bitlines {bits {held {}} {vdd 1.2}} {
    set times {}
    set clock {}
    set wbl {}
    set wblb {}
    set levels [list [expr {(1 - [lindex $bits 0]) * $vdd}] [expr {[lindex $bits 0] * $vdd}]]
    for {set k 0} {$k <= [llength $bits]} {incr k} {
        set edge [expr {1.5 + 5 * $k}]
        if {[dict exists $held $k]} {
            set levels [dict get $held $k]
        } elseif {$k > 0} {
            set bit [lindex $bits $k-1]
            set levels [list [expr {$bit * $vdd}] [expr {(1 - $bit) * $vdd}]]
        }
        foreach {dt level} {-1.5 0 -0.5 0 0.5 1 2.0 1 2.5 0} {
            lappend times [expr {($edge + $dt) * 1e-9}]
            lappend clock [expr {$level * $vdd}]
            lappend wbl   [lindex $levels 0]
            lappend wblb  [lindex $levels 1]
        }
    }
    return [list $times $clock $wbl $wblb]
}

proc edges_of {times clock} {
    return [rising_edges $times $clock 0.6]
}

# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

test powerup-settle-1.1 {an exponential enters the 3.5% band after 3.35 time constants} -body {
    settle_time $riseTimes $riseValues 1.0 0.035 0 199e-6
} -match near -result $riseSettle

test powerup-settle-1.2 {a negative current settles at the same time} -body {
    settle_time $riseTimes [lmap v $riseValues {expr {-$v}}] -1.0 0.035 0 199e-6
} -match near -result $riseSettle

test powerup-settle-1.3 {a wider band is entered earlier, after 2.30 time constants} -body {
    settle_time $riseTimes $riseValues 1.0 0.1 0 199e-6
} -match near -result [expr {10e-6 * log(10)}]

test powerup-settle-1.4 {an approach from above settles at the same time} -body {
    settle_time $riseTimes [lmap v $riseValues {expr {2.0 - $v}}] 1.0 0.035 0 199e-6
} -match near -result $riseSettle

test powerup-settle-1.5 {the last excursion counts, large one first} -body {
    settle_time $bumpTimes $largeFirst 1.0 0.05 0 10e-9
} -match near -result 7.5e-9

test powerup-settle-1.6 {the last excursion counts, small one first} -body {
    settle_time $bumpTimes $smallFirst 1.0 0.05 0 10e-9
} -match near -result 7.9e-9

test powerup-settle-1.7 {values inside the band from the start give the start} -body {
    settle_time $bumpTimes $largeFirst 1.0 0.05 7.9e-9 10e-9
} -result 7.9e-9

test powerup-settle-1.8 {an excursion before the start is not counted} -body {
    settle_time $bumpTimes $earlyOnly 1.0 0.05 4e-9 10e-9
} -result 4e-9

test powerup-settle-2.1 {values outside the band at the end fail} -body {
    settle_time $riseTimes $riseValues 1.0 0.035 0 20e-6
} -returnCodes error -match glob -result {values are still 13.5% from the reference at 20e-6, outside the 3.5% band}

test powerup-settle-2.2 {a zero reference fails} -body {
    settle_time $riseTimes $riseValues 0.0 0.035 0 199e-6
} -returnCodes error -result {reference is zero}

test powerup-settle-2.3 {a tolerance given in percent fails} -body {
    settle_time $riseTimes $riseValues 1.0 3.5 0 199e-6
} -returnCodes error -result {tolerance must lie between 0 and 1, got 3.5}

test powerup-settle-2.4 {a garbled value fails} -body {
    settle_time [ns 0 1 2 3] {0.5 0.9 1.0V 1.0} 1.0 0.035 0 3e-9
} -returnCodes error -result {value is not a number: "1.0V"}

test powerup-settle-2.5 {swapped start and end fail} -body {
    settle_time $riseTimes $riseValues 1.0 0.035 100e-6 50e-6
} -returnCodes error -result {settling needs start < end, got 100e-6 and 50e-6}

test powerup-settle-2.6 {an end past the waveform fails} -body {
    settle_time $riseTimes $riseValues 1.0 0.035 0 300e-6
} -returnCodes error -match glob -result {end time 300e-6 is outside the waveform*}

test powerup-settle-2.7 {unequal lists fail} -body {
    settle_time [ns 0 1 2] {0.5 1.0} 1.0 0.035 0 1e-9
} -returnCodes error -match glob -result {times and values differ in length*}

# ----------------------------------------------------------------------------
# rising_edges
# ----------------------------------------------------------------------------

test powerup-edges-1.1 {every rising crossing, and no falling one} -body {
    lassign [clock_and_bitlines {1 0 1}] times clock
    edges_of $times $clock
} -match near -result {1.5e-9 6.5e-9 11.5e-9 16.5e-9}

test powerup-edges-1.2 {the level moves the crossing} -body {
    rising_edges [ns 0 1 2] {0 0 1.2} 0.3
} -match near -result 1.25e-9

test powerup-edges-2.1 {a clock that never rises fails} -body {
    rising_edges [ns 0 1 2] {1.2 0 0} 0.6
} -returnCodes error -result {no rising crossing of level 0.6}

test powerup-edges-2.2 {a garbled sample fails} -body {
    rising_edges [ns 0 1 2] {0 x 1.2} 0.6
} -returnCodes error -result {value is not a number: "x"}

# ----------------------------------------------------------------------------
# first_kept_cycle
# ----------------------------------------------------------------------------

test powerup-kept-1.1 {every write kept from the first cycle} -body {
    set bits {1 0 1 0 1 0}
    lassign [clock_and_bitlines $bits] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] $bits 1.2
} -result 1

test powerup-kept-1.2 {lost writes in cycles 2 and 5, in both orders of their kind} -body {
    set bits {1 0 1 0 1 0 1 0 1 0}
    set answers {}
    foreach held {{2 {0.6 0.6} 5 {0.0 1.2}} {2 {1.2 0.0} 5 {0.6 0.6}}} {
        lassign [clock_and_bitlines $bits $held] times clock wbl wblb
        lappend answers [first_kept_cycle $times $wbl $wblb [edges_of $times $clock] $bits 1.2]
    }
    set answers
} -result {6 6}

test powerup-kept-1.3 {a bitline short of its rail by more than a tenth of VDD is lost} -body {
    set bits {1 0 1 0 1 0 1}
    lassign [clock_and_bitlines $bits {3 {1.2 0.13}}] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] $bits 1.2
} -result 4

test powerup-kept-1.4 {a bitline within a tenth of VDD of its rail is kept} -body {
    set bits {1 0 1 0 1 0 1}
    lassign [clock_and_bitlines $bits {3 {1.09 0.11}}] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] $bits 1.2
} -result 1

test powerup-kept-2.1 {swapped bitlines keep no write} -body {
    set bits {1 0 1 0 1 0}
    lassign [clock_and_bitlines $bits] times clock wbl wblb
    first_kept_cycle $times $wblb $wbl [edges_of $times $clock] $bits 1.2
} -returnCodes error -result {the write of the last cycle, 6, is not kept}

test powerup-kept-2.2 {too few kept cycles at the end fail} -body {
    set bits {1 0 1 0 1 0}
    lassign [clock_and_bitlines $bits {3 {0.6 0.6}}] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] $bits 1.2
} -returnCodes error -result {the run ends with 3 kept cycles, fewer than 4}

test powerup-kept-2.3 {bits that do not match the cycles fail} -body {
    set bits {1 0 1 0}
    lassign [clock_and_bitlines $bits] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] {1 0 1} 1.2
} -returnCodes error -result {3 bits for 4 cycles}

test powerup-kept-2.4 {a garbled bit fails} -body {
    set bits {1 0 1 0 1}
    lassign [clock_and_bitlines $bits] times clock wbl wblb
    first_kept_cycle $times $wbl $wblb [edges_of $times $clock] {1 0 x 0 1} 1.2
} -returnCodes error -result {bit of cycle 3 must be 0 or 1, got "x"}

test powerup-kept-2.5 {one edge is no cycle} -body {
    first_kept_cycle [ns 0 1 2] {0 0 0} {1 1 1} {1e-9} {} 1.2
} -returnCodes error -result {need at least 2 clock edges, got 1}

test powerup-kept-2.6 {an edge past the waveform fails} -body {
    first_kept_cycle [ns 0 1 2] {0 0 0} {1 1 1} {1e-9 3e-9} {0} 1.2
} -returnCodes error -match glob -result {time 3e-9 is outside the waveform*}

# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------
# A synthetic run at 1.2 V: ramp to 1 us, leg current 1 - exp(-t' / tau) from
# the ramp's end (t'), clock from 20 us, and bitlines left at mid-rail in the
# lost cycles. The current enters the 3.5% band 3352.4 ns after 1 us, which is
# 3353.4 ns after the ramp's end at 0.999 VDD.

proc write_run {folder {tau 1e-6} {lostCycles {1 2}}} {
    set vdd 1.2
    set lines [list "time v(vdd) v(clk) v(d0) v(wbl0) v(wblb0) v(xcore.xpgen.vbn) i(vprobe)"]
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 10e-9}]
        set supply [expr {$t < 1e-6 ? $vdd * $t / 1e-6 : $vdd}]
        set current [expr {-10e-6 * (1.0 - exp(-max(0.0, $t - 1e-6) / $tau))}]
        lappend lines "$t $supply 0 0 0 $vdd [expr {0.6 * $supply}] $current"
    }
    set levels [list 0 $vdd]
    for {set k 0} {$k <= 10} {incr k} {
        set edge [expr {20e-6 + 1e-9 + 5e-9 * $k}]
        set bit [expr {($k + 1) % 2}]
        if {$k > 0} {
            set written [expr {$k % 2}]
            set levels [list [expr {$written * $vdd}] [expr {(1 - $written) * $vdd}]]
            if {$k in $lostCycles} {
                set levels [list [expr {$vdd / 2}] [expr {$vdd / 2}]]
            }
        }
        foreach {dt level} {-0.9 0 -0.5 0 0 1 0.2 1 0.5 0 2 0 3 0} {
            lappend lines [format "%.10e %g %g %g %g %g %g %g" \
                [expr {$edge + $dt * 1e-9}] $vdd [expr {$level * $vdd}] \
                [expr {$bit * $vdd}] {*}$levels 0.72 -10e-6]
        }
    }
    set channel [open [file join $folder powerup.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

test powerup-script-1.1 {figures of a synthetic run} -setup {
    set folder [makeDirectory powerup_synthetic]
    write_run $folder
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set output [exec [info nameofexecutable] $script]
    list [regexp -inline {bias_settle_ns = \S+} $output] \
        [regexp -inline {first_kept_cycle = \S+} $output] \
        [regexp -inline {vbn_settled_v = \S+} $output] \
        [regexp -inline {vbn_end_v = \S+} $output]
} -cleanup {
    removeDirectory powerup_synthetic
} -result {{{bias_settle_ns = 3353.4}} {{first_kept_cycle = 3}} {{vbn_settled_v = 0.72}}\
    {{vbn_end_v = 0.72}}}

test powerup-script-2.1 {a missing waveform file fails} -setup {
    set folder [makeDirectory powerup_empty]
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    exec [info nameofexecutable] $script
} -cleanup {
    removeDirectory powerup_empty
} -returnCodes error -match glob -result {no waveform file *powerup.txt*}

test powerup-script-2.2 {a bias that settles too late fails} -setup {
    set folder [makeDirectory powerup_slow]
    write_run $folder 4e-6
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    exec [info nameofexecutable] $script
} -cleanup {
    removeDirectory powerup_slow
} -returnCodes error -match glob -result {leg current settles 13.41 us after the ramp*}

test powerup-script-2.3 {a write never kept fails and prints no cycle} -setup {
    set folder [makeDirectory powerup_lost]
    write_run $folder 1e-6 {1 2 3 4 5 6 7 8 9 10}
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    list [catch {exec [info nameofexecutable] $script} output] \
        [string match "*the write of the last cycle, 10, is not kept*" $output] \
        [string match "*first_kept_cycle = *" $output]
} -cleanup {
    removeDirectory powerup_lost
} -result {1 1 0}

test powerup-script-2.4 {a garbled waveform line fails} -setup {
    set folder [makeDirectory powerup_garbled]
    write_run $folder
    set channel [open [file join $folder powerup.txt] a]
    puts $channel "2.1e-05 1.2 0 0 1.2 0 0.72 nan"
    close $channel
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    exec [info nameofexecutable] $script
} -cleanup {
    removeDirectory powerup_garbled
} -returnCodes error -match glob -result {*non-numeric field "nan"*}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
