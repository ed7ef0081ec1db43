# Tests of scripts/puf_figures.tcl on logs written by tests/cases/puf_cases.tcl.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts whisp_log.tcl]
proc run_on {name} {
    global root
    set chan [open |[list [info nameofexecutable] [file join $root scripts puf_figures.tcl] [file join $root tests cases $name]] r]
    set out [read $chan]
    set rc [catch {close $chan} msg]
    return [list $rc $out]
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} { return missing }
    return $v
}
proc cell {out c} {
    regexp -line "^whisp_cell $c (.*)$" $out -> rest
    return $rest
}

test puf-figures-1 {known row: ones, selected at both taps, flips, unresolved} -body {
    lassign [run_on puf_row.log] rc out
    list $rc [figure $out ones_pct] [figure $out selected_pct] [figure $out selected_second_tap_pct] \
        [figure $out array_flips] [figure $out unresolved_cells]
} -result {0 43.75 56.25 12.5 16 0}

test puf-figures-2 {known row: signed brackets below, inside and above the taps} -body {
    lassign [run_on puf_row.log] rc out
    list [cell $out 0] [cell $out 3] [cell $out 4] [cell $out 6] [cell $out 8] \
        [figure $out bracketed_cells] [figure $out censored_cells]
} -result {{selected 1 enrolled 1 flipped 0 bracket_mv -inf -31.25}\
    {selected 0 enrolled 0 flipped 0 bracket_mv -13.40 0.00}\
    {selected 0 enrolled 0 flipped 0 bracket_mv 0.00 13.42}\
    {selected 1 enrolled 0 flipped 1 bracket_mv 13.42 31.30}\
    {selected 1 enrolled 0 flipped 0 bracket_mv 31.30 inf} 14 2}

test puf-figures-3 {known row: the fit near the cells' own mean of 2.25 mV and spread of 20.2 mV} -body {
    lassign [run_on puf_row.log] rc out
    set mu [figure $out fliptilt_mean_mv]
    set sigma [figure $out sigma_ft_mv]
    list $rc [expr {$mu > 0 && $mu < 4.5}] [expr {$sigma > 17 && $sigma < 24}] \
        [format %.2f [expr {[figure $out tap_over_sigma_ft] * $sigma}]]
} -result {0 1 1 13.41}

test puf-figures-4 {an unresolved cell counts: a flip when selected, no selection in an enrolment ramp} -body {
    lassign [run_on puf_row_unresolved.log] rc out
    list $rc [figure $out unresolved_cells] [figure $out array_flips] [figure $out selected_pct] [cell $out 1]
} -result {0 2 32 50 {selected 0 enrolled 0 flipped 0 bracket_mv -31.25 -13.40}}

test puf-figures-5 {ramp 0 brackets only where the corner is 1.2 V 27 C} -body {
    lassign [run_on puf_row_slow.log] rc out
    list $rc [cell $out 2] [figure $out ones_pct]
} -result {0 {selected 0 enrolled 0 flipped 0 bracket_mv -13.40 13.42} 43.75}

test puf-figures-6 {cells in one bracket leave the fit undetermined, said, with no figure} -body {
    lassign [run_on puf_row_alike.log] rc out
    list $rc [regexp -line {^fliptilt_fit: not determined} $out] [figure $out sigma_ft_mv] [figure $out selected_pct]
} -result {0 1 missing 0}

test puf-figures-7 {a bit printed as 2 is refused} -body {
    lindex [run_on puf_row_badbit.log] 0
} -result 1

test puf-figures-8 {a log without its last bit is refused} -body {
    lindex [run_on puf_row_truncated.log] 0
} -result 1

test puf-figures-9 {a line cut short, or a garbled tilt, is refused} -body {
    list [lindex [run_on puf_row_malformed.log] 0] [lindex [run_on puf_row_garbled.log] 0]
} -result {1 1}

test puf-figures-10 {a bit printed twice is refused} -body {
    lindex [run_on puf_row_doubled.log] 0
} -result 1

test puf-figures-11 {a ramp with no analysis temperature, or at the wrong one, is refused} -body {
    list [lindex [run_on puf_row_notemp.log] 0] [lindex [run_on puf_row_wrongtemp.log] 0]
} -result {1 1}

test puf-figures-12 {a tilt against its polarity is refused} -body {
    lindex [run_on puf_row_sign.log] 0
} -result 1

test puf-figures-13 {a missing log is refused} -body {
    lindex [run_on no_such.log] 0
} -result 1

test puf-figures-14 {brackets: signed, open ends, and a 0 above a 1} -body {
    list [whisp::bracket {{0.02 1} {-0.01 0} {0.01 1} {-0.02 0}}] [whisp::bracket {{0.01 1} {-0.01 1}}] \
        [whisp::bracket {{0.01 0} {-0.01 0}}] [whisp::bracket {{0.01 0} {0.02 1} {0.03 0}}]
} -result {{-0.01 0.01} {-inf -0.01} {0.01 inf} inconsistent}

test puf-figures-15 {normal tail and the selected fraction at a tap, mean of either sign} -body {
    list [format %.5f [whisp::upper_tail 1]] [format %.5f [whisp::upper_tail -2]] \
        [format %.4f [whisp::selected_fraction 0.0134 0.005 0.026]] \
        [format %.4f [whisp::selected_fraction 0.0134 -0.005 0.026]] \
        [format %.4f [whisp::selected_fraction 0.0134 0.0 0.013]]
} -result {0.15866 0.97725 0.6129 0.6129 0.3026}

cleanupTests
