# ------------------------------------------------------------------------------
# window.tcl
# Residual and gap of the window testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Column 0 flips from 1 to 0 in the fourth cycle, after CLK rising edge 4.
foreach {suffix file} {"" window_trimmed.txt _untrimmed window_untrimmed.txt} {
    set waves [read_waves [file join $folder $file]]
    set time [column $waves time]
    set clock [column $waves v(clk)]
    set residuals {}
    set gaps {}
    foreach edge {4} {
        set start [cross $time $clock [expr {$vdd / 2}] rise $edge]
        lappend residuals [residual $waves v(swg0) v(wbl0) v(wblb0) $vdd $start]
        lappend gaps [gap $waves v(swg0) v(dwen) $vdd $start]
    }
    puts [format "residual%s_mv = %.4g" $suffix [expr {1e3 * [worst_of $residuals max]}]]
    puts [format "gap%s_ps = %.4g" $suffix [expr {1e12 * [worst_of $gaps min]}]]

    # Replica bitlines from its switch off to the comparator's decision, as
    # one line's largest move and as the change of their difference
    set off [::hoycs::measure::window_end $waves v(xrep.rswg) $vdd $start]
    set detectors [list [column $waves v(xrep.xsa.setpass)] [column $waves v(xrep.xsa.setfail)]]
    set decided [decision_time $time $detectors [expr {$vdd / 2}] $off [lindex $time end]]
    if {$decided eq ""} {
        puts "replica_undecided$suffix = 1"
        continue
    }
    set lines [list [column $waves v(xrep.rwbl)] [column $waves v(xrep.rwblb)]]
    set difference [lmap a [lindex $lines 0] b [lindex $lines 1] {expr {$a - $b}}]
    puts "replica_undecided$suffix = 0"
    puts [format "replica_move%s_mv = %.4g" $suffix [expr {1e3 * [input_kick $time $lines $off $decided]}]]
    puts [format "replica_difference_move%s_mv = %.4g" $suffix \
        [expr {1e3 * [input_kick $time [list $difference] $off $decided]}]]
}
