# Tests of scripts/function_figures.tcl on logs written by tests/cases/function_cases.tcl.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts function_figures.tcl] -log [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan}]
    return [list $rc $out]
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} { return none }
    return $v
}
test function-figures-1 {every bit right: no wrong bit, the smallest spread, the selected cells} -body {
    lassign [run_on function_run.log] rc out
    list $rc [figure $out wrong_bits] [figure $out node_spread_min_v] [figure $out selected_cells]
} -result {0 0 0.8 15}
test function-figures-2 {the smallest spread in the other order} -body {
    lassign [run_on function_run_order.log] rc out
    list $rc [figure $out wrong_bits] [figure $out node_spread_min_v]
} -result {0 0 0.8}
test function-figures-3 {a mask bit read wrong counts 1} -body {
    lassign [run_on function_run_mask.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 1}
test function-figures-4 {an enrolled value read wrong counts 1} -body {
    lassign [run_on function_run_enrolled.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 1}
test function-figures-5 {a bit of each response read wrong counts 2} -body {
    lassign [run_on function_run_response.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 2}
test function-figures-6 {a row not valid at the port counts 16} -body {
    lassign [run_on function_run_invalid.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 16}
test function-figures-7 {an unresolved cell counts each read that stands on its pass} -body {
    lassign [run_on function_run_unresolved.log] rc out
    list $rc [figure $out wrong_bits] [figure $out node_spread_min_v]
} -result {0 6 0.3}
test function-figures-8 {pattern bits read back wrong count} -body {
    lassign [run_on function_run_test_fail.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 3}
test function-figures-9 {a test that never ended counts 16} -body {
    lassign [run_on function_run_no_test.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 16}
test function-figures-10 {an enrolment ended in error counts 16} -body {
    lassign [run_on function_run_enrol_error.log] rc out
    list $rc [figure $out wrong_bits]
} -result {0 16}
test function-figures-11 {test_fail without failed bits is refused} -body {
    lindex [run_on function_run_disagree.log] 0
} -result 1
test function-figures-12 {a malformed port line is refused} -body {
    lindex [run_on function_run_malformed.log] 0
} -result 1
test function-figures-13 {a missing node pair is refused} -body {
    lindex [run_on function_run_no_node.log] 0
} -result 1
test function-figures-14 {a missing port bit is refused} -body {
    lindex [run_on function_run_no_port.log] 0
} -result 1
test function-figures-15 {an enrolment ramp at tap 0 is refused} -body {
    lindex [run_on function_run_untilted.log] 0
} -result 1
test function-figures-16 {a wordline fall on the wrong row is refused} -body {
    lindex [run_on function_run_wrong_row.log] 0
} -result 1
test function-figures-17 {a log with no analysis temperature is refused} -body {
    lindex [run_on function_run_no_temp.log] 0
} -result 1
test function-figures-18 {a missing log fails} -body {
    lindex [run_on no_such.log] 0
} -result 1
cleanupTests
