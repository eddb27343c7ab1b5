# ------------------------------------------------------------------------------
# window.test
# Tests of the window testbench's post script
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# scratch files go outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_window_[pid]]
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
set columns {time v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen) v(xrep.rswg)
    v(xrep.rwbl) v(xrep.rwblb) v(xrep.xsa.setpass) v(xrep.xsa.setfail)}

# Piecewise-linear value of {t v ...} at time t, in ns
proc pwl {points t} {
    set previous [lrange $points 0 1]
    if {$t <= [lindex $points 0]} {return [lindex $points 1]}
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

# CLK rises through mid-rail at 1, 6, 11 and 16 ns. Column 0's switch gate
# falls through mid-rail at 17.55 ns with WBL0 - WBLB0 = 20 mV and DWEN
# rises through it at 17.65 ns. The replica's switch gate falls at 17.65 ns
# and a detector rises at 17.9 ns.
proc shapes {args} {
    set vdd 1.2
    set clock {0 0}
    foreach edge {1 6 11 16} {
        lappend clock [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] $vdd \
            [expr {$edge + 2.45}] $vdd [expr {$edge + 2.55}] 0
    }
    return [dict merge [dict create \
        v(clk) $clock \
        v(swg0) {0 0 16.9 0 17.0 1.2 17.5 1.2 17.6 0} \
        v(wbl0) {0 1.2 17.0 1.2 17.55 0.62 20 0.62} \
        v(wblb0) {0 0 17.0 0 17.55 0.60 20 0.60} \
        v(dwen) {0 0 17.6 0 17.7 1.2} \
        v(xrep.rswg) {0 0 16.9 0 17.0 1.2 17.6 1.2 17.7 0} \
        v(xrep.rwbl) {0 1.2 17.0 1.2 17.65 0.63 17.9 0.61 20 0.45} \
        v(xrep.rwblb) {0 0 17.0 0 17.65 0.60 17.9 0.59 20 0.45} \
        v(xrep.xsa.setpass) {0 0 17.85 0 17.95 1.2 18.5 1.2 18.6 0} \
        v(xrep.xsa.setfail) {0 0}] $args]
}

proc write_waves {folder name shapes {header ""} {garble ""}} {
    if {$header eq ""} {
        set header $::columns
    }
    set lines [list [join $header " "]]
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 0.01}]
        set row [list [expr {$t * 1e-9}]]
        foreach vector [lrange $header 1 end] {
            lappend row [pwl [dict get $shapes $vector] $t]
        }
        lappend lines [join $row " "]
    }
    if {$garble ne ""} {
        lset lines 1500 [join [lreplace [lindex $lines 1500] 2 2 $garble] " "]
    }
    makeFile [join $lines \n] [file join $folder $name]
}

proc folder {name {trimmed ""} {untrimmed ""}} {
    makeDirectory $name
    if {$trimmed eq ""} {set trimmed [shapes]}
    if {$untrimmed eq ""} {set untrimmed [shapes]}
    write_waves $name window_trimmed.txt $trimmed
    write_waves $name window_untrimmed.txt $untrimmed
    return $name
}

# runs the post script on a folder and returns its figures as a dict
proc post {folder} {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] $folder]
    set ::env(SIGNOFF_VDD) 1.2
    set script [file join $::here .. benches post window.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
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

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test window-1.1 {residual and gap of column 0} -body {
    pick [post [folder known]] residual_mv gap_ps residual_untrimmed_mv gap_untrimmed_ps
} -match near -result {20 100 20 100}

test window-1.2 {replica moves from switch off to decision} -body {
    pick [post [folder moves]] replica_undecided replica_move_mv replica_difference_move_mv
} -match near -result {0 20 10}

test window-1.3 {the larger move wins whichever line makes it} -body {
    set other [shapes v(xrep.rwbl) {0 1.2 17.0 1.2 17.65 0.63 17.9 0.625 20 0.45} \
        v(xrep.rwblb) {0 0 17.0 0 17.65 0.60 17.9 0.575 20 0.45}]
    pick [post [folder swapped $other $other]] replica_move_mv replica_difference_move_mv
} -match near -result {25 20}

test window-1.4 {a fail decision counts as well as a pass} -body {
    set failing [shapes v(xrep.xsa.setpass) {0 0} \
        v(xrep.xsa.setfail) {0 0 17.85 0 17.95 1.2}]
    pick [post [folder failing $failing $failing]] replica_undecided replica_move_mv
} -match near -result {0 20}

test window-1.5 {the decision is read after switch off, not before} -body {
    set late [shapes v(xrep.xsa.setfail) {0 0 16.5 0 16.6 1.2 16.7 0}]
    pick [post [folder late $late $late]] replica_move_mv
} -match near -result 20

test window-1.6 {an undecided replica is printed, not measured} -body {
    set none [shapes v(xrep.xsa.setpass) {0 0}]
    set figures [post [folder undecided $none]]
    list [dict get $figures replica_undecided] [dict exists $figures replica_move_mv] \
        [dict get $figures replica_undecided_untrimmed]
} -result {1 0 0}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
test window-2.1 {a missing file fails} -body {
    makeDirectory empty
    write_waves empty window_trimmed.txt [shapes]
    post empty
} -returnCodes error -match glob -result {*window_untrimmed.txt*}

test window-2.2 {a missing replica column fails} -body {
    makeDirectory nocolumn
    set header [lsearch -all -inline -not $columns v(xrep.rswg)]
    write_waves nocolumn window_trimmed.txt [shapes] $header
    write_waves nocolumn window_untrimmed.txt [shapes]
    post nocolumn
} -returnCodes error -match glob -result {*v(xrep.rswg)*}

test window-2.3 {a garbled value fails} -body {
    makeDirectory garbled
    write_waves garbled window_trimmed.txt [shapes] "" 1.2.3
    write_waves garbled window_untrimmed.txt [shapes]
    post garbled
} -returnCodes error -match glob -result {*1.2.3*}

test window-2.4 {a replica switch that never falls fails} -body {
    set stuck [shapes v(xrep.rswg) {0 0 16.9 0 17.0 1.2}]
    post [folder stuck $stuck]
} -returnCodes error -match glob -result {*crossing*not found*}

cleanupTests
