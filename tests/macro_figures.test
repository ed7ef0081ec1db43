# Tests of scripts/macro_figures.tcl on logs written by tests/cases/macro_cases.tcl.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts macro_figures.tcl] -log [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan}]
    return [list $rc $out]
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} { return none }
    return $v
}
test macro-figures-1 {one bit read wrong} -body {
    lassign [run_on macro_run.log] rc out
    list $rc [figure $out wrong_bits] [figure $out rows_read] [figure $out node_spread_min_v]
} -result {0 1 16 0.9}
test macro-figures-2 {a row never read counts 16} -body {
    lassign [run_on macro_run_missing_row.log] rc out
    list $rc [figure $out wrong_bits] [figure $out rows_read]
} -result {0 17 15}
test macro-figures-3 {pattern bits read back wrong count} -body {
    lassign [run_on macro_run_test_fail.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 3}
test macro-figures-4 {a test that never ended counts 16} -body {
    lassign [run_on macro_run_no_test.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 17}
test macro-figures-5 {a malformed read line is refused} -body {
    lindex [run_on macro_run_malformed.log] 0
} -result 1
test macro-figures-6 {a missing cell node is refused} -body {
    lindex [run_on macro_run_no_node.log] 0
} -result 1
test macro-figures-7 {cells under half the supply apart at the read count wrong} -body {
    lassign [run_on macro_run_unresolved.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 2}
test macro-figures-8 {an evaluation ended in error counts 16} -body {
    lassign [run_on macro_run_eval_error.log] rc out
    list $rc [figure $out wrong_bits] [figure $out rows_read]
} -result {0 16 16}
test macro-figures-9 {a missing read bit is refused} -body {
    lindex [run_on macro_run_no_resp.log] 0
} -result 1
test macro-figures-10 {test_fail without failed bits is refused} -body {
    lindex [run_on macro_run_disagree.log] 0
} -result 1
test macro-figures-11 {a missing log fails} -body {
    lindex [run_on no_such.log] 0
} -result 1
cleanupTests
