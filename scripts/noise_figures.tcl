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

# One run's lines: each cell's trip at the four evaluation conditions and at enrolment (condition 4), and at the
# evaluation conditions its pair's noise spectrum (frequency, noise referred to the tilt source, held gain over 1),
# and the tap in volts; an error for anything missing, doubled or unreadable.
proc noise_read {path} {
    set text [whisp::read_log $path]
    set conds 4
    set cells 16
    set trip [dict create]
    set cond [dict create]
    foreach row [whisp::tagged $text whisp_trip 5] {
        lassign $row k c v t x
        if {$k < 0 || $k > $conds || $c < 0 || $c >= $cells} { error "whisp_trip out of range: $row" }
        if {abs($x) >= 1.0} { error "whisp_trip with no crossing inside the sweep: $row" }
        set key [expr {int($k)}],[expr {int($c)}]
        if {[dict exists $trip $key]} { error "whisp_trip printed twice for condition,cell $key" }
        dict set trip $key $x
        dict set cond [expr {int($k)}] [list $v $t]
    }
    if {[dict size $trip] != ($conds + 1) * $cells} {
        error "expected [expr {($conds + 1) * $cells}] whisp_trip lines, found [dict size $trip]"
    }
    set spectrum [dict create]
    foreach row [whisp::tagged $text whisp_spectrum 5] {
        lassign $row k c f n e
        if {$k < 0 || $k >= $conds || $c < 0 || $c >= $cells} { error "whisp_spectrum out of range: $row" }
        if {$f <= 0 || $n <= 0} { error "whisp_spectrum with a frequency or noise that is not positive: $row" }
        set key [expr {int($k)}],[expr {int($c)}]
        if {[dict exists $spectrum $key] && $f <= [lindex [dict get $spectrum $key] end 0]} {
            error "whisp_spectrum frequencies not rising for condition,cell $key"
        }
        dict lappend spectrum $key [list $f $n $e]
    }
    for {set k 0} {$k < $conds} {incr k} {
        for {set c 0} {$c < $cells} {incr c} {
            if {![dict exists $spectrum $k,$c] || [llength [dict get $spectrum $k,$c]] < 20} {
                error "no whole whisp_spectrum for condition,cell $k,$c"
            }
        }
    }
    set tap [expr {[whisp::figure $text tap_mv] / 1000.0}]
    if {$tap <= 0} { error "the tap must be positive: $tap V" }
    return [dict create trip $trip spectrum $spectrum cond $cond tap $tap conds $conds cells $cells]
}

# The cell's noise referred to the tilt over its regeneration, from its held pair's spectrum. Held through rs, the pair
# has the gain 1 / (1 - x) from its tilt, x = rs gm, and its pole fp; floating, the cell regenerates at fr = gm / 2 pi
# C = fp (gain - 1) and refers its noise current to the tilt through gm, so the density is the held one over x,
# weighted by the single pole at fr. Returns sigma in volts and fr.
proc noise_sigma {points where} {
    set excess [lindex $points 0 2]
    if {$excess <= 0} { error "no regeneration at the trip for condition,cell $where: held gain over 1 is $excess" }
    set gain [expr {1.0 + $excess}]
    set x [expr {$excess / $gain}]

    set fp 0
    set half [expr {$gain / sqrt(2.0)}]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 n0 e0
        lassign [lindex $points $i] f1 n1 e1
        set h0 [expr {1.0 + $e0}]
        set h1 [expr {1.0 + $e1}]
        if {$h1 < $half} {
            set u [expr {($h0 - $half) / ($h0 - $h1)}]
            set fp [expr {exp(log($f0) + $u * (log($f1) - log($f0)))}]
            break
        }
    }
    if {$fp == 0} { error "the held pair's pole lies beyond the spectrum for condition,cell $where" }
    set fr [expr {$fp * $excess}]

    set sum 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 n0
        lassign [lindex $points $i] f1 n1
        set g0 [expr {$n0 * $n0 / ($x * $x) / (1.0 + ($f0 / $fr) ** 2) * $f0}]
        set g1 [expr {$n1 * $n1 / ($x * $x) / (1.0 + ($f1 / $fr) ** 2) * $f1}]
        set sum [expr {$sum + 0.5 * ($g0 + $g1) * (log($f1) - log($f0))}]
    }
    return [list [expr {sqrt($sum)}] $fr]
}

# A cell is selected when its enrolment trip lies beyond the tap, so both enrolment tilts leave its value. At each
# evaluation condition its noise is set against its own flip tilt there (the trip's size); the figure is the worst
# condition's mean over the selected cells.
proc noise_figures {path} {
    set run [noise_read $path]
    set tap [dict get $run tap]
    set cells [dict get $run cells]
    set conds [dict get $run conds]
    set selected {}
    for {set c 0} {$c < $cells} {incr c} {
        if {abs([dict get $run trip $conds,$c]) > $tap} { lappend selected $c }
    }
    if {[llength $selected] == 0} { error "no cell of the row is selected at the tap" }

    set worst -1.0; set worst_k -1; set smax 0.0; set rmin -1.0; set changes 0
    for {set k 0} {$k < $conds} {incr k} {
        lassign [dict get $run cond $k] v t
        set sum 0.0
        for {set c 0} {$c < $cells} {incr c} {
            set enrol [dict get $run trip $conds,$c]
            set flip [dict get $run trip $k,$c]
            lassign [noise_sigma [dict get $run spectrum $k,$c] $k,$c] s fr
            set r [expr {abs($flip) / $s}]
            set e [noise_q $r]
            set sel [expr {$c in $selected}]
            puts [format "whisp_cell_noise %d %d vdd %.2f temp %g selected %d flip_tilt_mv %.3f sigma_mv %.4f regeneration_mhz %.4g margin %.2f error %.3g" \
                $k $c $v $t $sel [expr {1000 * $flip}] [expr {1000 * $s}] [expr {$fr / 1e6}] $r $e]
            if {!$sel} { continue }
            set sum [expr {$sum + $e}]
            if {$s > $smax} { set smax $s }
            if {$rmin < 0 || $r < $rmin} { set rmin $r }
            if {$flip * $enrol < 0} { incr changes }
        }
        set mean [expr {$sum / double([llength $selected])}]
        if {$mean > $worst} { set worst $mean; set worst_k $k }
    }
    lassign [dict get $run cond $worst_k] v t
    puts [format "whisp_worst_condition vdd %.2f temp %g" $v $t]
    whisp::put bit_error $worst
    whisp::put selected_cells [llength $selected]
    whisp::put sigma_noise_mv [expr {1000 * $smax}]
    whisp::put margin_over_sigma $rmin
    whisp::put trip_sign_changes $changes
}

if {[info script] eq $::argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {noise_figures $path} msg]} {
        puts stderr "noise_figures: $msg"
        exit 1
    }
}
