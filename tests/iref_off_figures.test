# Tests of scripts/iref_off_figures.tcl on logs written by tests/cases/iref_off_cases.tcl.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts iref_off_figures.tcl] -log [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan}]
    return [list $rc $out]
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} { return none }
    return $v
}
test iref-off-1 {timeout error and no mask} -body {
    lassign [run_on iref_off_error.log] rc out
    list $rc [figure $out error_code] [figure $out mask_rows]
} -result {0 1 0}
test iref-off-2 {a false enrolment counts its mask and enrolled rows} -body {
    lassign [run_on iref_off_masked.log] rc out
    list $rc [figure $out error_code] [figure $out mask_rows]
} -result {0 0 32}
test iref-off-3 {one valid enrolled row beside an error code} -body {
    lassign [run_on iref_off_partial.log] rc out
    list $rc [figure $out error_code] [figure $out mask_rows]
} -result {0 4 1}
test iref-off-4 {an enrolment that never ended fails} -body {
    lindex [run_on iref_off_unfinished.log] 0
} -result 1
test iref-off-5 {an error flag with code 0 fails} -body {
    lindex [run_on iref_off_disagree.log] 0
} -result 1
test iref-off-6 {a missing host read fails} -body {
    lindex [run_on iref_off_short.log] 0
} -result 1
test iref-off-7 {a missing log fails} -body {
    lindex [run_on no_such.log] 0
} -result 1
cleanupTests
