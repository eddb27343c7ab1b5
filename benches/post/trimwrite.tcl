# ------------------------------------------------------------------------------
# trimwrite.tcl
# PASS after each replica decision of the trim write testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set waves [read_waves [file join $folder trimwrite.txt]]
set time [column $waves time]
set clock [column $waves v(clk)]
set pass [column $waves v(pass)]

# PASS read 100 ps before CLK rising edge n
proc pass_before_edge {n} {
    global time clock pass vdd
    set edge [cross $time $clock [expr {$vdd / 2}] rise $n]
    return [logic_level [value_at $time $pass [expr {$edge - 100e-12}]] $vdd]
}

# Edges 6, 8 and 12 end the idle cycles after each decision.
set high_mode [pass_before_edge 6]
set unclocked [pass_before_edge 8]
set low_mode [pass_before_edge 12]

# The switch must stay shut in the write whose comparator is not clocked.
set start [cross $time $clock [expr {$vdd / 2}] rise 6]
set end [cross $time $clock [expr {$vdd / 2}] rise 8]
set switch_opened [expr {![catch {
    cross $time [column $waves v(xrep.rswg)] [expr {$vdd / 2}] rise 1 $start
} opened] && $opened < $end}]

puts "pass_csen_high = $high_mode"
puts "pass_csen_low = $low_mode"
puts "csen_changes_decision = [expr {$high_mode != $low_mode}]"
puts "stale_pass = $unclocked"
puts "unclocked_switch_opened = $switch_opened"
