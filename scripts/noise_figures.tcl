#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]
package require math::special

# upper tail of the unit normal; erfc underflows past x of about 7, so the asymptotic series takes over there
proc noise_q {x} {
    if {$x < 7.0} { return [expr {0.5 * [math::special::erfc [expr {$x / sqrt(2.0)}]]}] }
    set x2 [expr {$x * $x}]
    set s [expr {1.0 - 1.0 / $x2 + 3.0 / ($x2 * $x2) - 15.0 / ($x2 * $x2 * $x2) + 105.0 / ($x2 * $x2 * $x2 * $x2)}]
    return [expr {exp(-$x2 / 2.0) / ($x * sqrt(2.0 * acos(-1.0))) * $s}]
}

# One run's noise lines: a dict of condition,cell -> sigma in volts, the conditions' supply and temperature, and the
# tap in volts; an error for anything missing, doubled or unreadable.
proc noise_read {path} {
    set text [whisp::read_log $path]
    set conds 4
    set cells 16
    set sigma [dict create]
    set cond [dict create]
    foreach row [whisp::tagged $text whisp_noise 5] {
        lassign $row k c v t s
        if {$k < 0 || $k >= $conds || $c < 0 || $c >= $cells} { error "whisp_noise out of range: $row" }
        if {$s <= 0} { error "whisp_noise with a noise that is not positive: $row" }
        set key [expr {int($k)}],[expr {int($c)}]
        if {[dict exists $sigma $key]} { error "whisp_noise printed twice for condition,cell $key" }
        dict set sigma $key $s
        dict set cond [expr {int($k)}] [list $v $t]
    }
    if {[dict size $sigma] != $conds * $cells} {
        error "expected [expr {$conds * $cells}] whisp_noise lines, found [dict size $sigma]"
    }
    set trips [llength [whisp::tagged $text whisp_trip 3]]
    if {$trips != $conds * $cells} { error "expected [expr {$conds * $cells}] whisp_trip lines, found $trips" }
    set tap [expr {[whisp::figure $text tap_mv] / 1000.0}]
    if {$tap <= 0} { error "the tap must be positive: $tap V" }
    return [dict create sigma $sigma cond $cond tap $tap conds $conds cells $cells]
}

# Each cell's error at each condition, with its flip tilt at the tap (the least a selected cell has at enrolment);
# the figure is the worst condition's mean over the row.
proc noise_figures {path} {
    set run [noise_read $path]
    set tap [dict get $run tap]
    set cells [dict get $run cells]
    set worst -1.0; set worst_k -1; set smax 0.0
    for {set k 0} {$k < [dict get $run conds]} {incr k} {
        lassign [dict get $run cond $k] v t
        set sum 0.0
        for {set c 0} {$c < $cells} {incr c} {
            set s [dict get $run sigma $k,$c]
            set e [noise_q [expr {$tap / $s}]]
            set sum [expr {$sum + $e}]
            if {$s > $smax} { set smax $s }
            puts [format "whisp_cell_noise %d %d vdd %.2f temp %g sigma_mv %.4f tap_over_sigma %.2f error %.3g" \
                $k $c $v $t [expr {1000 * $s}] [expr {$tap / $s}] $e]
        }
        set mean [expr {$sum / double($cells)}]
        if {$mean > $worst} { set worst $mean; set worst_k $k }
    }
    lassign [dict get $run cond $worst_k] v t
    puts [format "whisp_worst_condition vdd %.2f temp %g" $v $t]
    whisp::put bit_error $worst
    whisp::put sigma_noise_mv [expr {1000 * $smax}]
    whisp::put tap_over_sigma [expr {$tap / $smax}]
}

if {[info script] eq $::argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {noise_figures $path} msg]} {
        puts stderr "noise_figures: $msg"
        exit 1
    }
}
