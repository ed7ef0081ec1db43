#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

namespace eval sigd {
    variable conditions 5
    variable cells 16
    variable budget 0.35
}

# One run: cond(N,SIDE) {vdd temp tilt vdda} and dq(N,SIDE,CELL); an error for anything missing, doubled or unreadable.
proc sigd::read_run {path} {
    variable conditions
    variable cells
    set text [whisp::read_log $path]
    set cond [dict create]
    set order {}
    foreach row [whisp::tagged $text whisp_cond 6] {
        lassign $row n side vdd temp tilt vdda
        if {$n < 0 || $n >= $conditions || ($side != 0 && $side != 1)} { error "whisp_cond out of range: $row" }
        set key [expr {int($n)}],[expr {int($side)}]
        if {[dict exists $cond $key]} { error "whisp_cond printed twice for condition,side $key" }
        if {$tilt <= 0} { error "condition $n side $side: the tilt must be positive, found $tilt V" }
        dict set cond $key [list $vdd $temp $tilt $vdda]
        lappend order $temp
    }
    if {[dict size $cond] != 2 * $conditions} {
        error "expected [expr {2 * $conditions}] whisp_cond lines, found [dict size $cond]"
    }
    set c0 [dict get $cond 0,1]
    if {abs([lindex $c0 0] - 1.2) > 1e-3 || [lindex $c0 1] != 27} {
        error "enrolment ran at [lindex $c0 0] V [lindex $c0 1] C, not 1.2 V 27 C"
    }

    # the temperatures that ngspice reports must follow the ramps
    set told [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    set seen {}
    foreach {- t} $told { lappend seen $t }
    if {[llength $seen] != [llength $order]} {
        error "the log reports [llength $seen] analysis temperatures for [llength $order] ramps"
    }
    foreach want $order got $seen {
        if {abs($want - $got) > 1e-6} { error "a ramp meant for $want C ran at $got C" }
    }

    set dq [dict create]
    foreach row [whisp::tagged $text whisp_dq 4] {
        lassign $row n side c v
        if {$n < 0 || $n >= $conditions || ($side != 0 && $side != 1) || $c < 0 || $c >= $cells} {
            error "whisp_dq out of range: $row"
        }
        set key [expr {int($n)}],[expr {int($side)}],[expr {int($c)}]
        if {[dict exists $dq $key]} { error "whisp_dq printed twice for condition,side,cell $key" }
        dict set dq $key $v
    }
    if {[dict size $dq] != 2 * $conditions * $cells} {
        error "expected [expr {2 * $conditions * $cells}] whisp_dq lines, found [dict size $dq]"
    }
    return [dict create cond $cond dq $dq]
}

# Flip tilt in volts of every cell at every condition, "none" for a cell decided alike in both ramps; and the count
# of cells at the rail (within 5% of VDDA at the probe) in one ramp or both, whose estimate is only a bound.
proc sigd::fliptilts {run} {
    variable conditions
    variable cells
    set cond [dict get $run cond]
    set dq [dict get $run dq]
    set ft [dict create]
    set clipped [dict create]
    for {set n 0} {$n < $conditions} {incr n} {
        lassign [dict get $cond $n,1] - - t1 rail1
        lassign [dict get $cond $n,0] - - t0 rail0
        dict set clipped $n 0
        for {set c 0} {$c < $cells} {incr c} {
            set dq1 [dict get $dq $n,1,$c]
            set dq0 [dict get $dq $n,0,$c]
            set at1 [expr {abs($dq1) >= 0.95 * $rail1}]
            set at0 [expr {abs($dq0) >= 0.95 * $rail0}]
            # at the rail the same way in both ramps leaves a slope of noise, with flip tilts of volts
            set f [expr {$at1 && $at0 && $dq1 * $dq0 > 0 ? "none" : [whisp::fliptilt $dq1 $dq0 $t1 $t0]}]
            dict set ft $n,$c $f
            if {$f ne "none" && ($at1 || $at0)} { dict incr clipped $n }
        }
    }
    return [dict create ft $ft clipped $clipped]
}

# Pooled figures of a group of runs: sigma_ft, the mean flip tilt at enrolment, and per field condition its supply,
# temperature, cells, clipped cells, sigma_d and sigma_d / sigma_ft; the worst condition by that ratio.
proc sigd::group {runs} {
    variable conditions
    variable cells
    set enrolled 0; set fsum 0.0; set fsq 0.0
    for {set n 1} {$n < $conditions} {incr n} { set both($n) 0; set dsq($n) 0.0; set clip($n) 0 }
    set where {}
    foreach run $runs {
        set est [sigd::fliptilts $run]
        set ft [dict get $est ft]
        set here {}
        for {set n 1} {$n < $conditions} {incr n} {
            lassign [dict get $run cond $n,1] vdd temp
            lappend here [format %.2f $vdd] [format %g $temp]
            incr clip($n) [dict get $est clipped $n]
        }
        if {$where eq ""} { set where $here }
        if {$here ne $where} { error "the runs of one group differ in their conditions: $where against $here" }
        for {set c 0} {$c < $cells} {incr c} {
            set f0 [dict get $ft 0,$c]
            if {$f0 eq "none"} { continue }
            incr enrolled
            set fsum [expr {$fsum + $f0}]
            set fsq [expr {$fsq + $f0 * $f0}]
            for {set n 1} {$n < $conditions} {incr n} {
                set f [dict get $ft $n,$c]
                if {$f eq "none"} { continue }
                incr both($n)
                set dsq($n) [expr {$dsq($n) + ($f - $f0) ** 2}]
            }
        }
    }
    if {$enrolled == 0} { error "no cell has a flip-tilt estimate at enrolment" }
    set sigma_ft [expr {sqrt($fsq / $enrolled)}]
    if {$sigma_ft <= 0} { error "the flip tilts at enrolment are all zero" }
    set result [dict create runs [llength $runs] cells $enrolled sigma_ft $sigma_ft mean [expr {$fsum / $enrolled}]]
    set worst 0
    for {set n 1} {$n < $conditions} {incr n} {
        if {$both($n) == 0} { error "condition $n: no cell has an estimate both there and at enrolment" }
        set sd [expr {sqrt($dsq($n) / $both($n))}]
        set ratio [expr {$sd / $sigma_ft}]
        dict set result cond $n [dict create vdd [lindex $where [expr {2 * $n - 2}]] \
            temp [lindex $where [expr {2 * $n - 1}]] cells $both($n) clipped $clip($n) sigma_d $sd ratio $ratio]
        if {$worst == 0 || $ratio > [dict get $result cond $worst ratio]} { set worst $n }
    }
    dict set result worst $worst
    return $result
}

# One group, as figures for signoff; with one run, each cell's flip tilts first.
proc sigd::figures {paths} {
    variable conditions
    variable cells
    set runs {}
    foreach p $paths { lappend runs [sigd::read_run $p] }
    if {[llength $runs] == 1} {
        set ft [dict get [sigd::fliptilts [lindex $runs 0]] ft]
        for {set c 0} {$c < $cells} {incr c} {
            set line "whisp_cell $c fliptilt_mv"
            for {set n 0} {$n < $conditions} {incr n} {
                set f [dict get $ft $n,$c]
                if {$f eq "none"} {
                    append line " none"
                } else {
                    append line [format " %.2f" [expr {1000 * $f}]]
                }
            }
            puts $line
        }
    }
    set g [sigd::group $runs]
    whisp::put fliptilt_cells [dict get $g cells]
    whisp::put fliptilt_mean_mv [expr {1000 * [dict get $g mean]}]
    whisp::put sigma_ft_mv [expr {1000 * [dict get $g sigma_ft]}]
    for {set n 1} {$n < $conditions} {incr n} {
        whisp::put sigma_d_cells_$n [dict get $g cond $n cells]
        whisp::put sigma_d_clipped_$n [dict get $g cond $n clipped]
        whisp::put sigma_d_mv_$n [expr {1000 * [dict get $g cond $n sigma_d]}]
        whisp::put sigma_d_ratio_$n [dict get $g cond $n ratio]
    }
    set w [dict get $g worst]
    whisp::put sigma_d_worst_condition $w
    whisp::put sigma_d_ratio_worst [dict get $g cond $w ratio]
}

# Labelled groups of runs as one table, a row per group and field condition.
proc sigd::table {groups} {
    variable conditions
    variable budget
    puts "| corner | samples | enrolled cells | sigma_ft (mV) | condition | cells | clipped | sigma_d (mV) | sigma_d / sigma_ft | budget $budget |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach {label paths} $groups {
        set runs {}
        foreach p $paths { lappend runs [sigd::read_run $p] }
        set g [sigd::group $runs]
        for {set n 1} {$n < $conditions} {incr n} {
            set r [dict get $g cond $n]
            set mark [expr {[dict get $r ratio] <= $budget ? "met" : "over"}]
            if {$n == [dict get $g worst]} { append mark ", worst" }
            puts [format "| %s | %d | %d | %.2f | %s V %s C | %d | %d | %.2f | %.3f | %s |" $label \
                [dict get $g runs] [dict get $g cells] [expr {1000 * [dict get $g sigma_ft]}] \
                [dict get $r vdd] [dict get $r temp] [dict get $r cells] [dict get $r clipped] \
                [expr {1000 * [dict get $r sigma_d]}] [dict get $r ratio] $mark]
        }
    }
}

# sigma_d.tcl [LOG ...] for one group (default $SIGNOFF_DIR/run.log); sigma_d.tcl -label NAME LOG ... [-label ...]
# for the table.
proc sigd::main {argv} {
    if {[lindex $argv 0] eq "-label"} {
        set groups {}
        set label ""
        set paths {}
        foreach {a} $argv {
            if {$label eq "-"} { set label $a; continue }
            if {$a eq "-label"} {
                if {$label ne ""} {
                    if {![llength $paths]} { error "no log for the group $label" }
                    lappend groups $label $paths
                }
                set label -
                set paths {}
                continue
            }
            lappend paths $a
        }
        if {$label eq "-"} { error "-label without a name" }
        if {![llength $paths]} { error "no log for the group $label" }
        lappend groups $label $paths
        sigd::table $groups
        return
    }
    if {![llength $argv]} { set argv [list [file join $::env(SIGNOFF_DIR) run.log]] }
    sigd::figures $argv
}

if {[info script] eq $::argv0} {
    if {[catch {sigd::main $argv} msg]} {
        puts stderr "sigma_d: $msg"
        exit 1
    }
}
