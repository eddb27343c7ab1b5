# ------------------------------------------------------------------------------
# core.tcl
# Gap and residual of the core testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set waves [read_waves [file join $folder core_write.txt]]
set time [column $waves time]
set start [cross $time [column $waves v(clk)] [expr {$vdd / 2}] rise 4]
puts [format "gap_ps = %.4g" [expr {1e12 * [gap $waves v(swg0) v(dwen) $vdd $start]}]]
puts [format "residual_mv = %.4g" [expr {1e3 * [residual $waves v(swg0) v(wbl0) v(wblb0) $vdd $start]}]]
