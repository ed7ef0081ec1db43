# Tests of scripts/puf_figures.tcl on logs written for the tests (tests/cases/).
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts puf_figures.tcl]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts puf_figures.tcl] [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan} msg]
    return [list $rc $out]
}
proc figure {out name} {
    regexp -line "^$name = (\\S+)" $out -> v
    return $v
}

test puf-figures-1 {known row: ones, selected, flips} -body {
    lassign [run_on puf_row.log] rc out
    list $rc [figure $out ones_pct] [figure $out selected_pct] [figure $out array_flips]
} -result {0 56.25 75 16}

test puf-figures-2 {known row: flip-tilt estimate} -body {
    lassign [run_on puf_row.log] rc out
    list [expr {abs([figure $out fliptilt_mean_mv]) < 1e-6}] [format %.3f [figure $out fliptilt_rms_mv]]
} -result {1 10.000}

test puf-figures-3 {a bit printed as 2 is refused} -body {
    lindex [run_on puf_row_badbit.log] 0
} -result 1

test puf-figures-4 {a log without its last ramp is refused} -body {
    lindex [run_on puf_row_truncated.log] 0
} -result 1

test puf-figures-5 {a line cut short is refused} -body {
    lindex [run_on puf_row_malformed.log] 0
} -result 1

test puf-figures-6 {no tilt toward 0, no estimate: refused} -body {
    lindex [run_on puf_row_notilt.log] 0
} -result 1

test puf-figures-7 {a missing log is refused} -body {
    lindex [run_on no_such.log] 0
} -result 1

test puf-figures-8 {unequal tilts: signed mean, rms and two cells} -body {
    lassign [run_on puf_row_skew.log] rc out
    regexp -line {^whisp_cell 0 .* fliptilt_mv (\S+)} $out -> c0
    regexp -line {^whisp_cell 3 .* fliptilt_mv (\S+)} $out -> c3
    list $rc [format %.3f [figure $out fliptilt_mean_mv]] [format %.3f [figure $out fliptilt_rms_mv]] $c0 $c3
} -result {0 2.469 6.017 12.00 -8.00}

test puf-figures-9 {a cell decided alike in both enrolment ramps gets no estimate} -body {
    lassign [run_on puf_row_decided.log] rc out
    regexp -line {^whisp_cell 0 .* fliptilt_mv (\S+)} $out -> c0
    list $rc [figure $out fliptilt_cells] $c0 [figure $out selected_pct]
} -result {0 15 none 75}

cleanupTests
