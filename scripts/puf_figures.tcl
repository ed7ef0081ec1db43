#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

# One run's raw results: a dict with bit(RAMP,CELL), dq(RAMP,CELL) and the two tilts in volts; an error for anything
# missing, doubled or unreadable.
proc puf_read {path} {
    set text [whisp::read_log $path]
    set ramps 7
    set cells 16
    set bit [dict create]
    foreach row [whisp::tagged $text whisp_bit 3] {
        lassign $row k c b
        if {$k < 0 || $k >= $ramps || $c < 0 || $c >= $cells} { error "whisp_bit out of range: $row" }
        set key [expr {int($k)}],[expr {int($c)}]
        if {[dict exists $bit $key]} { error "whisp_bit printed twice for ramp,cell $key" }
        dict set bit $key [whisp::bit $b "ramp $k cell $c"]
    }
    if {[dict size $bit] != $ramps * $cells} {
        error "expected [expr {$ramps * $cells}] whisp_bit lines, found [dict size $bit]"
    }
    set dq [dict create]
    foreach row [whisp::tagged $text whisp_dq 3] {
        lassign $row k c v
        if {($k != 1 && $k != 2) || $c < 0 || $c >= $cells} { error "whisp_dq out of range: $row" }
        dict set dq [expr {int($k)}],[expr {int($c)}] $v
    }
    if {[dict size $dq] != 2 * $cells} { error "expected [expr {2 * $cells}] whisp_dq lines, found [dict size $dq]" }
    set t1 [expr {[whisp::figure $text tilt_mv] / 1000.0}]
    set t0 [expr {[whisp::figure $text tilt0_mv] / 1000.0}]
    if {$t1 <= 0 || $t0 <= 0} { error "the enrolment tilts must be positive: $t1 V toward 1, $t0 V toward 0" }
    return [dict create bit $bit dq $dq t1 $t1 t0 $t0]
}

# Mask, enrolled value and response of the row's 16 cells, as three lists (cell 0 first).
proc puf_row {run} {
    set b [dict get $run bit]
    set mask {}; set enrolled {}; set response {}
    for {set c 0} {$c < 16} {incr c} {
        set s [expr {[dict get $b 1,$c] == [dict get $b 2,$c]}]
        lappend mask $s
        lappend enrolled [expr {$s ? [dict get $b 1,$c] : 0}]
        lappend response [dict get $b 0,$c]
    }
    return [list $mask $enrolled $response]
}

proc puf_figures {path} {
    set run [puf_read $path]
    set cells 16
    set t1 [dict get $run t1]
    set t0 [dict get $run t0]
    foreach k {bit dq} { foreach {key v} [dict get $run $k] { set ${k}($key) $v } }
    set ones 0; set sel 0; set flips 0; set fsum 0.0; set fsq 0.0; set estimated 0
    for {set c 0} {$c < $cells} {incr c} {
        incr ones $bit(0,$c)
        set enrolled $bit(1,$c)
        set s [expr {$bit(1,$c) == $bit(2,$c)}]
        incr sel $s
        set miss 0
        foreach k {0 3 4 5 6} { if {$bit($k,$c) != $enrolled} { set miss 1 } }
        if {$s && $miss} { incr flips }
        set ft [whisp::fliptilt $dq(1,$c) $dq(2,$c) $t1 $t0]
        if {$ft eq "none"} {
            puts [format "whisp_cell %d selected %d enrolled %d flipped %d fliptilt_mv none" $c $s $enrolled [expr {$s && $miss}]]
            continue
        }
        incr estimated
        set fsum [expr {$fsum + $ft}]
        set fsq [expr {$fsq + $ft * $ft}]
        puts [format "whisp_cell %d selected %d enrolled %d flipped %d fliptilt_mv %.2f" $c $s $enrolled [expr {$s && $miss}] [expr {1000 * $ft}]]
    }
    whisp::put ones_pct [expr {100.0 * $ones / $cells}]
    whisp::put selected_pct [expr {100.0 * $sel / $cells}]
    whisp::put array_flips [expr {16 * $flips}]
    whisp::put fliptilt_cells $estimated
    if {$estimated > 0} {
        whisp::put fliptilt_mean_mv [expr {1000 * $fsum / $estimated}]
        whisp::put fliptilt_rms_mv [expr {1000 * sqrt($fsq / $estimated)}]
    }
}

if {[info script] eq $::argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {puf_figures $path} msg]} {
        puts stderr "puf_figures: $msg"
        exit 1
    }
}
