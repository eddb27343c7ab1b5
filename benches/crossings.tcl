# ------------------------------------------------------------------------------
# crossings.tcl
# Shortest testbenches at the corner crossings
# ------------------------------------------------------------------------------

if {$argc != 2} {
    puts stderr "usage: tclsh benches/crossings.tcl TABLE_FOLDER RUN_FOLDER"
    exit 2
}
lassign $argv tableFolder runFolder
set config benches/crossings.toml

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
set temperatureCrossings {ss_85c ff_1v08 sf_85c fs_0c}
set passiveCrossings {ss_bcs ff_wcs}

# bench, blocks it covers, crossings
set plan [list \
    trimwrite "control, window generator, write column and replica" \
        [concat $temperatureCrossings $passiveCrossings] \
    offset    "trim comparator" \
        [concat $temperatureCrossings $passiveCrossings] \
    leakage   "bitcell" \
        $temperatureCrossings \
    powerup   "leg bias start-up" \
        [concat $temperatureCrossings $passiveCrossings]]
set crossings [concat $temperatureCrossings $passiveCrossings]

set queue {}
foreach {bench blocks where} $plan {
    foreach crossing $where {
        lappend queue [list $bench $crossing]
    }
}

# ------------------------------------------------------------------------------
# Runs, two at a time
# ------------------------------------------------------------------------------
set parallel 2
set running 0
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc start_next {} {
    global queue running runFolder config
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue run]
    lassign $run bench crossing
    set base [file join $runFolder $bench-$crossing]
    file delete -force $base.cpu
    set command [list /usr/bin/time -f "%U %S" -o $base.cpu \
        signoff sim $config $bench --corner $crossing --samples 0 --out $base]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $run $channel]
    incr running
}

proc collect {run channel} {
    global output running results
    append output($run) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set results($run) [judge $run $status $output($run)]
    puts "[join $run { at }]: [dict get $results($run) result]"
    incr running -1
    start_next
}

# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
# Figures are the "name = number" lines of the deck's log and of its
# post-processing. A run that exits non-zero, leaves no run folder or prints
# no figure is a failure.
proc judge {run status text} {
    global runFolder number
    lassign $run bench crossing
    set base [file join $runFolder $bench-$crossing]
    set log [open $base.log w]
    puts -nonewline $log $text
    close $log

    set minutes ""
    if {[file exists $base.cpu]} {
        set handle [open $base.cpu]
        set times [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        if {[regexp "^($number) ($number)\$" $times -> user system]} {
            set minutes [format %.2f [expr {($user + $system) / 60.0}]]
        }
    }

    set figures [dict create]
    set problems {}
    if {$status ne "0"} {
        lappend problems "exit $status"
    }
    set folders [glob -nocomplain -type d -directory [file join $base spec $bench] *]
    if {[llength $folders] != 1} {
        lappend problems "[llength $folders] run folders"
    } else {
        foreach name {run.log post.log} {
            set path [file join [lindex $folders 0] $name]
            if {![file exists $path]} {
                lappend problems "no $name"
                continue
            }
            set handle [open $path]
            foreach line [split [read $handle] \n] {
                if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)\\s*\$" $line -> key value]} {
                    dict set figures $key $value
                }
            }
            close $handle
        }
    }
    if {[dict size $figures] == 0} {
        lappend problems "no figures"
    }

    set missed [regexp -all -inline -line {^row \S+, missed.*$} $text]
    if {[llength $problems] > 0} {
        set result "FAILED ([join $problems {, }])"
    } elseif {[llength $missed] > 0} {
        set result "missed: [join [lmap line $missed {string range $line 4 end}] {; }]"
    } else {
        set result "ran, no row missed"
    }
    return [dict create result $result figures $figures minutes $minutes \
        failed [expr {[llength $problems] > 0}]]
}

file mkdir $runFolder
while {$running < $parallel && [llength $queue] > 0} {
    start_next
}
while {$running > 0} {
    vwait running
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
set lines {}
lappend lines "# Crossings" "" \
    "Each testbench ran once at each crossing, with no mismatch (--samples 0).\
    The log of each run is BENCH-CROSSING.log in $runFolder." \
    "" "| Bench | Blocks | Crossing | Result | CPU min |" "|---|---|---|---|---|"
set totalMinutes 0.0
set failures 0
foreach {bench blocks where} $plan {
    foreach crossing $where {
        set result $results([list $bench $crossing])
        set minutes [dict get $result minutes]
        if {$minutes eq ""} {
            set minutes "unknown"
        } else {
            set totalMinutes [expr {$totalMinutes + $minutes}]
        }
        incr failures [dict get $result failed]
        lappend lines "| $bench | $blocks | $crossing | [dict get $result result] | $minutes |"
    }
}
lappend lines "" [format "CPU time in all: %.1f min." $totalMinutes] ""

lappend lines "The figures at each crossing are listed below. A dash marks a crossing\
    where the bench was not planned." ""
lappend lines "| Figure | [join $crossings { | }] |" \
    "|---|[string repeat ---| [llength $crossings]]"
foreach {bench blocks where} $plan {
    set names {}
    foreach crossing $where {
        foreach name [dict keys [dict get $results([list $bench $crossing]) figures]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        set cells {}
        foreach crossing $crossings {
            if {$crossing ni $where} {
                lappend cells "-"
                continue
            }
            set result $results([list $bench $crossing])
            if {[dict exists $result figures $name]} {
                lappend cells [dict get $result figures $name]
            } elseif {[dict get $result failed]} {
                lappend cells "failed"
            } else {
                lappend cells "missing"
            }
        }
        lappend lines "| $bench.$name | [join $cells { | }] |"
    }
}

file mkdir $tableFolder
set table [join $lines \n]
set handle [open [file join $tableFolder crossings.md] w]
puts $handle $table
close $handle
puts "\n$table"
exit [expr {$failures > 0}]
