# ----------------------------------------------------------------------------
# offset.test
# Tests of the comparator decision measurements
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
namespace import hoycs::measure::*

# scratch files go outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_offset_[pid]]
configure -tmpdir $scratch {*}$argv

# numbers equal to a relative 1e-9
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-9 * abs($e) + 1e-21} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ----------------------------------------------------------------------------
# decision_change
# ----------------------------------------------------------------------------

test offset-change-1.1 {halfway between the last fail and the first pass} -body {
    decision_change {0.046 0.044 0.042 0.040 0.038} {0 0 0 1 1}
} -match near -result 0.041

test offset-change-1.2 {uneven steps take their own midpoint} -body {
    decision_change {0.050 0.030 0.029 0.010} {0 0 1 1}
} -match near -result 0.0295

test offset-change-1.3 {a change at either end of the ramp} -body {
    list [decision_change {3 2 1} {0 1 1}] [decision_change {3 2 1} {0 0 1}]
} -match near -result {2.5 1.5}

test offset-change-1.4 {negative differences keep their sign} -body {
    decision_change {-0.010 -0.012 -0.014} {0 1 1}
} -match near -result -0.011

test offset-change-2.1 {decisions that never change fail} -body {
    decision_change {3 2 1} {0 0 0}
} -returnCodes error -result {decisions never change (all 0)}

test offset-change-2.2 {decisions that all pass fail} -body {
    decision_change {3 2 1} {1 1 1}
} -returnCodes error -result {decisions never change (all 1)}

test offset-change-2.3 {decisions that change more than once fail} -body {
    decision_change {4 3 2 1} {0 1 0 1}
} -returnCodes error -result {decisions change 3 times, at steps 1, 2, 3}

test offset-change-2.4 {pass then fail is a swapped sign and fails} -body {
    decision_change {3 2 1} {1 0 0}
} -returnCodes error -result {decisions go from pass to fail at step 1}

test offset-change-2.5 {a rising ramp fails} -body {
    decision_change {1 2 3} {0 1 1}
} -returnCodes error -result {input difference does not fall at step 1}

test offset-change-2.6 {a repeated difference fails} -body {
    decision_change {3 2 2 1} {0 0 1 1}
} -returnCodes error -result {input difference does not fall at step 2}

test offset-change-2.7 {lists of unequal length fail} -body {
    decision_change {3 2 1} {0 1}
} -returnCodes error -match glob -result {*differ in length (3 and 2)}

test offset-change-2.8 {a decision other than 0 or 1 fails} -body {
    decision_change {3 2 1} {0 0.5 1}
} -returnCodes error -result {decision must be 0 or 1, got "0.5"}

test offset-change-2.9 {a garbled difference fails} -body {
    decision_change {3 2.O 1} {0 1 1}
} -returnCodes error -result {input difference is not a number: "2.O"}

test offset-change-2.10 {a single decision fails} -body {
    decision_change {3} {0}
} -returnCodes error -result {need at least 2 decisions, got 1}

# ----------------------------------------------------------------------------
# decision_time
# ----------------------------------------------------------------------------

set times {0 1 2 3 4 5 6}
set early {0 0 0 1 1 1 1}
set late  {0 0 0 0 0 1 1}
set never {0 0 0 0 0 0 0}

test offset-time-1.1 {earliest detector wins, in either order} -body {
    list [decision_time $times [list $early $late] 0.5 1 6] \
        [decision_time $times [list $late $early] 0.5 1 6]
} -match near -result {2.5 2.5}

test offset-time-1.2 {a detector that never rises is passed over} -body {
    decision_time $times [list $never $late] 0.5 1 6
} -match near -result 4.5

test offset-time-1.3 {a rise before the clock does not count} -body {
    decision_time $times [list $early $late] 0.5 3 6
} -match near -result 4.5

test offset-time-1.4 {no rise before the end gives no time} -body {
    decision_time $times [list $late $never] 0.5 1 4
} -result {}

test offset-time-1.5 {no detector rising at all gives no time} -body {
    decision_time $times [list $never $never] 0.5 1 6
} -result {}

test offset-time-2.1 {a garbled level fails} -body {
    decision_time $times [list $early] 0.5V 1 6
} -returnCodes error -result {level is not a number: "0.5V"}

test offset-time-2.2 {a clock after the end fails} -body {
    decision_time $times [list $early] 0.5 5 4
} -returnCodes error -match glob -result {decision search needs clock < end*}

test offset-time-2.3 {a detector of the wrong length fails} -body {
    decision_time $times [list {0 0 1}] 0.5 1 6
} -returnCodes error -match glob -result {*differ in length*}

test offset-time-2.4 {an empty detector list fails} -body {
    decision_time $times {} 0.5 1 6
} -returnCodes error -result {no detectors}

# ----------------------------------------------------------------------------
# input_kick
# ----------------------------------------------------------------------------

set times {0 1 2 3}
set small {0.60 0.60 0.58 0.55}
set large {0.60 0.60 0.50 0.45}

test offset-kick-1.1 {larger move of two inputs, in either order} -body {
    list [input_kick $times [list $small $large] 1 3] \
        [input_kick $times [list $large $small] 1 3]
} -match near -result {0.15 0.15}

test offset-kick-1.2 {a rise counts as a move} -body {
    input_kick $times [list {0.5 0.5 0.52 0.53} {0.5 0.5 0.49 0.49}] 1 3
} -match near -result 0.03

test offset-kick-1.3 {measured between the two times, interpolated} -body {
    input_kick $times [list $large] 1 2.5
} -match near -result 0.125

test offset-kick-2.1 {a decision before the clock fails} -body {
    input_kick $times [list $small] 3 1
} -returnCodes error -result {clock 3 is after decision 1}

test offset-kick-2.2 {a time outside the waveform fails} -body {
    input_kick $times [list $small] 1 4
} -returnCodes error -match glob -result {decision time 4 is outside*}

test offset-kick-2.3 {an input of the wrong length fails} -body {
    input_kick $times [list {0.6 0.6}] 1 3
} -returnCodes error -match glob -result {*differ in length*}

test offset-kick-2.4 {an empty input list fails} -body {
    input_kick $times {} 1 3
} -returnCodes error -result {no inputs}

test offset-kick-2.5 {a garbled clock time fails} -body {
    input_kick $times [list $small] 1ns 3
} -returnCodes error -result {clock time is not a number: "1ns"}

# ----------------------------------------------------------------------------
# Offset post script
# ----------------------------------------------------------------------------

set columns {time v(swg) v(pass) v(inp) v(inm) v(vref) v(xsa.setpass) v(xsa.setfail)}

# Breakpoints of one 10 ns cycle, ns after its start. The switch gate falls
# through mid-rail at 2.025 ns, and a detector at 2.5 ns, or at 3.025 ns for
# a slow decision.
set breaks {0 0.5 0.55 1.0 1.05 2.0 2.05 2.45 2.55 3.5 3.55 9.95}

# One cycle a dict: difference, decision (0, 1 or - for none), kick on each
# input, slow, gate. Cycle k starts at 4 + 10 k ns, and the first is not
# counted.
proc cycle {difference decision args} {
    return [dict merge [dict create difference $difference decision $decision \
        kickp 0.120 kickm 0.100 slow 0 gate 1] $args]
}

proc ramp_rows {vdd vref cycles} {
    set rows {}
    set previous 0
    set k 0
    foreach c $cycles {
        set start [expr {4.0 + 10.0 * $k}]
        set half [expr {[dict get $c difference] / 2.0}]
        set decision [dict get $c decision]
        set won [expr {$decision eq "-" ? 0 : $decision}]
        foreach offset $::breaks {
            set swg [expr {[dict get $c gate] && $offset >= 1.05 && $offset <= 2.0
                ? $vdd : 0}]
            set pass [expr {$offset <= 0.5 ? $previous * $vdd
                : ($offset >= 2.55 ? $won * $vdd : 0)}]
            set inp [expr {0.6 + $half}]
            set inm [expr {0.6 - $half}]
            if {$offset >= 2.45 && $decision ne "-"} {
                set inp [expr {$inp - [dict get $c kickp]}]
                set inm [expr {$inm - [dict get $c kickm]}]
            }
            set detector 0
            if {$decision ne "-" && $offset >= 2.55 && $offset <= 3.5} {
                if {![dict get $c slow] || $offset == 3.5} {
                    set detector $vdd
                }
            }
            set passing [expr {$decision eq "1" ? $detector : 0}]
            set failing [expr {$decision eq "0" ? $detector : 0}]
            if {$k == 0 && $offset == 0} {
                lappend rows [list 0 0 0 $inp $inm $vref 0 0]
            }
            lappend rows [list [expr {($start + $offset) * 1e-9}] \
                $swg $pass $inp $inm $vref $passing $failing]
        }
        set previous $won
        incr k
    }
    lappend rows [lreplace [lindex $rows end] 0 0 175e-9]
    return $rows
}

# 17 cycles around a threshold, step in volts, first pass at index pass
proc ramp_of {threshold step pass args} {
    set cycles [list [cycle [expr {$threshold + 7.5 * $step}] 0]]
    for {set k 0} {$k < 16} {incr k} {
        set decision [expr {$k >= $pass}]
        set extra {}
        if {[dict exists $args $k]} {
            set extra [dict get $args $k]
            if {[dict exists $extra decision]} {
                set decision [dict get $extra decision]
                dict unset extra decision
            }
        }
        lappend cycles [cycle [expr {$threshold + (7.5 - $k) * $step}] $decision {*}$extra]
    }
    return $cycles
}

proc write_ramp {folder name vdd vref cycles {header ""} {garble ""}} {
    if {$header eq ""} {
        set header $::columns
    }
    set width [llength $header]
    set lines [list [join $header " "]]
    foreach row [ramp_rows $vdd $vref $cycles] {
        lappend lines [join [lrange $row 0 $width-1] " "]
    }
    if {$garble ne ""} {
        lset lines 40 [join [lreplace [lindex $lines 40] 3 3 $garble] " "]
    }
    makeFile [join $lines \n] [file join $folder $name]
}

# runs the post script on a folder and returns what it prints
proc post {folder vdd} {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] $folder]
    set ::env(SIGNOFF_VDD) $vdd
    set script [file join $::here .. benches post offset.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    if {$status} {
        return -code error [lindex [split $output \n] 0]
    }
    return $output
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        lappend values [lindex $line 2]
    }
    return $values
}

proc folder {name} {
    makeDirectory $name
    return $name
}

# Coarse change at 40 mV and fine change at 41.6 mV against a 40 mV threshold
set coarse [ramp_of 0.040 0.004 8]
set fine [ramp_of 0.042 0.0004 9]

test offset-post-1.1 {offset, kick on the second input, decision time} -body {
    set f [folder post11]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $f offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 9 \
        3 {kickm 0.135}]
    post $f 1.2
} -result "offset_mv = 1.6000\nkickback_mv = 135.000\ndecision_ns = 0.4750\nundecided = 0"

test offset-post-1.2 {largest kick and slowest decision late or early} -body {
    set late [folder post12a]
    write_ramp $late offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $late offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 9 \
        2 {kickm 0.110} 14 {kickp 0.140 slow 1}]
    set early [folder post12b]
    write_ramp $early offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $early offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 9 \
        1 {kickp 0.140 slow 1} 13 {kickm 0.110}]
    list [lrange [figures [post $late 1.2]] 1 2] [lrange [figures [post $early 1.2]] 1 2]
} -result {{140.000 1.0000} {140.000 1.0000}}

test offset-post-1.3 {threshold above the change gives a negative offset at 1.08 V} -body {
    set f [folder post13]
    write_ramp $f offset_coarse.txt 1.08 0.585 [ramp_of 0.045 0.004 7]
    write_ramp $f offset_fine.txt 1.08 0.585 $fine
    lindex [figures [post $f 1.08]] 0
} -result -3.4000

test offset-post-1.4 {an undecided cycle in either ramp reads as a fail and is counted} -body {
    set f [folder post14]
    write_ramp $f offset_coarse.txt 1.2 0.64 [ramp_of 0.040 0.004 8 7 {decision -}]
    write_ramp $f offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 9 4 {decision -}]
    figures [post $f 1.2]
} -result {1.6000 120.000 0.4750 2}

test offset-post-2.1 {a missing fine ramp fails} -body {
    set f [folder post21]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    post $f 1.2
} -returnCodes error -match glob -result {no waveform file "*offset_fine.txt"}

test offset-post-2.2 {a garbled value fails} -body {
    set f [folder post22]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse {} 0.6O
    write_ramp $f offset_fine.txt 1.2 0.64 $fine
    post $f 1.2
} -returnCodes error -match glob -result {*offset_coarse.txt" line 41: non-numeric field "0.6O"}

test offset-post-2.3 {a missing detector column fails} -body {
    set f [folder post23]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $f offset_fine.txt 1.2 0.64 $fine [lrange $columns 0 end-1]
    post $f 1.2
} -returnCodes error -match glob -result {no column "v(xsa.setfail)", available:*}

test offset-post-2.4 {a fine ramp that never passes fails} -body {
    set f [folder post24]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $f offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 16]
    post $f 1.2
} -returnCodes error -result {decisions never change (all 0)}

test offset-post-2.5 {a cycle without a switch gate edge fails} -body {
    set f [folder post25]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $f offset_fine.txt 1.2 0.64 [ramp_of 0.042 0.0004 9 5 {gate 0}]
    post $f 1.2
} -returnCodes error -result {offset_fine.txt: no switch gate edge in cycle 5}

test offset-post-2.6 {a garbled supply fails} -body {
    set f [folder post26]
    write_ramp $f offset_coarse.txt 1.2 0.64 $coarse
    write_ramp $f offset_fine.txt 1.2 0.64 $fine
    post $f 1.2V
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
file delete -force $scratch
