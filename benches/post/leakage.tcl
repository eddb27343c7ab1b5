# ------------------------------------------------------------------------------
# leakage.tcl
# Hold leakage per bit of the leakage testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Average over the last nanosecond, once the start-up transient has settled,
# and only while the first and last cells still hold their 1.
set waves [read_waves [file join $folder leakage.txt]]
set time [column $waves time]
set start [expr {[lindex $time end] - 1e-9}]
set end [lindex $time end]
foreach cell {v(xcol.xcell0.q) v(xcol.xcell15.q)} {
    if {[value_at $time [column $waves $cell] $end] < 0.9 * $vdd} {
        error "$cell lost its state, so the leakage is not that of a held cell"
    }
}
set drawn 0.0
foreach source {i(vvdda) i(vwblb) i(vrbl)} {
    set drawn [expr {$drawn + [energy $time [column $waves $source] $vdd $start $end]}]
}
set current [expr {$drawn / $vdd / ($end - $start)}]
puts [format "leakage_per_bit_na = %.4g" [expr {1e9 * $current / 16}]]
