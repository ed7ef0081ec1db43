#!/usr/bin/env tclsh
source [file join [file dirname [info script]] puf_figures.tcl]

# The run.log of every sample of one corner under a signoff folder (the folder itself or its spec/puf), in
# sample order; an error if there is none.
proc pool_logs {folder corner} {
    if {![file isdirectory $folder]} { error "no folder $folder" }
    set logs {}
    foreach base [list $folder [file join $folder spec puf]] {
        foreach dir [glob -nocomplain -type d -directory $base ${corner}_sample_*] {
            if {![regexp {_sample_(\d+)$} $dir -> n]} { continue }
            set log [file join $dir run.log]
            if {![file exists $log]} { error "sample folder $dir has no run.log" }
            lappend logs [list $n $log]
        }
        if {[llength $logs]} { break }
    }
    if {![llength $logs]} { error "no ${corner}_sample_* folder under $folder or its spec/puf" }
    return [lmap pair [lsort -integer -index 0 $logs] { lindex $pair 1 }]
}

# The array's figures over the runs' logs: selected fractions at both taps, the pooled bracket fit and what it
# predicts at both taps.
proc pool_figures {logs} {
    set brackets {}
    set samples 0; set cells 0; set selected 0; set second 0; set unresolved 0; set flips 0
    set closed 0; set open 0; set inconsistent 0
    set tap 0.0; set tap2 0.0
    foreach log $logs {
        if {[catch {puf_analyse [puf_read $log]} a]} { error "$log: $a" }
        incr samples
        incr cells [dict get $a cells]
        incr selected [dict get $a selected]
        incr second [dict get $a second]
        incr unresolved [dict get $a unresolved]
        incr flips [dict get $a flips]
        lappend brackets {*}[dict get $a brackets]
        lassign [puf_bracket_counts [dict get $a table]] c o i
        incr closed $c; incr open $o; incr inconsistent $i
        set tap [expr {$tap + ([dict get $a tilt1] + [dict get $a tilt0]) / 2.0}]
        set tap2 [expr {$tap2 + ([dict get $a second1] + [dict get $a second0]) / 2.0}]
    }
    set tap [expr {$tap / $samples}]
    set tap2 [expr {$tap2 / $samples}]
    whisp::put samples $samples
    whisp::put cells $cells
    whisp::put unresolved_cells $unresolved
    whisp::put selected_flips $flips
    whisp::put bracketed_cells $closed
    whisp::put censored_cells $open
    whisp::put inconsistent_cells $inconsistent
    whisp::put enrolment_tilt_mv [expr {1000 * $tap}]
    whisp::put second_tilt_mv [expr {1000 * $tap2}]
    whisp::put selected_pct [expr {100.0 * $selected / $cells}]
    whisp::put selected_second_tap_pct [expr {100.0 * $second / $cells}]
    set fit [whisp::fit_brackets $brackets]
    puf_put_fit $fit $tap
    if {![dict exists $fit reason]} {
        set mu [dict get $fit mu]
        set sigma [dict get $fit sigma]
        whisp::put fit_selected_pct [expr {100 * [whisp::selected_fraction $tap $mu $sigma]}]
        whisp::put fit_selected_second_tap_pct [expr {100 * [whisp::selected_fraction $tap2 $mu $sigma]}]
    }
}

# puf_pool.tcl FOLDER [CORNER]: FOLDER as signoff writes it (build/signoff/whisp.sim.puf), CORNER typical unless
# given.
if {[info script] eq $::argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/puf_pool.tcl FOLDER \[CORNER\]"
        exit 1
    }
    lassign $argv folder corner
    if {$corner eq ""} { set corner typical }
    if {[catch {pool_figures [pool_logs $folder $corner]} msg]} {
        puts stderr "puf_pool: $msg"
        exit 1
    }
}
