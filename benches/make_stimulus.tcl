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
set energy $trim
lappend energy \
    {ten 0 we 1 wa 0 d 1} \
    {d 0} \
    {d 0} \
    {we 0} \
    {csen 0 we 1 d 1} \
    {d 0} \
    {d 0} \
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
