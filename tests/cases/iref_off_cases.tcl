#!/usr/bin/env tclsh
# writes the iref_off_*.log cases next to itself: tclsh tests/cases/iref_off_cases.tcl
set dir [file dirname [file normalize [info script]]]

# valid: the select,row keys read valid; drop: a key with no line
proc write_case {name comment done flag code valid {drop {}}} {
    global dir
    set f [open [file join $dir $name] w]
    puts $f "* written by tests/cases/iref_off_cases.tcl: $comment"
    foreach sel {1 2} {
        for {set r 0} {$r < 16} {incr r} {
            if {"$sel,$r" eq $drop} { continue }
            puts $f "whisp_hostread $sel $r [expr {"$sel,$r" in $valid || $valid eq "all"}]"
        }
    }
    puts $f "error_flag = $flag"
    puts $f "done_flag = $done"
    puts $f "error_code_read = $code"
    puts $f "vdda_max_mv = 1.880000e+02"
    close $f
}

write_case iref_off_error.log {timeout, nothing valid: error_code 1, mask_rows 0} 1 1 1 {}
write_case iref_off_masked.log {a false enrolment, every row valid: error_code 0, mask_rows 32} 1 0 0 all
write_case iref_off_partial.log {refused for its ones, one enrolled row valid: error_code 4, mask_rows 1} 1 1 4 {2,9}
write_case iref_off_unfinished.log {the enrolment never ended: refused} 0 0 0 {}
write_case iref_off_disagree.log {error flag with code 0: refused} 1 1 0 {}
write_case iref_off_short.log {a host read missing: refused} 1 1 1 {} 1,15
