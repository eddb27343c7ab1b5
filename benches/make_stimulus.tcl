# ------------------------------------------------------------------------------
# make_stimulus.tcl
# Writes the testbench pin waveforms under benches/stimulus
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] stimulus.tcl]

# ------------------------------------------------------------------------------
# Pin sets
# ------------------------------------------------------------------------------
set macro_pins {CLK WE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 CSEN TRIM_EN RD}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend macro_pins D$bit
}
set core_pins {CLK WE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 CSEN TRIM_EN RD D0}

# Every program starts with one cycle without a write after the supply ramp.
# The macro has no reset, and a first write at the first edge was lost in
# some mismatch samples at the slow corner because the input latches were
# still closed from power-up.
set powerup {
    {we 0 ten 0}
}

# Trim cycles that every trimmed testbench starts with: the replica writes 1,
# rests for a cycle and writes 0, and PASS is read early in the next cycle.
# The rest keeps the write of 0 clear of the write of 1, which outlasts its
# cycle at the slow corner with the longest codes.
set trim [concat $powerup {
    {we 0 ten 1 rd 1}
    {ten 0}
    {ten 1 rd 0}
}]

# ------------------------------------------------------------------------------
# pattern: flip, non-flip, checkerboard, read-back and a mode change
# ------------------------------------------------------------------------------
set pattern $trim
lappend pattern \
    {ten 0 we 1 wa 0 d 0x0000 ra 15} \
    {wa 1 d 0xffff ra 0} \
    {wa 2 d 0xffff ra 1} \
    {wa 3 d 0x5555 ra 2} \
    {wa 4 d 0xaaaa ra 3} \
    {wa 5 d 0x0f0f ra 4} \
    {wa 6 d 0xc3a5 ra 5} \
    {we 0 ra 6} \
    {csen 0 we 0 ra 0} \
    {we 1 wa 7 d 0x1234 ra 1} \
    {wa 3 d 0xedcb ra 7} \
    {we 0 ra 3} \
    {csen 1 we 0 ra 2} \
    {we 1 wa 0 d 0xaaaa ra 4} \
    {wa 1 d 0x5555 ra 0} \
    {wa 2 d 0x5555 ra 1} \
    {wa 4 d 0x8001 ra 2} \
    {we 0 ra 4} \
    {ra 5} \
    {ra 6} \
    {ra 7}

# ------------------------------------------------------------------------------
# power: one random write and one read a cycle
# ------------------------------------------------------------------------------
expr {srand(20261221)}
set power $trim
for {set cycle 0} {$cycle < 8} {incr cycle} {
    set address [expr {int(rand() * 16)}]
    set data [expr {int(rand() * 65536)}]
    set read [expr {int(rand() * 16)}]
    if {$read == $address} {
        set read [expr {($read + 1) % 16}]
    }
    lappend power [list we 1 ten 0 wa $address d $data ra $read]
}

# ------------------------------------------------------------------------------
# energy: sharing mode flip and non-flip, then the same in conventional mode
# ------------------------------------------------------------------------------
# Each measured write is alone in three cycles: the one before it, in which
# its D reaches the open data latch, its own, and the one after it, into which
# its end and the conventional precharge run at ss. The cycle after the mode
# change lets the precharge settle, and the last two cycles are idle.
set energy $trim
lappend energy \
    {ten 0 we 0} \
    {we 1 wa 0 d 1} \
    {we 0} \
    {we 0} \
    {we 1 d 0} \
    {we 0} \
    {we 0} \
    {we 1 d 0} \
    {we 0} \
    {we 0} \
    {csen 0} \
    {we 0} \
    {we 1 d 1} \
    {we 0} \
    {we 0} \
    {we 1 d 0} \
    {we 0} \
    {we 0} \
    {we 1 d 0} \
    {we 0} \
    {we 0} \
    {we 0}

# ------------------------------------------------------------------------------
# window: the trim cycles, with column 0 written 1 and then 0 beside them
# ------------------------------------------------------------------------------
# Every code that the search tries then gives a flip of column 0 as well, at
# the cost of one short run.
set window [concat $powerup {
    {we 1 ten 1 rd 1 wa 0 d 1}
    {we 0 ten 0}
    {we 1 ten 1 rd 0 d 0}
}]

# ------------------------------------------------------------------------------
# trimwrite: replica decisions with CSEN high and low, and an unclocked write
# ------------------------------------------------------------------------------
# Each trim sequence is followed by a cycle without a replica write, at whose
# end PASS is read, and the last cycle only gives the edge that ends the one
# before it. The replica write of 0 between the two sequences finds the
# bitlines already at 0, so its switch never opens and its comparator is
# never clocked.
set trimwrite [concat $trim {
    {ten 0}
    {ten 1 rd 0}
    {ten 0}
    {csen 0 ten 1 rd 1}
    {ten 0}
    {ten 1 rd 0}
    {ten 0}
    {}
}]

# ------------------------------------------------------------------------------
# tracking: column 0 written 1, then flipped to 0
# ------------------------------------------------------------------------------
# The first write sets the bitlines whatever their power-up state, so the
# second one is a flip at every corner. D changes only after a cycle without
# a write, because the column's data latch closes with WEN, which at ss comes
# later than the stimulus holds D. The last cycle holds no write.
set tracking [concat $powerup {
    {we 1 d 1}
    {we 0}
    {we 1 d 0}
    {we 0}
}]

# ------------------------------------------------------------------------------
# keeper: column 0 written 1, a long idle, then flipped to 0
# ------------------------------------------------------------------------------
# The idle is put in before cycle 3 by delaying every later point, so CLK is
# stopped low and WE and D0 keep the values of the no-write cycle. Cycle 3
# restarts the clock without a write, because a cycle's inputs are applied
# after the edge that ends the cycle before it.
set keeper [concat $powerup {
    {we 1 d 1}
    {we 0}
    {we 0}
    {we 1 d 0}
    {we 0}
}]
set keeper_idle_start 15e-9
set keeper_idle       5e-6

# Every point at or after the start moves later by the idle.
proc stretch {text start idle} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+ ([0-9.eE+-]+)n (.*)$} $line -> time value]} {
            set time [expr {$time * 1e-9}]
            if {$time >= $start} {
                set line [format "+ %.7gn %s" [expr {($time + $idle) * 1e9}] $value]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Breakpoints every 50 ps over the clocked stretches cap the time step there.
# ngspice takes one maximum step for the whole transient, so without them
# the step is either fine through the idle or coarse through the writes.
proc step_source {stretches spacing} {
    set lines [list "VSTEPS steps 0 pwl("]
    foreach {from to} $stretches {
        set count [expr {int(round(($to - $from) / $spacing))}]
        set points {}
        for {set index 0} {$index <= $count} {incr index} {
            lappend points [format %.7gn [expr {($from + $index * $spacing) * 1e9}]] 0
            if {[llength $points] == 16} {
                lappend lines "+ [join $points { }]"
                set points {}
            }
        }
        if {[llength $points] > 0} {
            lappend lines "+ [join $points { }]"
        }
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc write_keeper {folder program pins start idle} {
    lassign [hoycs::stimulus::build $program $pins] cycles text
    set period [hoycs::stimulus::timing period]
    set end [expr {[llength $cycles] * $period + $idle}]
    set steps [step_source [list 0 $start [expr {$start + $idle}] $end] 50e-12]
    file mkdir $folder
    set handle [open [file join $folder keeper.inc] w]
    puts $handle "* Generated by benches/make_stimulus.tcl from the keeper program; do not edit."
    puts $handle [format "* %d cycles of %g ns, with an idle of %g us before cycle 3\n" \
        [llength $cycles] [expr {$period * 1e9}] [expr {$idle * 1e6}]]
    puts $handle "[stretch $text $start $idle]\n\n$steps"
    close $handle
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
# An argument names another folder, which the tests use to compare.
set folder [file join [file dirname [info script]] stimulus]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
hoycs::stimulus::write_files $folder pattern $pattern $macro_pins 1
hoycs::stimulus::write_files $folder power $power $macro_pins
hoycs::stimulus::write_files $folder energy $energy $core_pins
hoycs::stimulus::write_files $folder window $window $core_pins
hoycs::stimulus::write_files $folder trimwrite $trimwrite $core_pins
hoycs::stimulus::write_files $folder tracking $tracking $core_pins
write_keeper $folder $keeper $core_pins $keeper_idle_start $keeper_idle
