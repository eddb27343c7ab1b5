# ------------------------------------------------------------------------------
# energy.tcl
# Per-column write energy and savings of the energy testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure.tcl]
namespace import hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# ------------------------------------------------------------------------------
# Cycle energy
# ------------------------------------------------------------------------------
# A cycle runs from one CLK rising edge to the next. A column's share is its
# own supply's charge times VDD plus a sixteenth of the window generator's.
proc cycle_energy {waves vdd edge} {
    set time [column $waves time]
    set clock [column $waves v(clk)]
    set start [cross $time $clock [expr {$vdd / 2}] rise $edge]
    set end [cross $time $clock [expr {$vdd / 2}] rise [expr {$edge + 1}]]
    set column [energy $time [column $waves i(vvddc)] $vdd $start $end]
    set generator [energy $time [column $waves i(vvddp)] $vdd $start $end]
    return [expr {$column + $generator / 16.0}]
}

# Cycles after the two trim cycles: 2 sets the column to 1, 3 flips it to 0,
# 4 writes 0 again, 5 changes the mode, 6 to 8 repeat 2 to 4 conventionally.
foreach {suffix file} {"" energy_trimmed.txt _untrimmed energy_untrimmed.txt} {
    set waves [read_waves [file join $folder $file]]
    set flip [cycle_energy $waves $vdd 4]
    set nonflip [cycle_energy $waves $vdd 5]
    set reference_flip [cycle_energy $waves $vdd 8]
    set reference_nonflip [cycle_energy $waves $vdd 9]
    puts [format "flip_energy%s_fj = %.4g" $suffix [expr {1e15 * $flip}]]
    puts [format "nonflip_energy%s_fj = %.4g" $suffix [expr {1e15 * $nonflip}]]
    puts [format "reference_flip_energy%s_fj = %.4g" $suffix [expr {1e15 * $reference_flip}]]
    puts [format "reference_nonflip_energy%s_fj = %.4g" $suffix [expr {1e15 * $reference_nonflip}]]
    puts [format "flip_saving%s_pct = %.4g" $suffix [expr {100 * (1 - $flip / $reference_flip)}]]
    puts [format "nonflip_saving%s_pct = %.4g" $suffix [expr {100 * (1 - $nonflip / $reference_nonflip)}]]
}
