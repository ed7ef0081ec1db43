#!/usr/bin/env tclsh
set lu_b_limit 20

# metal, wider than, run above, required space
set spacing_rules {
    {Metal1 0.3 1 0.22} {Metal1 10 10 0.6}
    {Metal2 0.39 1 0.24} {Metal2 10 10 0.6}
    {Metal3 0.39 1 0.24} {Metal3 10 10 0.6}
    {Metal4 0.39 1 0.24} {Metal4 10 10 0.6}
    {Metal5 0.39 1 0.24} {Metal5 10 10 0.6}
    {TopMetal2 5 50 5}
}

# exit 2 keeps a layout that could not be measured apart from a violation (exit 1)
proc give_up {message} {
    puts "kit rules: cannot measure: $message"
    exit 2
}

set rule all
if {[lindex $argv 0] eq "-rule"} {
    set rule [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {$rule ni {lu_b spacing all} || [llength $argv] != 2} {
    give_up "usage: kit_rules.tcl ?-rule lu_b|spacing|all? GDS TOP"
}
lassign $argv gds top
if {![info exists env(PYTHON_EXE)]} { give_up "PYTHON_EXE is not set" }

# geometry
set tasks {}
if {$rule in {lu_b all}} { lappend tasks lu_b }
if {$rule in {spacing all}} {
    foreach row $spacing_rules {
        lassign $row metal width run required
        lappend tasks space $metal $width $run [expr {4 * $required}]
    }
}
set engine [file join [file dirname [file normalize [info script]]] kit_rules.py]
if {[catch {exec $env(PYTHON_EXE) $engine $gds $top {*}$tasks 2>@1} output]} {
    give_up [string trim [regsub {child process exited abnormally$} $output {}]]
}
set lines [split [string trim $output] \n]

# judge
if {![regexp {^layers (\d+)$} [lindex $lines 0] -> shapes]} { give_up "unparsed line: [lindex $lines 0]" }
if {$shapes == 0} { give_up "no shapes on any kit layer in $top" }
set lines [lrange $lines 1 end]
set violations 0
set checks [expr {($rule ne "spacing") + ($rule ne "lu_b") * [llength $spacing_rules]}]

if {$rule in {lu_b all}} {
    set lines [lassign $lines line]
    if {$line eq "lu_b nplus 0"} {
        give_up "no N+ area outside NWell in $top"
    } elseif {[regexp {^lu_b nplus \d+ ties 0 distance none$} $line]} {
        puts "LU.b  no substrate tie for N+ outside NWell  limit $lu_b_limit um  fail"
        incr violations
    } elseif {[regexp {^lu_b nplus \d+ ties \d+ distance ([0-9.]+) at (-?[0-9.]+) (-?[0-9.]+)$} $line -> distance x y]} {
        set verdict [expr {$distance <= $lu_b_limit ? "pass" : "fail"}]
        puts "LU.b  farthest N+ from a substrate tie $distance um near ($x, $y)  limit $lu_b_limit um  $verdict"
        if {$verdict eq "fail"} { incr violations }
    } else {
        give_up "unparsed line: $line"
    }
}

if {$rule in {spacing all}} {
    foreach row $spacing_rules {
        lassign $row metal width run required
        set lines [lassign $lines line]
        set head "$metal  space beside width > $width um over run > $run um"
        if {[regexp "^space $metal $width $run wide 0 min none\$" $line]} {
            puts "$head  no wide line  required $required um  pass"
        } elseif {[regexp "^space $metal $width $run wide \\d+ min none\$" $line]} {
            puts "$head  none within [expr {4 * $required}] um  required $required um  pass"
        } elseif {[regexp "^space $metal $width $run wide \\d+ min (\[0-9.\]+)\$" $line -> space]} {
            set verdict [expr {$space >= $required ? "pass" : "fail"}]
            puts "$head  $space um  required $required um  $verdict"
            if {$verdict eq "fail"} { incr violations }
        } else {
            give_up "unparsed line: $line"
        }
    }
}

if {[llength $lines]} { give_up "unparsed line: [lindex $lines 0]" }
puts "kit rules: [expr {$violations ? "fail ($violations of $checks checks)" : "pass ($checks checks)"}]"
exit [expr {$violations ? 1 : 0}]
