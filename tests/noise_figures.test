# Tests of scripts/noise_figures.tcl on logs written by tests/cases/noise_cases.tcl.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_figures.tcl]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts noise_figures.tcl] [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan} msg]
    return [list $rc $out]
}
proc figure {out name} {
    regexp -line "^$name = (\\S+)" $out -> v
    return $v
}

test noise-figures-1 {normal tail: known values on both sides of the series switch} -body {
    list [format %.5g [noise_q 1]] [format %.5g [noise_q 3]] [format %.4g [noise_q 6.9]] [format %.4g [noise_q 7.1]] \
        [format %.4g [noise_q 9.5]]
} -result {0.15866 0.0013499 2.6e-12 6.238e-13 1.049e-21}

test noise-figures-2 {known row: the worst condition's mean over the selected cells, each on its own flip tilt and noise} -body {
    lassign [run_on noise_row.log] rc out
    list $rc [format %.5g [figure $out bit_error]] [figure $out selected_cells] [figure $out sigma_noise_mv] \
        [format %.3f [figure $out margin_over_sigma]] [figure $out trip_sign_changes]
} -result {0 0.016088 12 10.5 1.905 1}

test noise-figures-3 {the worst condition and cell picked in either order of the conditions and cells} -body {
    lassign [run_on noise_row.log] rc1 out1
    lassign [run_on noise_row_reversed.log] rc2 out2
    regexp -line {^whisp_worst_condition (.*)$} $out1 -> w1
    regexp -line {^whisp_worst_condition (.*)$} $out2 -> w2
    list $rc2 $w1 $w2 [expr {[figure $out1 bit_error] == [figure $out2 bit_error]}] \
        [figure $out2 sigma_noise_mv] [format %.3f [figure $out2 margin_over_sigma]]
} -result {0 {vdd 1.08 temp 125} {vdd 1.32 temp -40} 1 10.5 1.905}

test noise-figures-4 {a cell with no spectrum is refused} -body {
    lindex [run_on noise_row_truncated.log] 0
} -result 1

test noise-figures-5 {a spectrum cut short is refused} -body {
    lindex [run_on noise_row_short.log] 0
} -result 1

test noise-figures-6 {a line cut short is refused} -body {
    lindex [run_on noise_row_malformed.log] 0
} -result 1

test noise-figures-7 {no tap printed: refused} -body {
    lindex [run_on noise_row_notap.log] 0
} -result 1

test noise-figures-8 {a missing log is refused} -body {
    lindex [run_on no_such.log] 0
} -result 1

test noise-figures-9 {a missing enrolment trip is refused} -body {
    lindex [run_on noise_row_noenrol.log] 0
} -result 1

test noise-figures-10 {a trip that never crossed inside the sweep is refused} -body {
    lindex [run_on noise_row_nocross.log] 0
} -result 1

test noise-figures-11 {a row with no selected cell is refused, not read as no error} -body {
    lindex [run_on noise_row_noselect.log] 0
} -result 1

test noise-figures-12 {a held gain at or under 1, no regeneration, is refused} -body {
    lindex [run_on noise_row_noregen.log] 0
} -result 1

test noise-figures-13 {a held pole beyond the spectrum is refused} -body {
    lindex [run_on noise_row_nopole.log] 0
} -result 1

cleanupTests
