# ------------------------------------------------------------------------------
# crossing.tcl
# Residual at 0 C and 85 C with the 27 C code
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval hoycs::crossing {
    namespace import ::hoycs::measure::*
    namespace export flip_residual search_temperature
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Residual of column 0 at the end of the window that follows the given CLK
# rising edge, and the width of that window, as a list
proc hoycs::crossing::flip_residual {waves vdd edge} {
    set start [flip_start $waves $vdd $edge]
    set time [column $waves time]
    set half [expr {$vdd / 2.0}]
    set residual [residual $waves v(swg0) v(wbl0) v(wblb0) $vdd $start]
    set rise [cross $time [column $waves v(swg0)] $half rise 1 $start]
    set end [::hoycs::measure::window_end $waves v(swg0) $vdd $start]
    return [list $residual [expr {$end - $rise}]]
}

# The search must have run at 27 C, since each of its resets reloads the
# temperature of the run.
proc hoycs::crossing::search_temperature {celsius} {
    ::hoycs::measure::need_number "run temperature" $celsius
    if {$celsius != 27} {
        error "the search ran at $celsius C, the crossing case needs 27 C"
    }
    return $celsius
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The tests source this file for its procedures alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
namespace import hoycs::crossing::* hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
search_temperature $env(SIGNOFF_TEMP)

# Column 0 flips from 1 to 0 after CLK rising edge 4
set residuals {}
foreach celsius {0 85} {
    set waves [read_waves [file join $folder crossing_${celsius}c.txt]]
    lassign [flip_residual $waves $vdd 4] residual window
    set windows($celsius) $window
    puts [format "residual_%dc_mv = %.4g" $celsius [expr {1e3 * $residual}]]
    puts [format "window_%dc_ps = %.4g" $celsius [expr {1e12 * $window}]]
    lappend residuals $residual
}

# A temperature that never reached the devices leaves the window unchanged.
if {abs($windows(85) / $windows(0) - 1.0) < 1e-4} {
    error "the window is the same at 0 and 85 C ($windows(0) s), so the temperature was not applied"
}

puts [format "residual_mv = %.4g" [expr {1e3 * [worst_of $residuals max]}]]
