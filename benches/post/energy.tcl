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
# own supply's charge times VDD plus a sixteenth of each supply that serves
# every column: the window generator, the WEN driver and the replica.
set supplies {column i(vvddc) generator i(vvddp) wen i(vvddw) replica i(vvddr)}

proc cycle_shares {waves vdd edge} {
    global supplies
    set time [column $waves time]
    set clock [column $waves v(clk)]
    set start [cross $time $clock [expr {$vdd / 2}] rise $edge]
    set end [cross $time $clock [expr {$vdd / 2}] rise [expr {$edge + 1}]]
    set shares {}
    foreach {name current} $supplies {
        set drawn [energy $time [column $waves $current] $vdd $start $end]
        if {$name ne "column"} {
            set drawn [expr {$drawn / 16.0}]
        }
        dict set shares $name $drawn
    }
    return $shares
}

proc total {shares} {
    return [tcl::mathop::+ {*}[dict values $shares]]
}

# Cycles after the power-up and trim cycles: 5 sets the column to 1, 6 flips
# it to 0, 7 writes 0 again, 8 changes the mode, 9 to 11 repeat 5 to 7
# conventionally.
foreach {suffix file} {"" energy_trimmed.txt _untrimmed energy_untrimmed.txt} {
    set waves [read_waves [file join $folder $file]]
    set energies {}
    foreach {write edge} {flip 6 nonflip 7 reference_flip 10 reference_nonflip 11} {
        set shares [cycle_shares $waves $vdd $edge]
        foreach {name value} $shares {
            puts [format "%s_%s%s_fj = %.4g" $write $name $suffix [expr {1e15 * $value}]]
        }
        set energy [total $shares]
        dict set energies $write $energy
        puts [format "%s_energy%s_fj = %.4g" $write $suffix [expr {1e15 * $energy}]]
    }
    dict with energies {
        puts [format "flip_saving%s_pct = %.4g" $suffix [expr {100 * (1 - $flip / $reference_flip)}]]
        puts [format "nonflip_saving%s_pct = %.4g" $suffix [expr {100 * (1 - $nonflip / $reference_nonflip)}]]
    }
}
