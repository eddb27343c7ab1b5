# ------------------------------------------------------------------------------
# pattern.tcl
# Bit errors of the pattern testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set reads {}
set handle [open [file join [file dirname [info script]] .. stimulus pattern.reads]]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lappend reads $line
}
close $handle

set names {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend names v(q$bit)
}
set waves [read_waves [file join $folder pattern.txt]]
puts "reads_checked = [llength $reads]"
puts "bit_errors = [bit_errors $waves $names $reads $vdd]"
