# ------------------------------------------------------------------------------
# keeper.test
# Tests of the keeper testbench's post script
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post keeper.tcl]
source $script
namespace import hoycs::keeper::*

# scratch files go outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_keeper_[pid]]
configure -tmpdir $scratch {*}$argv

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-6 * max(1.0, abs($e))} {return 0}
    }
    return 1
}}}

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
set cellNames {}
for {set row 0} {$row < 16} {incr row} {
    lappend cellNames v(xcol0.xcell$row.q)
}
set columns [list time v(clk) v(wbl0) v(wblb0) {*}$cellNames]

# Piecewise-linear value of {t v ...} at time t, in ns
proc pwl {points t} {
    if {$t <= [lindex $points 0]} {return [lindex $points 1]}
    set previous [lrange $points 0 1]
    foreach {t1 v1} $points {
        lassign $previous t0 v0
        if {$t <= $t1} {
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous [list $t1 $v1]
    }
    return [lindex $points end]
}

# CLK rises through mid-rail at 1, 6 and 11 ns, stops low, and rises again
# at 5016, 5021 and 5026 ns. At 1.2 V the held WBL0 dips by 30 mV at 2 us
# and 10 mV at 4 us, and by 80 mV after the restart, ending 20 mV low at the
# flip's edge. WBLB0 rises by 5 mV at 1 us and 12 mV at 3 us, by 60 mV after
# the restart, and ends 15 mV high. The flip at 5021 ns swaps them.
proc shapes {args} {
    set vdd 1.2
    set clock {0 0}
    foreach edge {1 6 11 5016 5021 5026} {
        lappend clock [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] $vdd \
            [expr {$edge + 2.45}] $vdd [expr {$edge + 2.55}] 0
    }
    set shapes [dict create \
        v(clk) $clock \
        v(wbl0) {0 0 6.5 0 7.5 1.2 1990 1.2 2000 1.17 2010 1.2 3990 1.2 4000 1.19 4010 1.2
            5016.8 1.2 5017 1.12 5021 1.18 5022 0 5030 0} \
        v(wblb0) {0 0 990 0 1000 0.005 1010 0 2990 0 3000 0.012 3010 0
            5016.8 0 5017 0.06 5021 0.015 5022 1.2 5030 1.2}]
    foreach name $::cellNames {
        dict set shapes $name {0 0}
    }
    return [dict merge $shapes $args]
}

# Samples at every corner of every shape, so that the file is exact
proc write_waves {folder shapes {header ""} {garble ""}} {
    if {$header eq ""} {
        set header $::columns
    }
    set times {0 5030}
    dict for {name points} $shapes {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set lines [list [join $header " "]]
    foreach t $times {
        set row [list [expr {$t * 1e-9}]]
        foreach vector [lrange $header 1 end] {
            lappend row [pwl [dict get $shapes $vector] $t]
        }
        lappend lines [join $row " "]
    }
    if {$garble ne ""} {
        lset lines 20 [join [lreplace [lindex $lines 20] 2 2 $garble] " "]
    }
    makeFile [join $lines \n] [file join $folder keeper.txt]
}

proc folder {name {shapes ""} args} {
    makeDirectory $name
    if {$shapes eq ""} {set shapes [shapes]}
    write_waves $name $shapes {*}$args
    return $name
}

# runs the post script on a folder and returns its figures as a dict
proc post {folder} {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] $folder]
    set ::env(SIGNOFF_VDD) 1.2
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    if {$status} {
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        dict set figures [lindex $line 0] [lindex $line 2]
    }
    return $figures
}

proc pick {figures args} {
    lmap name $args {dict get $figures $name}
}

set held {keeper_high_droop_mv keeper_low_rise_mv keeper_high_droop_end_mv
    keeper_low_rise_end_mv keeper_stopped_droop_mv keeper_stopped_rise_mv}

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------
test keeper-1.1 {the extreme takes the interpolated ends of the span} -body {
    set t {0 1 2 3}
    set v {1 0 1 0}
    list [extreme $t $v 0.25 0.75 min] [extreme $t $v 0.25 0.75 max] \
        [extreme $t $v 0.5 2.5 min] [extreme $t $v 0.5 2.5 max]
} -match near -result {0.25 0.75 0 1}

test keeper-1.2 {held levels follow whichever bitline is high} -body {
    set t {0 1 2 3}
    set high {1.2 1.15 1.18 1.19}
    set low {0 0.02 0.04 0.01}
    concat [held_levels $t $high $low 1.2 0 3] [held_levels $t $low $high 1.2 0 3]
} -match near -result {0.05 0.04 0.01 0.01 0.05 0.04 0.01 0.01}

test keeper-1.3 {bitlines that start together fail} -body {
    held_levels {0 1} {1.2 1.2} {1.2 1.2} 1.2 0 1
} -returnCodes error -match glob -result {*both bitlines*}

test keeper-1.4 {a flip needs both bitlines within a tenth of VDD of the rails} -body {
    set t {0 1}
    list [flip_written $t {1.2 0} {0 1.2} 1.2 0 1] [flip_written $t {0 1.2} {1.2 0} 1.2 0 1] \
        [flip_written $t {1.2 1.2} {0 0} 1.2 0 1] [flip_written $t {1.2 0.2} {0 1.2} 1.2 0 1] \
        [flip_written $t {1.2 0} {0 1.0} 1.2 0 1] [flip_written $t {0.6 0} {0.6 1.2} 1.2 0 1]
} -result {1 1 0 0 0 0}

test keeper-1.5 {a cell that agrees with WBL fails} -body {
    cells_opposite {0 1} {1.2 1.2} [list {0 0} {0 1.2}] 1.2 0 1
} -returnCodes error -match glob -result {cell 1 holds 1 at 1*}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test keeper-2.1 {held levels and flip} -body {
    pick [post [folder known]] {*}$held keeper_stopped_us keeper_flip_written
} -match near -result {80 60 20 15 30 12 5.005 1}

test keeper-2.2 {the worst dip of the idle wins in either order} -body {
    set reversed [shapes \
        v(wbl0) {0 0 6.5 0 7.5 1.2 1990 1.2 2000 1.19 2010 1.2 3990 1.2 4000 1.17 4010 1.2
            5016.8 1.2 5017 1.195 5021 1.198 5022 0 5030 0} \
        v(wblb0) {0 0 990 0 1000 0.012 1010 0 2990 0 3000 0.005 3010 0
            5016.8 0 5017 0.002 5021 0.001 5022 1.2 5030 1.2}]
    pick [post [folder reversed $reversed]] {*}$held
} -match near -result {30 12 2 1 30 12}

test keeper-2.3 {bitlines and cells the other way round give the same figures} -body {
    set known [shapes]
    set other [dict create \
        v(wbl0) [dict get $known v(wblb0)] v(wblb0) [dict get $known v(wbl0)]]
    foreach name $cellNames {
        dict set other $name {0 1.2}
    }
    pick [post [folder other [dict merge $known $other]]] {*}$held keeper_flip_written
} -match near -result {80 60 20 15 30 12 1}

test keeper-2.4 {a flip that leaves the bitlines apart is not written} -body {
    set lost [shapes \
        v(wbl0) {0 0 6.5 0 7.5 1.2 5016.8 1.2 5017 1.12 5021 1.18 5022 0.7 5030 0.7} \
        v(wblb0) {0 0 5016.8 0 5017 0.06 5021 0.015 5022 0.5 5030 0.5}]
    pick [post [folder lost $lost]] keeper_flip_written keeper_high_droop_mv
} -match near -result {0 80}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
test keeper-3.1 {a missing file fails} -body {
    makeDirectory empty
    post empty
} -returnCodes error -match glob -result {*no waveform file*keeper.txt*}

test keeper-3.2 {a missing bitline column fails} -body {
    post [folder nobitline "" [lsearch -all -inline -not -exact $columns v(wblb0)]]
} -returnCodes error -match glob -result {*no column "v(wblb0)"*}

test keeper-3.3 {a missing cell column fails} -body {
    post [folder nocell "" [lsearch -all -inline -not -exact $columns v(xcol0.xcell9.q)]]
} -returnCodes error -match glob -result {*no column "v(xcol0.xcell9.q)"*}

test keeper-3.4 {a garbled value fails} -body {
    post [folder garbled "" "" 1.2.3]
} -returnCodes error -match glob -result {*1.2.3*}

test keeper-3.5 {a clock stopped for less than 5 us fails} -body {
    set clock {0 0}
    foreach edge {1 6 11 4016 4021 4026} {
        lappend clock [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] 1.2 \
            [expr {$edge + 2.45}] 1.2 [expr {$edge + 2.55}] 0
    }
    post [folder short [shapes v(clk) $clock]]
} -returnCodes error -match glob -result {*CLK stops for 4.005 us, less than 5 us*}

test keeper-3.6 {a clock with too few edges fails} -body {
    post [folder stopped [shapes v(clk) {0 0 0.95 0 1.05 1.2 3.45 1.2 3.55 0}]]
} -returnCodes error -match glob -result {*crossing 3*not found*}

test keeper-3.7 {a cell that holds the bitline's data fails} -body {
    post [folder agreeing [shapes v(xcol0.xcell12.q) {0 1.2}]]
} -returnCodes error -match glob -result {*cell 12 holds 1*}

file delete -force $scratch
cleanupTests
