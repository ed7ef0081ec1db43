#!/usr/bin/env tclsh
# writes the function_run*.log cases next to itself: tclsh tests/cases/function_cases.tcl
set dir [file dirname [file normalize [info script]]]

# fixed pseudo-random cells, the same on every run: pass 0 toward 1, pass 1 toward 0, pass 2 untilted
set seed 4242
proc nextbit {} {
    global seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {($seed >> 16) & 1}]
}
for {set p 0} {$p < 3} {incr p} {
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 16} {incr c} { set cell($p,$r,$c) [nextbit] }
    }
}

# the port as the sequencer would emit it
proc port_bit {read sel r c} {
    global cell
    set mask [expr {$cell(0,$r,$c) == $cell(1,$r,$c)}]
    switch -- $read,$sel {
        1,0 { return $cell(0,$r,$c) }
        1,1 { return $mask }
        1,2 { return [expr {$cell(0,$r,$c) && $mask}] }
        2,0 { return $cell(2,$r,$c) }
    }
}

# edits: {spread {p,r,c v}} {port {read,sel,r,c v}} {valid {read,sel,r v}} {fall {p,r {row tap pol}}}
# {drop tag,key} {garble port,key} {figure {name v}} {notemp 1}
proc write_case {name comment edits} {
    global dir cell
    array set spread {}; array set portbit {}; array set valid {}; array set fall {}; array set drop {}
    array set garble {}
    set notemp 0
    set figs [dict create enrol_done 1 enrol_error 0 eval_done 1 eval_error 0 test_done 1 test_error 0 \
                  test_fail 0 fail_bits 0 error_code 0 enrol_tap 3 last_row 1 test_row 1 vsup 1.2]
    foreach {kind args} $edits {
        switch -- $kind {
            spread { set spread([lindex $args 0]) [lindex $args 1] }
            port   { set portbit([lindex $args 0]) [lindex $args 1] }
            valid  { set valid([lindex $args 0]) [lindex $args 1] }
            fall   { set fall([lindex $args 0]) [lindex $args 1] }
            drop   { set drop($args) 1 }
            garble { set garble($args) 1 }
            figure { dict set figs [lindex $args 0] [lindex $args 1] }
            notemp { set notemp 1 }
        }
    }
    set f [open [file join $dir $name] w]
    puts $f "* written by tests/cases/function_cases.tcl: $comment"
    if {!$notemp} { puts $f "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" }
    foreach p {0 1 2} tap {3 3 0} pol {1 0 0} {
        for {set r 0} {$r < 2} {incr r} {
            set line [expr {[info exists fall($p,$r)] ? $fall($p,$r) : [list $r $tap $pol]}]
            puts $f "whisp_fall $p $r [join $line]"
            for {set c 0} {$c < 16} {incr c} {
                set s [expr {[info exists spread($p,$r,$c)] ? $spread($p,$r,$c) : 1.19}]
                if {![info exists drop(node,$p,$r,$c)]} { puts $f "whisp_node $p $r $c $cell($p,$r,$c) $s" }
            }
        }
    }
    foreach {read sel} {1 1 1 2 1 0 2 0} {
        for {set r 0} {$r < 2} {incr r} {
            puts $f "whisp_valid $read $sel $r [expr {[info exists valid($read,$sel,$r)] ? $valid($read,$sel,$r) : 1}]"
            for {set c 0} {$c < 16} {incr c} {
                set key $read,$sel,$r,$c
                set b [expr {[info exists portbit($key)] ? $portbit($key) : [port_bit $read $sel $r $c]}]
                if {[info exists garble(port,$key)]} { set b 1x }
                if {![info exists drop(port,$key)]} { puts $f "whisp_port $read $sel $r $c $b" }
            }
        }
    }
    dict for {k v} $figs { puts $f "$k = $v" }
    close $f
}

proc flipped {read sel r c} { list port [list $read,$sel,$r,$c [expr {1 - [port_bit $read $sel $r $c]}]] }

# a selected cell for the enrolled-value case
for {set c 0} {$c < 16} {incr c} {
    if {$cell(0,1,$c) == $cell(1,1,$c)} { set selected_column $c; break }
}
set nselected 0
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 16} {incr c} { incr nselected [expr {$cell(0,$r,$c) == $cell(1,$r,$c)}] }
}

write_case function_run.log "every bit right, two cells 0.9 then 0.8 V apart: wrong_bits 0, spread 0.8, $nselected selected" \
    {spread {0,0,3 0.9} spread {2,1,7 0.8}}
write_case function_run_order.log "the same two cells 0.8 then 0.9 V apart: spread 0.8" \
    {spread {0,0,3 0.8} spread {2,1,7 0.9}}
write_case function_run_mask.log {one mask bit read wrong: wrong_bits 1} \
    [flipped 1 1 1 5]
write_case function_run_enrolled.log "the enrolled value of a selected cell (row 1 column $selected_column) read wrong: wrong_bits 1" \
    [flipped 1 2 1 $selected_column]
write_case function_run_response.log {one bit of each response read wrong: wrong_bits 2} \
    [concat [flipped 1 0 0 12] [flipped 2 0 1 0]]
write_case function_run_invalid.log {row 1 of the evaluation's response not valid: wrong_bits 16} \
    {valid {2,0,1 0}}
write_case function_run_unresolved.log {unresolved cells in pass 0, 1 and 2 count 3, 2 and 1 reads: wrong_bits 6} \
    {spread {0,0,4 0.5} spread {1,1,9 0.59} spread {2,1,2 0.3}}
write_case function_run_test_fail.log {three pattern bits read back wrong: wrong_bits 3} \
    {figure {test_fail 1} figure {fail_bits 3}}
write_case function_run_no_test.log {the test never ended: wrong_bits 16} \
    {figure {test_done 0}}
write_case function_run_enrol_error.log {the enrolment ended in error: wrong_bits 16} \
    {figure {enrol_error 1}}
write_case function_run_disagree.log {test_fail set with no failed bit: refused} \
    {figure {test_fail 1}}
write_case function_run_malformed.log {a port bit that is not a number: refused} \
    {garble port,1,2,0,4}
write_case function_run_no_node.log {a cell's node pair missing: refused} \
    {drop node,1,0,11}
write_case function_run_no_port.log {a port bit missing: refused} \
    {drop port,2,0,1,15}
write_case function_run_untilted.log {an enrolment ramp at tap 0: refused} \
    {fall {1,1 {1 0 0}}}
write_case function_run_wrong_row.log {the evaluation's first wordline fall on row 1: refused} \
    {fall {2,0 {1 0 0}}}
write_case function_run_no_temp.log {no analysis temperature: refused} \
    {notemp 1}
