# ----------------------------------------------------------------------------
# stimulus.test
# Tests of the testbench stimulus generator
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches stimulus.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    hoycs_stimulus_[pid]]
configure -tmpdir $scratch {*}$argv
file mkdir $scratch

# ----------------------------------------------------------------------------
# Expected reads
# ----------------------------------------------------------------------------
test reads-1.1 {a read returns the word written by an earlier cycle} -body {
    set cycles [hoycs::stimulus::normalise {
        {we 1 wa 3 d 0x1234 ra 0}
        {we 1 wa 4 d 0xbeef ra 3}
        {we 0 ra 4}
    }]
    lmap read [hoycs::stimulus::reads_of $cycles] {lindex $read 2}
} -result {1234 beef}

test reads-1.2 {the valid interval starts 1.2 ns after CLK falling} -body {
    set cycles [hoycs::stimulus::normalise {{we 1 wa 1 d 5 ra 0} {we 0 ra 1}}]
    lassign [lindex [hoycs::stimulus::reads_of $cycles] 0] start end
    list [format %.3g [expr {$start * 1e9}]] [format %.4g [expr {$end * 1e9}]]
} -result {9.7 13.45}

test reads-1.3 {a later write replaces the word} -body {
    set cycles [hoycs::stimulus::normalise {
        {we 1 wa 2 d 0x00ff ra 0}
        {we 1 wa 2 d 0xff00 ra 0}
        {we 0 ra 2}
    }]
    lindex [hoycs::stimulus::reads_of $cycles] 0 2
} -result ff00

test reads-1.4 {a read of the word being written is refused} -body {
    hoycs::stimulus::reads_of [hoycs::stimulus::normalise {{we 1 wa 6 d 1 ra 6}}]
} -returnCodes error -match glob -result {*reads the word that it writes*}

test reads-1.5 {a read of a word never written is not checked} -body {
    llength [hoycs::stimulus::reads_of [hoycs::stimulus::normalise {{we 0 ra 9}}]]
} -result 0

# ----------------------------------------------------------------------------
# Program checks
# ----------------------------------------------------------------------------
test check-1.1 {a mode change right after a write is refused} -body {
    hoycs::stimulus::check [hoycs::stimulus::normalise {{we 1 csen 1} {we 0 csen 0}}]
} -returnCodes error -match glob -result {*changes CSEN right after a write*}

test check-1.2 {a mode change after an idle cycle is legal} -body {
    hoycs::stimulus::check [hoycs::stimulus::normalise {{we 1} {we 0} {csen 0 we 1}}]
} -result {}

test check-1.3 {an unknown cycle key is refused} -body {
    hoycs::stimulus::normalise {{wen 1}}
} -returnCodes error -match glob -result {*unknown cycle key*}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
test wave-1.1 {write inputs change 0.8 ns after the rising edge} -body {
    lassign [hoycs::stimulus::build {{we 0} {we 1}} {WE}] cycles text
    regexp -inline {\+ 1.8n 0\n\+ 1.85n \{vdd\}} $text
} -result [list "+ 1.8n 0\n+ 1.85n {vdd}"]

test wave-1.2 {the read address changes 0.5 ns after the falling edge} -body {
    lassign [hoycs::stimulus::build {{ra 0} {ra 1}} {RA0}] cycles text
    regexp -inline {\+ 4n 0\n\+ 4.05n \{vdd\}} $text
} -result [list "+ 4n 0\n+ 4.05n {vdd}"]

test wave-1.3 {a data bit follows its own bit of the word} -body {
    lassign [hoycs::stimulus::build {{d 0} {d 4}} {D1 D2}] cycles text
    list [regexp {VD1[^\n]*\n\+ 0 0\n\+ \)} $text] [regexp {VD2[^\n]*\n\+ 0 0\n\+ 1.8n 0} $text]
} -result {1 1}

test wave-1.4 {an unknown pin is refused} -body {
    hoycs::stimulus::build {{we 0}} {NOPIN}
} -returnCodes error -match glob -result {*no waveform for pin NOPIN*}

# ----------------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------------
test files-1.1 {the committed stimulus equals a fresh run of its generator} -body {
    set fresh [file join $scratch fresh]
    exec [info nameofexecutable] [file join $here .. benches make_stimulus.tcl] $fresh
    set different {}
    foreach file [lsort [glob -directory $fresh *]] {
        set committed [file join $here .. benches stimulus [file tail $file]]
        if {![file exists $committed]} {
            lappend different [file tail $file]
            continue
        }
        set a [open $file]
        set b [open $committed]
        if {[read $a] ne [read $b]} {
            lappend different [file tail $file]
        }
        close $a
        close $b
    }
    set different
} -result {}

file delete -force $scratch
cleanupTests
