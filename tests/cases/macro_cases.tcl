#!/usr/bin/env tclsh
# writes the macro_run*.log cases next to itself: tclsh tests/cases/macro_cases.tcl
set dir [file dirname [file normalize [info script]]]

# a fixed pseudo-random array, the same on every run
set seed 12345
proc nextbit {} {
    global seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {($seed >> 16) & 1}]
}
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 16} {incr c} { set cell($r,$c) [nextbit] }
}

# edits: {spread {r,c v}} {read {r,c v}} {valid {r v}} {drop tag,r,c} {figure {name v}} {garble tag,r,c}
proc write_case {name comment edits} {
    global dir cell
    array set spread {}; array set readbit {}; array set valid {}; array set drop {}; array set garble {}
    set figs [dict create eval_done 1 eval_error 0 test_done 1 test_error 0 test_fail 0 fail_bits 0]
    foreach {kind args} $edits {
        switch -- $kind {
            spread { set spread([lindex $args 0]) [lindex $args 1] }
            read   { set readbit([lindex $args 0]) [lindex $args 1] }
            valid  { set valid([lindex $args 0]) [lindex $args 1] }
            drop   { set drop($args) 1 }
            garble { set garble($args) 1 }
            figure { dict set figs [lindex $args 0] [lindex $args 1] }
        }
    }
    set f [open [file join $dir $name] w]
    puts $f "* written by tests/cases/macro_cases.tcl: $comment"
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set s [expr {[info exists spread($r,$c)] ? $spread($r,$c) : 1.19}]
            if {![info exists drop(node,$r,$c)]} { puts $f "whisp_node $r $c $cell($r,$c) $s" }
        }
    }
    for {set r 0} {$r < 16} {incr r} {
        puts $f "whisp_valid $r [expr {[info exists valid($r)] ? $valid($r) : 1}]"
        for {set c 0} {$c < 16} {incr c} {
            set b [expr {[info exists readbit($r,$c)] ? $readbit($r,$c) : $cell($r,$c)}]
            if {[info exists garble(resp,$r,$c)]} { set b x }
            if {![info exists drop(resp,$r,$c)]} { puts $f "whisp_resp $r $c $b" }
        }
    }
    dict for {k v} $figs { puts $f "$k = $v" }
    puts $f "energy_nj = 1.234000e+00"
    puts $f "vsup = 1.200000e+00"
    close $f
}

set wrong53 [list read [list 5,3 [expr {1 - $cell(5,3)}]]]
write_case macro_run.log {row 5 column 3 read wrong, one cell 0.9 V apart: wrong_bits 1, rows_read 16, spread 0.9} \
    [concat $wrong53 [list spread {9,9 0.9}]]
write_case macro_run_missing_row.log {row 7 not valid at the host port and row 5 column 3 wrong: wrong_bits 17, rows_read 15} \
    [concat $wrong53 [list valid {7 0}]]
write_case macro_run_test_fail.log {three pattern bits read back wrong: wrong_bits 3} \
    {figure {test_fail 1} figure {fail_bits 3}}
write_case macro_run_no_test.log {the test never ended, row 5 column 3 wrong: wrong_bits 17} \
    [concat $wrong53 [list figure {test_done 0}]]
write_case macro_run_eval_error.log {the evaluation ended in error: wrong_bits 16} \
    {figure {eval_error 1}}
write_case macro_run_malformed.log {a read bit that is not a number: refused} \
    {garble resp,4,4}
write_case macro_run_no_node.log {a cell's node pair missing: refused} \
    {drop node,2,11}
write_case macro_run_no_resp.log {a cell's read bit missing: refused} \
    {drop resp,12,0}
write_case macro_run_disagree.log {test_fail set with no failed bit: refused} \
    {figure {test_fail 1}}
write_case macro_run_unresolved.log {two cells under half the supply apart at the read: wrong_bits 2} \
    {spread {3,0 0.3} spread {14,15 0.59}}
