# ----------------------------------------------------------------------------
# all.tcl
# Runs every tests/*.test and totals the results
# ----------------------------------------------------------------------------

set testDirectory [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set passed 0
set failed 0
set broken {}

set files [lsort [glob -nocomplain -directory $testDirectory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $testDirectory"
}

# run each file in its own tclsh
# A file that stops with an error never prints its totals, so a missing
# totals line or a non-zero exit counts the file as broken.
foreach file $files {
    set name [file tail $file]
    set status [catch {exec $tclsh $file {*}$argv 2>@1} output]
    puts $output

    set totals [regexp -inline -line \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$status != 0 || [llength $totals] == 0} {
        lappend broken $name
        incr failed
        continue
    }
    lassign $totals -> total filePassed fileSkipped fileFailed
    incr passed $filePassed
    incr failed $fileFailed
}

# summary
foreach name $broken {
    puts "could not run $name to the end"
}
if {$passed + $failed == 0} {
    puts "no tests ran"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
