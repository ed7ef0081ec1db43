#!/usr/bin/env tclsh
# Runs every tests/*.test file (tcltest) and ends with the line 'N passed, M failed'; exits 1 on any failure.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test -singleproc 1
set total 0; set failed 0; set passed 0
foreach f [lsort [glob -directory $here *.test]] {
    set out [exec [info nameofexecutable] $f 2>@1]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        puts "[file tail $f]: no tcltest summary: counted as failed"
        incr failed; continue
    }
    if {$s > 0} { puts "[file tail $f]: $s skipped: counted as failed"; incr failed $s }
    incr passed $p; incr failed $fl
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
