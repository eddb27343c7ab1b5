# ------------------------------------------------------------------------------
# tracking.tcl
# Window to switch time constant, over codes and temperature
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval hoycs::tracking {
    namespace import ::hoycs::measure::*
    namespace export pulse_width decay_tau worst_deviation_pct window_and_tau
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Width at the level of the first pulse that starts after 'after'. A signal
# already above the level at 'after' belongs to an earlier pulse and is refused.
proc hoycs::tracking::pulse_width {times values level after} {
    if {[value_at $times $values $after] >= $level} {
        error "signal is already at or above $level at $after"
    }
    set rise [cross $times $values $level rise 1 $after]
    set fall [cross $times $values $level fall 1 $rise]
    return [expr {$fall - $rise}]
}

# Falling crossing with the sample pair interpolated on a log scale, which is
# exact for an exponential. At ff the decay from 120 to 40 mV takes about
# 50 ps, two or three time steps, and a straight line between samples made
# the time constant about 1% short.
proc hoycs::tracking::log_fall {times values level after} {
    set t [cross $times $values $level fall 1 $after]
    set index [lsearch -bisect -real $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        return $t
    }
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {!($v0 > $level && $level >= $v1 && $v1 > 0)} {
        return $t
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    return [expr {$t0 + ($t1 - $t0) * log($v0 / $level) / log($v0 / $v1)}]
}

# Time constant of a falling exponential from the times at which it crosses
# two levels: tau = dt / ln(high / low).
proc hoycs::tracking::decay_tau {times values high low after} {
    ::hoycs::measure::need_number "high level" $high
    ::hoycs::measure::need_number "low level" $low
    if {!($high > $low && $low > 0)} {
        error "levels must satisfy high > low > 0, got $high and $low"
    }
    set first  [log_fall $times $values $high $after]
    set second [log_fall $times $values $low $first]
    return [expr {($second - $first) / log(double($high) / $low)}]
}

# Largest deviation of any value from the reference, in percent of it
proc hoycs::tracking::worst_deviation_pct {reference values} {
    ::hoycs::measure::need_number "reference" $reference
    if {$reference == 0} {
        error "reference is zero"
    }
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst 0.0
    foreach value $values {
        ::hoycs::measure::need_number "value" $value
        set deviation [expr {100.0 * abs($value / double($reference) - 1.0)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Window of column 0 after the given CLK edge and time constant of the switch
# copy in one run. The decay levels apply to TBL - TBLB.
proc hoycs::tracking::window_and_tau {waves vdd edge high low} {
    set start [flip_start $waves $vdd $edge]
    set time [column $waves time]
    set half [expr {$vdd / 2.0}]
    set window [pulse_width $time [column $waves v(swg0)] $half $start]
    set difference [lmap bitLine [column $waves v(tbl)] bitLineBar [column $waves v(tblb)] {
        expr {$bitLine - $bitLineBar}
    }]
    set tau [decay_tau $time $difference $high $low [lindex $time 0]]
    return [list $window $tau]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The tests source this file for its procedures alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
namespace import hoycs::tracking::* hoycs::measure::*

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temperatures {0 27 85}
set codes {0 2 4 6 7}

# Decay levels of TBL - TBLB, both within 60 mV of mid-rail
set high 0.12
set low  0.04

# Runs
# Column 0 flips at CLK rising edge 4. Every run is measured before any
# failure stops the script, so the log shows all that could be measured.
set failures {}
foreach celsius $temperatures {
    foreach code $codes {
        set file tracking_${celsius}c_code$code.txt
        if {[catch {
            set waves [read_waves [file join $folder $file]]
            lassign [window_and_tau $waves $vdd 4 $high $low] window tau
        } message]} {
            lappend failures "$file: $message"
            continue
        }
        set windows($celsius,$code) $window
        set taus($celsius,$code) $tau
        set ratios($celsius,$code) [expr {$window / $tau}]
    }
}

# Time constants and windows
foreach celsius $temperatures {
    foreach code $codes {
        if {[info exists taus($celsius,$code)]} {
            puts [format "tau_%dc_ps = %.4g" $celsius [expr {1e12 * $taus($celsius,$code)}]]
            break
        }
    }
}
foreach celsius $temperatures {
    foreach code $codes {
        if {[info exists windows($celsius,$code)]} {
            puts [format "window_code%d_%dc_ps = %.4g" $code $celsius \
                [expr {1e12 * $windows($celsius,$code)}]]
        }
    }
}
foreach code $codes {
    if {[info exists ratios(27,$code)]} {
        puts [format "ratio_code%d_27c = %.4g" $code $ratios(27,$code)]
    }
}

# A temperature that never reached the devices leaves the time constant unchanged.
foreach code $codes {
    if {[info exists taus(0,$code)] && [info exists taus(85,$code)]
            && abs($taus(85,$code) / $taus(0,$code) - 1.0) < 1e-3} {
        lappend failures "code $code: time constant is the same at 0 and 85 C\
            ($taus(0,$code) s), so the temperature was not applied"
    }
}

# Deviation from 27 C
set deviations {}
foreach code $codes {
    foreach celsius {0 85} {
        if {![info exists ratios(27,$code)] || ![info exists ratios($celsius,$code)]} {
            continue
        }
        set deviation [worst_deviation_pct $ratios(27,$code) [list $ratios($celsius,$code)]]
        puts [format "deviation_code%d_%dc_pct = %.4g" $code $celsius $deviation]
        lappend deviations $deviation
    }
}

# The worst deviation is printed only when every run was measured.
if {[llength $failures] > 0} {
    puts stderr [join $failures \n]
    exit 1
}
puts [format "temp_deviation_pct = %.4g" [worst_of $deviations max]]
