# ------------------------------------------------------------------------------
# energy.tcl
# Per-column write energy and savings of the energy testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval hoycs::energy {
    namespace import ::hoycs::measure::*
    namespace export idle_current
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Average current that a supply delivers between start and end, positive when
# it feeds the circuit. CLK must not cross VDD/2 inside the window.
proc hoycs::energy::idle_current {waves current vdd start end} {
    ::hoycs::measure::need_number "vdd" $vdd
    set time [column $waves time]
    set clock [column $waves v(clk)]
    set supply [column $waves $current]
    foreach edge {rise fall} {
        if {[catch {cross $time $clock [expr {$vdd / 2.0}] $edge 1 $start} t]} {
            if {![string match "$edge crossing*not found*" $t]} {
                error $t
            }
            continue
        }
        if {$t <= $end} {
            error "CLK has a $edge edge at $t, inside the idle window from $start to $end"
        }
    }
    return [expr {-[integral $time $supply $start $end] / ($end - $start)}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The tests source this file for its procedures alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
namespace import hoycs::energy::* hoycs::measure::*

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

# ------------------------------------------------------------------------------
# Idle current
# ------------------------------------------------------------------------------
# Cycle 12 holds no write, so after its CLK falling edge column 0 idles in
# conventional mode with both bitlines precharged. The window starts 1.4 ns
# after that edge, when the charge the edge couples into VDDC has died away.
set idleSettle 1.4e-9
set idleLength 2.0e-9
foreach {suffix file} {"" energy_trimmed.txt _untrimmed energy_untrimmed.txt} {
    set waves [read_waves [file join $folder $file]]
    set fall [cross [column $waves time] [column $waves v(clk)] [expr {$vdd / 2}] fall 12]
    set start [expr {$fall + $idleSettle}]
    set current [idle_current $waves i(vvddc) $vdd $start [expr {$start + $idleLength}]]
    puts [format "idle_conventional%s_na = %.4g" $suffix [expr {1e9 * $current}]]
}
