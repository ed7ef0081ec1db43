# Tests of scripts/gen_seq_gates.tcl: a small netlist simulated in ngspice, and netlists it must refuse.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests]
file mkdir $work
proc generate {blif out} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts gen_seq_gates.tcl] [file join $root tests cases $blif] 2>@1] r]
    set text [read $chan]
    set rc [catch {close $chan}]
    if {$out ne ""} { set f [open $out w]; puts -nonewline $f $text; close $f }
    return $rc
}
test gen-seq-1 {the counter counts 0 1 2 3 0 and decodes 2, so inversion, reset and clock edge are right} -body {
    generate seq_counter.blif [file join $work counter_gates.spice]
    file copy -force [file join $root tests cases seq_counter.sp] $work
    set log [exec ngspice -b [file join $work seq_counter.sp] 2>@1]
    set got {}
    foreach {all t n d} [regexp -all -inline -line {^count (\d+) (\d+) (\d+)} $log] { lappend got $n$d }
    set got
} -result {00 10 21 30 00}
test gen-seq-2 {the subcircuit's ports are the inputs then the outputs, bus bits without brackets} -body {
    generate seq_counter.blif [file join $work counter_gates.spice]
    set f [open [file join $work counter_gates.spice]]
    set text [read $f]
    close $f
    regexp -line {^\.subckt whisp_seq_gates (.*)$} $text -> ports
    set ports
} -result {clk rst_n en q0 q1 two}
test gen-seq-3 {a cell with no model is refused} -body {
    generate seq_unknown_cell.blif ""
} -result 1
test gen-seq-4 {a missing netlist fails} -body {
    generate no_such.blif ""
} -result 1
cleanupTests
