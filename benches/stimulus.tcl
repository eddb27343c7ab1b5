# ------------------------------------------------------------------------------
# stimulus.tcl
# Cycle programs to pin waveforms and expected reads
# ------------------------------------------------------------------------------

namespace eval hoycs::stimulus {
    namespace export timing build write_files reads_of

    # ------------------------------------------------------------------------
    # Pin timing, seconds
    # ------------------------------------------------------------------------
    # Write inputs change 0.8 ns after CLK rising and the read address 0.5 ns
    # after CLK falling, which is just after their hold times, so every cycle
    # exercises the capture latches at their limit. WEN reaches the far
    # column's data latch 0.6 ns after CLK at ss with the drawn column wiring.
    variable timing [dict create \
        period      5.0e-9 \
        rise        1.0e-9 \
        fall        3.5e-9 \
        hold        0.8e-9 \
        read_hold   0.5e-9 \
        edge        50e-12 \
        q_valid     1.2e-9 \
        q_margin    50e-12]

    proc timing {name} {
        variable timing
        return [dict get $timing $name]
    }

    # ------------------------------------------------------------------------
    # Cycle program
    # ------------------------------------------------------------------------
    # A program is a list of cycles, each a dict with the keys
    #   we wa d ra csen ten rd      (d as an integer, wa and ra 0..15)
    # Missing keys keep the previous cycle's value.
    proc normalise {program} {
        set state [dict create we 0 wa 0 d 0 ra 0 csen 1 ten 0 rd 0]
        set out {}
        foreach cycle $program {
            dict for {key value} $cycle {
                if {![dict exists $state $key]} {
                    error "unknown cycle key '$key'"
                }
                dict set state $key $value
            }
            lappend out $state
        }
        return $out
    }

    # Mode changes are legal only after a cycle without a write.
    proc check {cycles} {
        set previous {}
        set index 0
        foreach cycle $cycles {
            if {$previous ne {} && [dict get $cycle csen] != [dict get $previous csen]
                    && [dict get $previous we]} {
                error "cycle $index changes CSEN right after a write"
            }
            set previous $cycle
            incr index
        }
    }

    # ------------------------------------------------------------------------
    # Expected reads
    # ------------------------------------------------------------------------
    # A read in cycle k returns the word as written by cycles before k. A read
    # of the word written in the same cycle is undefined and is refused. A read
    # of a word never written has no expected value and is not checked.
    proc reads_of {cycles} {
        set memory [dict create]
        set period [timing period]
        set reads {}
        set index 0
        foreach cycle $cycles {
            set address [dict get $cycle ra]
            if {[dict get $cycle we] && [dict get $cycle wa] == $address} {
                error "cycle $index reads the word that it writes"
            }
            if {[dict exists $memory $address]} {
                set fall [expr {$index * $period + [timing fall]}]
                set start [expr {$fall + [timing q_valid]}]
                set end [expr {$fall + $period - [timing q_margin]}]
                lappend reads [list $start $end [format %04x [dict get $memory $address]]]
            }
            if {[dict get $cycle we]} {
                dict set memory [dict get $cycle wa] [dict get $cycle d]
            }
            incr index
        }
        return $reads
    }

    # ------------------------------------------------------------------------
    # Waveforms
    # ------------------------------------------------------------------------
    proc pwl {changes} {
        set edge [timing edge]
        set level [lindex $changes 0 1]
        set points [list 0 $level]
        foreach change [lrange $changes 1 end] {
            lassign $change time value
            if {$value eq $level} {
                continue
            }
            lappend points [format %.4gn [expr {$time * 1e9}]] $level \
                [format %.4gn [expr {($time + $edge) * 1e9}]] $value
            set level $value
        }
        return $points
    }

    proc level {bit} {
        return [expr {$bit ? "{vdd}" : "0"}]
    }

    # One list of (time, level) a pin, from the cycle values.
    proc pin_changes {cycles key {bit -1}} {
        set period [timing period]
        set changes {}
        set index 0
        foreach cycle $cycles {
            set value [dict get $cycle $key]
            if {$bit >= 0} {
                set value [expr {($value >> $bit) & 1}]
            }
            # Each cycle's inputs are applied just after the previous edge's hold.
            if {$key eq "ra"} {
                set time [expr {($index - 1) * $period + [timing fall] + [timing read_hold]}]
            } else {
                set time [expr {($index - 1) * $period + [timing rise] + [timing hold]}]
            }
            lappend changes [list [expr {max(0.0, $time)}] [level $value]]
            incr index
        }
        return $changes
    }

    proc clock_changes {count} {
        set period [timing period]
        set changes [list [list 0 0]]
        for {set index 0} {$index < $count} {incr index} {
            lappend changes [list [expr {$index * $period + [timing rise]}] "{vdd}"]
            lappend changes [list [expr {$index * $period + [timing fall]}] 0]
        }
        return $changes
    }

    # 500 ohm of driver and 20 fF of pin and wire
    proc source {pin changes} {
        set points [pwl $changes]
        set lines [list "V$pin  ${pin}_src 0 pwl("]
        foreach {time value} $points {
            lappend lines "+ $time $value"
        }
        lappend lines "+ )"
        lappend lines "R$pin  ${pin}_src $pin 500"
        lappend lines "C$pin  $pin 0 20f"
        return [join $lines \n]
    }

    # The pins that a bench's circuit has: all, or the core benches' subset.
    proc build {program pins} {
        set cycles [normalise $program]
        check $cycles
        set blocks {}
        foreach pin $pins {
            switch -regexp -matchvar match -- $pin {
                {^CLK$}        { set changes [clock_changes [llength $cycles]] }
                {^WE$}         { set changes [pin_changes $cycles we] }
                {^CSEN$}       { set changes [pin_changes $cycles csen] }
                {^TRIM_EN$}    { set changes [pin_changes $cycles ten] }
                {^RD$}         { set changes [pin_changes $cycles rd] }
                {^WA([0-3])$}  { set changes [pin_changes $cycles wa [lindex $match 1]] }
                {^RA([0-3])$}  { set changes [pin_changes $cycles ra [lindex $match 1]] }
                {^D([0-9]+)$}  { set changes [pin_changes $cycles d [lindex $match 1]] }
                default        { error "no waveform for pin $pin" }
            }
            lappend blocks [source $pin $changes]
        }
        return [list $cycles [join $blocks \n\n]]
    }

    proc write_files {folder name program pins {reads 0}} {
        lassign [build $program $pins] cycles text
        file mkdir $folder
        set header "* Generated by benches/make_stimulus.tcl from the $name program; do not edit.\n"
        set handle [open [file join $folder $name.inc] w]
        puts $handle "$header* [llength $cycles] cycles of [format %g [expr {[timing period] * 1e9}]] ns\n\n$text"
        close $handle
        if {$reads} {
            set handle [open [file join $folder $name.reads] w]
            puts $handle "# Generated by benches/make_stimulus.tcl from the $name program; do not edit."
            puts $handle "# valid from (s), valid to (s), expected word"
            foreach read [reads_of $cycles] {
                puts $handle [format "%.4e %.4e %s" {*}$read]
            }
            close $handle
        }
        return [llength $cycles]
    }
}
