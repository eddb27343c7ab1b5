# ------------------------------------------------------------------------------
# power.tcl
# Average macro power over the random cycles
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# The 8 random cycles follow the power-up and trim cycles: rising edges 5 to
# 12 and one period after the last.
set waves [read_waves [file join $folder power.txt]]
set time [column $waves time]
set clock [column $waves v(clk)]
set start [cross $time $clock [expr {$vdd / 2}] rise 5]
set end [cross $time $clock [expr {$vdd / 2}] rise 12]
set end [expr {$end + ($end - $start) / 7.0}]
set drawn [energy $time [column $waves i(vvdd)] $vdd $start $end]
puts [format "power_mw = %.4g" [expr {1e3 * $drawn / ($end - $start)}]]
