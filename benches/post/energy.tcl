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
# A cycle runs from one CLK rising edge to the next. A column's share is the
# charge of its own two supplies (bitline devices, logic) times VDD plus a
# sixteenth of each supply that serves every column: the SHR and DWEN drivers,
# the generator's own nodes, the DOPEN and WPREB drivers and the replica.
set supplies {
    bitline   i(vvddb)
    logic     i(vvddc)
    shr       i(vvdds)
    dwen      i(vvddd)
    generator i(vvddp)
    dopen     i(vvddl)
    wpreb     i(vvddw)
    replica   i(vvddr)
}
set own {bitline logic}

proc cycle_shares {waves vdd edge {count 1}} {
    global supplies own
    set time [column $waves time]
    set clock [column $waves v(clk)]
    set start [cross $time $clock [expr {$vdd / 2}] rise $edge]
    set end [cross $time $clock [expr {$vdd / 2}] rise [expr {$edge + $count}]]
    set shares {}
    foreach {name current} $supplies {
        set drawn [energy $time [column $waves $current] $vdd $start $end]
        if {$name ni $own} {
            set drawn [expr {$drawn / 16.0}]
        }
        dict set shares $name $drawn
    }
    return $shares
}

proc total {shares} {
    return [tcl::mathop::+ {*}[dict values $shares]]
}

# Cycle 25 holds no write, so after its CLK falling edge column 0 idles in
# conventional mode with both bitlines precharged. The idle current is taken
# from 1.4 ns after that edge, when the charge the edge couples into the column
# has died away, and ends before the next rising edge.
set idleSettle 1.4e-9
set idleLength 1.0e-9

# Each write is measured over three cycles from the one before it: 9 flips
# column 0 from 1 to 0, 12 writes 0 again, and 20 and 23 repeat them
# conventionally. Cycle 25 is idle, and two of its cycles, the leakage that the
# window holds beyond its write's own cycle, are taken off every share.
foreach {suffix file} {"" energy_trimmed.txt _untrimmed energy_untrimmed.txt} {
    set waves [read_waves [file join $folder $file]]
    set idle [cycle_shares $waves $vdd 25]
    set energies {}
    foreach {write edge} {flip 9 nonflip 12 reference_flip 20 reference_nonflip 23} {
        set shares [cycle_shares $waves $vdd [expr {$edge - 1}] 3]
        foreach name [dict keys $shares] {
            dict set shares $name [expr {[dict get $shares $name] - 2 * [dict get $idle $name]}]
        }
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

    set fall [cross [column $waves time] [column $waves v(clk)] [expr {$vdd / 2}] fall 25]
    set start [expr {$fall + $idleSettle}]
    set current 0.0
    foreach supply {i(vvddb) i(vvddc)} {
        set current [expr {$current + [idle_current $waves $supply $vdd $start [expr {$start + $idleLength}]]}]
    }
    puts [format "idle_conventional%s_na = %.4g" $suffix [expr {1e9 * $current}]]
}
