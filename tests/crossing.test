# ----------------------------------------------------------------------------
# crossing.test
# Tests of the crossing testbench measurements
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post crossing.tcl]
namespace import hoycs::crossing::*

configure {*}$argv

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc waves_of {times args} {
    set waves [dict create time [lmap t $times {expr {$t * 1e-9}}]]
    foreach {name values} $args {
        dict set waves $name $values
    }
    return $waves
}

# Times in ns. CLK rises through 0.6 V at 1.0, 6.0 and 11.0 ns. The switch
# gate is high through 0.6 V from 6.5 to 7.0 ns and from 11.5 to 12.5 ns,
# and IWEN and DWEN rise as it falls and are low again by 8.6 ns.
# The bitlines are straight ramps from 1.2 V and 0 V to 0.6 V at 13 ns, so
# WBL - WBLB is 1.2 (1 - t / 13 ns): 0.5538 V at 7.0 ns and 0.0462 V at 12.5 ns.
set run [waves_of {0 0.9 1.1 3.4 3.6 5.9 6.1 6.4 6.6 6.9 7.1 8.4 8.6 10.9 11.1 11.4 11.6 12.4 12.6 13} \
    v(clk)   {0   0   1.2 1.2 0   0   1.2 1.2 1.2 1.2 1.2 1.2 0   0   1.2 1.2 1.2 1.2 1.2 1.2} \
    v(swg0)  {0   0   0   0   0   0   0   0   1.2 1.2 0   0   0   0   0   0   1.2 1.2 0   0  } \
    v(iwen)  {0   0   0   0   0   0   0   0   0   0   1.2 1.2 0   0   0   0   0   0   1.2 1.2} \
    v(dwen)  {0   0   0   0   0   0   0   0   0   0   1.2 1.2 0   0   0   0   0   0   1.2 1.2}]
foreach {name from to} {v(wbl0) 1.2 0.6 v(wblb0) 0.0 0.6} {
    dict set run $name [lmap t [dict get $run time] {expr {$from + ($to - $from) * $t / 13e-9}}]
}

# ----------------------------------------------------------------------------
# flip_residual
# ----------------------------------------------------------------------------

test crossing-residual-1.1 {residual and window after the third edge} -body {
    flip_residual $run 1.2 3
} -match near -result {0.046153846153846 1.0e-9}

test crossing-residual-1.2 {the second edge takes the earlier, shorter window} -body {
    flip_residual $run 1.2 2
} -match near -result {0.5538461538461539 0.5e-9}

test crossing-residual-1.3 {swapped bitlines give the same residual} -body {
    set swapped [dict replace $run v(wbl0) [dict get $run v(wblb0)] v(wblb0) [dict get $run v(wbl0)]]
    flip_residual $swapped 1.2 3
} -match near -result {0.046153846153846 1.0e-9}

test crossing-residual-2.1 {a missing bitline fails} -body {
    flip_residual [dict remove $run v(wblb0)] 1.2 3
} -returnCodes error -match glob -result {no column "v(wblb0)"*}

test crossing-residual-2.2 {an edge that never comes fails} -body {
    flip_residual $run 1.2 4
} -returnCodes error -match glob -result {rise crossing 4 *not found*}

test crossing-residual-2.3 {a window that never closes fails} -body {
    set open [dict replace $run v(swg0) [lreplace [dict get $run v(swg0)] 18 19 1.2 1.2]]
    flip_residual $open 1.2 3
} -returnCodes error -match glob -result {fall crossing 1 of level 0.6 *not found*}

test crossing-residual-2.4 {a write still running at the edge fails} -body {
    set late [dict replace $run v(dwen) [lreplace [dict get $run v(dwen)] 12 14 1.2 1.2 1.2]]
    flip_residual $late 1.2 3
} -returnCodes error -result {v(dwen) is high at CLK edge 3, so the write before it has not ended}

test crossing-residual-2.5 {a garbled supply fails} -body {
    flip_residual $run {} 3
} -returnCodes error -result {vdd is not a number: ""}

# ----------------------------------------------------------------------------
# search_temperature
# ----------------------------------------------------------------------------

test crossing-temperature-1.1 {27 C is accepted} -body {
    search_temperature 27
} -result 27

test crossing-temperature-2.1 {a search at 0 C fails} -body {
    search_temperature 0
} -returnCodes error -result {the search ran at 0 C, the crossing case needs 27 C}

test crossing-temperature-2.2 {a search at 85 C fails} -body {
    search_temperature 85.0
} -returnCodes error -result {the search ran at 85.0 C, the crossing case needs 27 C}

test crossing-temperature-2.3 {a missing temperature fails} -body {
    search_temperature ""
} -returnCodes error -result {run temperature is not a number: ""}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

cleanupTests
