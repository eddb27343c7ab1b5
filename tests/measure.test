# ----------------------------------------------------------------------------
# measure.test
# Tests of the hoycs::measure waveform library
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. benches post energy.tcl]
namespace import hoycs::measure::* hoycs::energy::*

# scratch files go outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_measure_[pid]]
configure -tmpdir $scratch {*}$argv

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# numbers, or lists of numbers, equal to a relative 1e-9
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

# waveform dict from name and value lists, times in ns
proc waves_of {times args} {
    set waves [dict create time [lmap t $times {expr {$t * 1e-9}}]]
    foreach {name values} $args {
        dict set waves $name $values
    }
    return $waves
}

set q_names {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend q_names "v(q$bit)"
}

# ----------------------------------------------------------------------------
# read_waves and column
# ----------------------------------------------------------------------------

test measure-read-1.1 {reads a real ngspice wrdata file} -body {
    set waves [read_waves [file join $here cases rc_ramp.txt]]
    list [dict keys $waves] [llength [column $waves time]] \
        [expr {[lindex [column $waves v(a)] 2] == 4.8e-4}] \
        [expr {[lindex [column $waves i(v1)] 1] == -2.39904038e-07}]
} -result {{time v(a) v(b) i(v1)} 62 1 1}

test measure-read-1.2 {accepts padding, tabs, CRLF, blank lines, a repeated time} -body {
    set text "  time\tv(x) \r\n\r\n 0.0e+00  1.0 \r\n 1.0e-9\t2.0\r\n 1.0e-9  3.0\r\n\r\n"
    set waves [read_waves [makeFile $text padded.txt]]
    list [dict keys $waves] [column $waves v(x)] \
        [lmap t [column $waves time] {expr {$t * 1e9}}]
} -result {{time v(x)} {1.0 2.0 3.0} {0.0 1.0 1.0}}

test measure-read-2.1 {missing file fails} -body {
    read_waves [file join $scratch no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file *}

test measure-read-2.2 {a directory is not a waveform file} -body {
    read_waves $scratch
} -returnCodes error -match glob -result {no waveform file *}

test measure-read-2.3 {empty file fails} -body {
    read_waves [makeFile "\n \n" empty.txt]
} -returnCodes error -match glob -result {*is empty}

test measure-read-2.4 {file without a header fails} -body {
    read_waves [makeFile "0.0 1.0\n1e-9 2.0\n2e-9 3.0" headless.txt]
} -returnCodes error -match glob -result {*no header line*}

test measure-read-2.5 {first column must be time} -body {
    read_waves [makeFile "v-sweep v(x)\n0.0 1.0\n0.1 2.0" sweep.txt]
} -returnCodes error -match glob -result {*first column is "v-sweep"*}

test measure-read-2.6 {non-numeric field fails} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n1e-9 1.O\n2e-9 3.0" garbled.txt]
} -returnCodes error -match glob -result {*line 3: non-numeric field "1.O"}

test measure-read-2.7 {nan from a failed run is not a number} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n1e-9 nan" nan.txt]
} -returnCodes error -match glob -result {*non-numeric field "nan"}

test measure-read-2.8 {value beyond double range fails} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n1e-9 1e400" huge.txt]
} -returnCodes error -match glob -result {*non-numeric field "1e400"}

test measure-read-2.9 {short row fails} -body {
    read_waves [makeFile "time v(x) v(y)\n0.0 1.0 2.0\n1e-9 1.0\n2e-9 1.0 2.0" short.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, header has 3}

test measure-read-2.10 {long row fails} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n1e-9 1.0 2.0" long.txt]
} -returnCodes error -match glob -result {*line 3: 3 fields, header has 2}

test measure-read-2.11 {a single row is not a waveform} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n" single.txt]
} -returnCodes error -match glob -result {*1 data rows, need at least 2}

test measure-read-2.12 {time going backwards fails} -body {
    read_waves [makeFile "time v(x)\n0.0 1.0\n2e-9 1.0\n1e-9 1.0" backwards.txt]
} -returnCodes error -match glob -result {*line 4: time goes back*}

test measure-read-2.13 {a column named twice fails} -body {
    read_waves [makeFile "time v(x) time v(y)\n0 1 0 2\n1 1 1 2" twice.txt]
} -returnCodes error -match glob -result {*column "time" appears twice*}

test measure-column-1.1 {missing column lists the available names} -body {
    column [waves_of {0 1} v(a) {0 1}] v(b)
} -returnCodes error -result {no column "v(b)", available: time, v(a)}

# ----------------------------------------------------------------------------
# value_at
# ----------------------------------------------------------------------------

test measure-value-1.1 {interpolates inside and returns the end points} -body {
    set times {0.0 1.0 3.0}
    set values {0.0 2.0 -2.0}
    lmap t {0.0 0.5 2.0 3.0} {value_at $times $values $t}
} -result {0.0 1.0 0.0 -2.0}

test measure-value-1.2 {a step at a repeated time takes the later sample} -body {
    value_at {0 1 1 2} {0 0 5 5} 1
} -result 5.0

test measure-value-2.1 {time before the waveform fails} -body {
    value_at {0 1} {0 1} -0.1
} -returnCodes error -match glob -result {time -0.1 is outside*}

test measure-value-2.2 {time after the waveform fails} -body {
    value_at {0 1} {0 1} 1.5
} -returnCodes error -match glob -result {time 1.5 is outside*}

test measure-value-2.3 {lists of unequal length fail} -body {
    value_at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

# ----------------------------------------------------------------------------
# cross
# ----------------------------------------------------------------------------

# triangle 0 to 1 V with a period of 2 s
set triangle_t {0 1 2 3 4}
set triangle_v {0 1 0 1 0}

test measure-cross-1.1 {rising and falling crossings in order} -body {
    list [cross $triangle_t $triangle_v 0.25 rise 1] \
        [cross $triangle_t $triangle_v 0.25 rise 2] \
        [cross $triangle_t $triangle_v 0.25 fall 1] \
        [cross $triangle_t $triangle_v 0.25 fall 2]
} -result {0.25 2.25 1.75 3.75}

test measure-cross-1.2 {search starts at after, a crossing exactly there counts} -body {
    list [cross $triangle_t $triangle_v 0.25 rise 1 1.0] \
        [cross $triangle_t $triangle_v 0.25 rise 1 2.25] \
        [cross $triangle_t $triangle_v 0.25 fall 1 2.0]
} -result {2.25 2.25 3.75}

test measure-cross-1.3 {a vertical step crosses at its own time} -body {
    cross {0 1 1 2} {0 0 1 1} 0.5 rise 1
} -result 1.0

test measure-cross-2.1 {too few crossings fails} -body {
    cross $triangle_t $triangle_v 0.25 rise 3
} -returnCodes error -match glob -result {rise crossing 3 of level 0.25 * not found (2 found)}

test measure-cross-2.2 {level never reached fails} -body {
    cross $triangle_t $triangle_v 1.5 rise 1
} -returnCodes error -match glob -result {*not found (0 found)}

test measure-cross-2.3 {edge other than rise or fall fails} -body {
    cross $triangle_t $triangle_v 0.5 up 1
} -returnCodes error -result {edge must be rise or fall, got "up"}

test measure-cross-2.4 {crossing count 0 fails} -body {
    cross $triangle_t $triangle_v 0.5 rise 0
} -returnCodes error -match glob -result {crossing count must be*}

# ----------------------------------------------------------------------------
# integral and energy
# ----------------------------------------------------------------------------

test measure-integral-1.1 {ramp over the whole range} -body {
    integral {0 1 2 3 4} {0 1 2 3 4} 0 4
} -result 8.0

test measure-integral-1.2 {ends between samples are interpolated} -body {
    integral {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5
} -result 6.0

test measure-integral-1.3 {window inside one segment} -body {
    integral {0 4} {0 4} 1 2
} -result 1.5

test measure-integral-2.1 {start not before end fails} -body {
    integral {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {integral needs start < end*}

test measure-integral-2.2 {window outside the data fails} -body {
    integral {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {end time 3 is outside*}

# supply delivering 1 mA from 1 ns to 2 ns, drawn with vertical edges
set pulse_t {0 1e-9 1e-9 2e-9 2e-9 3e-9}
set pulse_i {0 0 -1e-3 -1e-3 0 0}

test measure-energy-1.1 {delivered charge times vdd, positive} -body {
    energy $pulse_t $pulse_i 1.2 0 3e-9
} -match near -result 1.2e-12

test measure-energy-1.2 {half the window gives half the energy} -body {
    list [energy $pulse_t $pulse_i 1.2 1e-9 2e-9] [energy $pulse_t $pulse_i 1.2 1e-9 1.5e-9]
} -match near -result {1.2e-12 0.6e-12}

test measure-energy-1.3 {current into the supply counts as negative energy} -body {
    energy $pulse_t [lmap i $pulse_i {expr {-$i}}] 1.2 0 3e-9
} -match near -result -1.2e-12

test measure-energy-1.4 {source of the RC run delivers C times the final v(b)} -body {
    set waves [read_waves [file join $here cases rc_ramp.txt]]
    set times [column $waves time]
    set charge [expr {1e-12 * [lindex [column $waves v(b)] end]}]
    set drawn [energy $times [column $waves i(v1)] 1.0 0 [lindex $times end]]
    expr {abs($drawn / $charge - 1.0) < 0.01}
} -result 1

# ----------------------------------------------------------------------------
# idle_current
# ----------------------------------------------------------------------------

# Times in ns. CLK falls through 0.6 V at 1.0 ns and stays low. The supply
# current ramps from 0 to -40 nA over 0 to 4 ns, so it averages -20 nA over
# 1 to 3 ns and -30 nA over 2 to 4 ns.
set idle [waves_of {0 0.9 1.1 4} \
    v(clk)   {1.2 1.2 0 0} \
    i(vvddc) {0 -9e-9 -11e-9 -40e-9}]

test measure-idle-1.1 {delivered current is positive, window by window} -body {
    list [idle_current $idle i(vvddc) 1.2 1.5e-9 2.5e-9] \
        [idle_current $idle i(vvddc) 1.2 1.1e-9 3.1e-9] \
        [idle_current $idle i(vvddc) 1.2 2e-9 4e-9]
} -match near -result {20e-9 21e-9 30e-9}

test measure-idle-1.2 {current into the supply counts as negative} -body {
    set back [dict replace $idle i(vvddc) {0 9e-9 11e-9 40e-9}]
    idle_current $back i(vvddc) 1.2 2e-9 4e-9
} -match near -result -30e-9

test measure-idle-2.1 {a falling CLK edge inside the window fails} -body {
    idle_current $idle i(vvddc) 1.2 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {CLK has a fall edge at 1*e-9, inside the idle window from 0.5e-9 to 2.5e-9}

test measure-idle-2.2 {a rising CLK edge inside the window fails} -body {
    set rising [dict replace $idle v(clk) {0 0 1.2 1.2}]
    idle_current $rising i(vvddc) 1.2 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {CLK has a rise edge at 1*e-9, inside the idle window from 0.5e-9 to 2.5e-9}

test measure-idle-2.3 {a missing supply current fails} -body {
    idle_current [dict remove $idle i(vvddc)] i(vvddc) 1.2 1.5e-9 2.5e-9
} -returnCodes error -match glob -result {no column "i(vvddc)"*}

test measure-idle-2.4 {a missing clock fails} -body {
    idle_current [dict remove $idle v(clk)] i(vvddc) 1.2 1.5e-9 2.5e-9
} -returnCodes error -match glob -result {no column "v(clk)"*}

test measure-idle-2.5 {a window past the end of the run fails} -body {
    idle_current $idle i(vvddc) 1.2 2.5e-9 4.5e-9
} -returnCodes error -match glob -result {end time 4.5e-9 is outside*}

test measure-idle-2.6 {an empty window fails} -body {
    idle_current $idle i(vvddc) 1.2 2.5e-9 2.5e-9
} -returnCodes error -match glob -result {integral needs start < end*}

test measure-idle-2.7 {a garbled supply voltage fails} -body {
    idle_current $idle i(vvddc) {} 1.5e-9 2.5e-9
} -returnCodes error -result {vdd is not a number: ""}

# ----------------------------------------------------------------------------
# residual and gap
# ----------------------------------------------------------------------------

# Times in ns. The switch gate falls through 0.6 V at 4.1 ns and 9.1 ns and
# rises through it at 8.1 ns. The bit lines are straight ramps, so
# v(wbl) = 0.1 t and v(wblb) = 1.0 - 0.05 t. The early enable rises through
# 0.6 V at 3.9 ns and the late one at 6.1 ns.
set window [waves_of {0 3.8 4.0 4.2 8 8.2 9 9.2 10} \
    v(swg)   {1.2 1.2  1.2 0    0   1.2  1.2  0    0  } \
    v(wbl)   {0   0.38 0.4 0.42 0.8 0.82 0.9  0.92 1.0} \
    v(wblb)  {1.0 0.81 0.8 0.79 0.6 0.59 0.55 0.54 0.5} \
    v(early) {0   0    1.2 1.2  1.2 1.2  1.2  1.2  1.2} \
    v(late)  {0   0    0   0    1.2 1.2  1.2  1.2  1.2}]

test measure-residual-1.1 {difference at the first switch gate fall} -body {
    residual $window v(swg) v(wbl) v(wblb) 1.2 0
} -match near -result 0.385

test measure-residual-1.2 {swapped bit lines give the same magnitude} -body {
    residual $window v(swg) v(wblb) v(wbl) 1.2 0
} -match near -result 0.385

test measure-residual-1.3 {the rising gate edge is at another time} -body {
    set times [column $window time]
    set swg [column $window v(swg)]
    list [cross $times $swg 0.6 fall 1] [cross $times $swg 0.6 rise 1]
} -match near -result {4.1e-9 8.1e-9}

test measure-residual-1.4 {after skips to the next window} -body {
    residual $window v(swg) v(wbl) v(wblb) 1.2 5e-9
} -match near -result 0.365

test measure-residual-2.1 {missing bit line fails} -body {
    residual $window v(swg) v(wbl) v(nothere) 1.2 0
} -returnCodes error -match glob -result {no column "v(nothere)"*}

test measure-gap-1.1 {enable rising after the window end gives a positive gap} -body {
    gap $window v(swg) v(late) 1.2 0
} -match near -result 2.0e-9

test measure-gap-1.2 {enable rising before the window end gives a negative gap} -body {
    gap $window v(swg) v(early) 1.2 0
} -match near -result -0.2e-9

test measure-gap-2.1 {enable that never rises fails} -body {
    gap $window v(swg) v(wblb) 1.2 0
} -returnCodes error -match glob -result {rise crossing 1 of level 0.6*not found*}

# ----------------------------------------------------------------------------
# flip_start
# ----------------------------------------------------------------------------

# Times in ns. CLK ramps from 0 to 1.2 V over 0.4 ns, so it rises through
# 0.6 V at 1.1 and 6.1 ns, through 0.3 V at 1.0 and 6.0 ns, and falls
# through 0.6 V at 3.6 ns.
set flip_t {0 0.9 1.3 3.4 3.8 5.9 6.3 9 10}
set clock  {0 0   1.2 1.2 0   0   1.2 1.2 1.2}
set low    {0 0   0   0   0   0   0   0   0}
set second {0 0   0   0   0   1.2 1.2 0   0}
set flips [waves_of $flip_t v(clk) $clock v(iwen) $low v(dwen) $low]

test measure-flip-1.1 {rising edges at mid-rail} -body {
    list [flip_start $flips 1.2 1] [flip_start $flips 1.2 2]
} -match near -result {1.1e-9 6.1e-9}

test measure-flip-1.2 {the level follows the supply} -body {
    flip_start $flips 1.08 1
} -match near -result 1.08e-9

test measure-flip-1.3 {enables high only around a later edge leave edge 1 alone} -body {
    flip_start [dict replace $flips v(iwen) $second v(dwen) $second] 1.2 1
} -match near -result 1.1e-9

test measure-flip-2.1 {IWEN high at the edge fails} -body {
    flip_start [dict replace $flips v(iwen) $second] 1.2 2
} -returnCodes error -result {v(iwen) is high at CLK edge 2, so the write before it has not ended}

test measure-flip-2.2 {DWEN high at the edge fails} -body {
    flip_start [dict replace $flips v(dwen) $second] 1.2 2
} -returnCodes error -result {v(dwen) is high at CLK edge 2, so the write before it has not ended}

test measure-flip-2.3 {an enable exactly at mid-rail fails} -body {
    flip_start [dict replace $flips v(dwen) {0 0 0 0 0 0.6 0.6 0 0}] 1.2 2
} -returnCodes error -match glob -result {v(dwen) is high at CLK edge 2*}

test measure-flip-2.4 {a missing IWEN fails} -body {
    flip_start [dict remove $flips v(iwen)] 1.2 1
} -returnCodes error -match glob -result {no column "v(iwen)"*}

test measure-flip-2.5 {a missing DWEN fails} -body {
    flip_start [dict remove $flips v(dwen)] 1.2 1
} -returnCodes error -match glob -result {no column "v(dwen)"*}

test measure-flip-2.6 {a missing clock fails} -body {
    flip_start [dict remove $flips v(clk)] 1.2 1
} -returnCodes error -match glob -result {no column "v(clk)"*}

test measure-flip-2.7 {an edge that never comes fails} -body {
    flip_start $flips 1.2 3
} -returnCodes error -match glob -result {rise crossing 3 of level 0.6 *not found (2 found)}

test measure-flip-2.8 {a garbled supply fails} -body {
    flip_start $flips 1.2V 1
} -returnCodes error -result {vdd is not a number: "1.2V"}

# ----------------------------------------------------------------------------
# bit_errors
# ----------------------------------------------------------------------------

# Every output holds its bit of a5f0 at 0 or 1.2 V from 0 to 4 ns unless
# a test overrides it. Reads sample 1 to 3 ns.
proc q_waves {word args} {
    global q_names
    set waves [waves_of {0 1 2 3 4}]
    set bit 0
    foreach name $q_names {
        set level [expr {(($word >> $bit) & 1) ? 1.2 : 0.0}]
        dict set waves $name [lrepeat 5 $level]
        incr bit
    }
    foreach {name values} $args {
        dict set waves $name $values
    }
    return $waves
}

set one_read {{1e-9 3e-9 a5f0}}

test measure-bits-1.1 {clean word has no errors} -body {
    bit_errors [q_waves 0xa5f0] $q_names $one_read 1.2
} -result 0

test measure-bits-1.2 {one inverted bit} -body {
    bit_errors [q_waves 0xa5f1] $q_names $one_read 1.2
} -result 1

test measure-bits-1.3 {several inverted bits} -body {
    bit_errors [q_waves [expr {0xa5f0 ^ 0x8421}]] $q_names $one_read 1.2
} -result 4

test measure-bits-1.4 {bit wrong only at the end of its interval} -body {
    bit_errors [q_waves 0xa5f0 v(q4) {1.2 1.2 1.2 0 0}] $q_names $one_read 1.2
} -result 1

test measure-bits-1.5 {mid-rail and undecided bits are errors} -body {
    bit_errors [q_waves 0xa5f0 v(q5) {0.6 0.6 0.6 0.6 0.6} \
        v(q0) {0.5 0.5 0.5 0.5 0.5} v(q6) {0.65 0.65 0.65 0.65 0.65}] \
        $q_names $one_read 1.2
} -result 3

test measure-bits-1.6 {levels just outside the undecided band are correct} -body {
    bit_errors [q_waves 0xa5f0 v(q0) {0.47 0.47 0.47 0.47 0.47} \
        v(q4) {0.73 0.73 0.73 0.73 0.73}] $q_names $one_read 1.2
} -result 0

test measure-bits-1.7 {a bit wrong at every sample counts once a read} -body {
    bit_errors [q_waves 0xa5f1] $q_names {{1e-9 2e-9 a5f0} {2e-9 3e-9 a5f0}} 1.2
} -result 2

test measure-bits-1.8 {short hex words are zero extended} -body {
    bit_errors [q_waves 0x00f0] $q_names {{1e-9 3e-9 F0} {1e-9 3e-9 f1}} 1.2
} -result 1

test measure-bits-2.1 {no reads fails} -body {
    bit_errors [q_waves 0xa5f0] $q_names {} 1.2
} -returnCodes error -result {no reads to check}

test measure-bits-2.2 {hex word with a bad digit fails} -body {
    bit_errors [q_waves 0xa5f0] $q_names {{1e-9 3e-9 a5g0}} 1.2
} -returnCodes error -match glob -result {read 1: "a5g0" is not a 1 to 4 digit hex word}

test measure-bits-2.3 {hex word of five digits fails} -body {
    bit_errors [q_waves 0xa5f0] $q_names {{1e-9 3e-9 a5f00}} 1.2
} -returnCodes error -match glob -result {*not a 1 to 4 digit hex word}

test measure-bits-2.4 {interval past the waveform fails} -body {
    bit_errors [q_waves 0xa5f0] $q_names {{1e-9 3e-9 a5f0} {3e-9 5e-9 a5f0}} 1.2
} -returnCodes error -match glob -result {read 2 end 5e-9 is outside*}

test measure-bits-2.5 {missing output fails} -body {
    bit_errors [q_waves 0xa5f0] [lreplace $q_names 7 7 v(q7x)] $one_read 1.2
} -returnCodes error -match glob -result {no column "v(q7x)"*}

test measure-bits-2.6 {wrong number of outputs fails} -body {
    bit_errors [q_waves 0xa5f0] [lrange $q_names 0 14] $one_read 1.2
} -returnCodes error -result {need 16 output names, got 15}

# ----------------------------------------------------------------------------
# worst_of
# ----------------------------------------------------------------------------

test measure-worst-1.1 {min with the worst first and last} -body {
    list [worst_of {-0.2 0.5 0.1} min] [worst_of {0.5 0.1 -0.2} min]
} -match near -result {-0.2 -0.2}

test measure-worst-1.2 {max with the worst first and last} -body {
    list [worst_of {3e-9 1e-9 2e-9} max] [worst_of {1e-9 2e-9 3e-9} max]
} -match near -result {3e-9 3e-9}

test measure-worst-2.1 {empty list fails} -body {
    worst_of {} max
} -returnCodes error -result {no values to pick the worst from}

test measure-worst-2.2 {non-number fails} -body {
    worst_of {1.0 abc 2.0} min
} -returnCodes error -result {value is not a number: "abc"}

test measure-worst-2.3 {unknown mode fails} -body {
    worst_of {1.0 2.0} mean
} -returnCodes error -result {mode must be min or max, got "mean"}

# ----------------------------------------------------------------------------
# logic_level
# ----------------------------------------------------------------------------

test measure-level-1.1 {high and low at 1.2 V} -body {
    list [logic_level 1.19 1.2] [logic_level 0.02 1.2]
} -result {1 0}

test measure-level-1.2 {the bands scale with the supply} -body {
    list [logic_level 0.87 1.08] [logic_level 0.21 1.08] [logic_level 0.97 1.2]
} -result {1 0 1}

test measure-level-1.3 {a level just inside the undecided band is refused} -body {
    logic_level 0.95 1.2
} -returnCodes error -result {level 0.95 is undecided at vdd 1.2}

test measure-level-2.1 {mid-rail is refused} -body {
    logic_level 0.6 1.2
} -returnCodes error -result {level 0.6 is undecided at vdd 1.2}

test measure-level-2.2 {a garbled level fails} -body {
    logic_level 1.2V 1.2
} -returnCodes error -result {value is not a number: "1.2V"}

test measure-level-2.3 {a zero supply fails} -body {
    logic_level 0.0 0
} -returnCodes error -result {vdd must be positive, got 0}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
