# Tests of scripts/sigma_d.tcl on logs that the tests write.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sigma_d.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sigma_d_test_[pid]]
file mkdir $tmp

# A run whose flip tilts are known: cell c enrols at 2(c - 5) mV and moves by +-shift(n) mV (even cells up) at field
# condition n. Tilts toward 1 and toward 0 differ, and so does the slope of dq from one condition to the next.
proc run_text {shifts {skip {}}} {
    set vdd {1.2 1.08 1.08 1.32 1.32}
    set temp {27 -40 125 -40 125}
    set lines {}
    for {set n 0} {$n < 5} {incr n} {
        set t1 [expr {0.018 - 0.001 * $n}]
        set t0 [expr {0.015 + 0.0005 * $n}]
        set slope [expr {5.0 + $n}]
        set a [expr {$n ? 1e-3 * [lindex $shifts [expr {$n - 1}]] : 0.0}]
        foreach side {1 0} {
            set t [lindex $temp $n]
            lappend lines "Doing analysis at TEMP = [format %f $t] and TNOM = 27.000000"
            lappend lines "whisp_cond $n $side [lindex $vdd $n] $t [expr {$side ? $t1 : $t0}] 0.4"
            for {set c 0} {$c < 16} {incr c} {
                set ft [expr {2e-3 * ($c - 5) + ($c % 2 ? -$a : $a)}]
                set x [expr {$side ? $t1 : -$t0}]
                set dq [expr {$slope * ($x - $ft)}]
                if {[lsearch -exact $skip $n,$c] >= 0} { set dq 0.3 }
                lappend lines [format "whisp_dq %d %d %d %.9g" $n $side $c $dq]
            }
        }
    }
    return [join $lines \n]\n
}

proc put_log {name text} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc run_script {args} {
    global script
    set chan [open |[list [info nameofexecutable] $script {*}$args] r]
    set out [read $chan]
    set rc [catch {close $chan}]
    return [list $rc $out]
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} { return missing }
    return $v
}

proc mv {v} { format %.3f $v }

set worst_first [put_log worst_first.log [run_text {3 1 0.5 2}]]
set worst_last [put_log worst_last.log [run_text {2 0.5 1 3}]]

test sigma-d-1 {known run: sigma_ft, signed mean and sigma_d per condition} -body {
    lassign [run_script $worst_first] rc out
    list $rc [mv [figure $out sigma_ft_mv]] [mv [figure $out fliptilt_mean_mv]] \
        [mv [figure $out sigma_d_mv_1]] [mv [figure $out sigma_d_mv_2]] \
        [mv [figure $out sigma_d_mv_3]] [mv [figure $out sigma_d_mv_4]] [figure $out sigma_d_cells_2]
} -result {0 10.488 5.000 3.000 1.000 0.500 2.000 16}

test sigma-d-2 {known run: signed flip tilts of two cells at every condition} -body {
    lassign [run_script $worst_first] rc out
    regexp -line {^whisp_cell 0 fliptilt_mv (.*)$} $out -> c0
    regexp -line {^whisp_cell 15 fliptilt_mv (.*)$} $out -> c15
    list $c0 $c15
} -result {{-10.00 -7.00 -9.00 -9.50 -8.00} {20.00 17.00 19.00 19.50 18.00}}

test sigma-d-3 {worst condition at the first field condition} -body {
    lassign [run_script $worst_first] rc out
    list [figure $out sigma_d_worst_condition] [format %.4f [figure $out sigma_d_ratio_worst]]
} -result {1 0.2860}

test sigma-d-4 {worst condition at the last field condition} -body {
    lassign [run_script $worst_last] rc out
    list [figure $out sigma_d_worst_condition] [format %.4f [figure $out sigma_d_ratio_worst]] \
        [format %.4f [figure $out sigma_d_ratio_2]]
} -result {4 0.2860 0.0477}

test sigma-d-5 {a cell with no estimate leaves sigma_ft and the condition it misses} -body {
    lassign [run_script [put_log skipped.log [run_text {3 1 0.5 2} {0,15 3,2}]]] rc out
    list $rc [figure $out fliptilt_cells] [mv [figure $out sigma_ft_mv]] [figure $out sigma_d_cells_1] \
        [figure $out sigma_d_cells_3] [mv [figure $out sigma_d_mv_3]]
} -result {0 15 9.522 15 14 0.500}

test sigma-d-6 {a cell at the rail is clipped, and at the same rail in both ramps has no estimate} -body {
    set text [run_text {3 1 0.5 2}]
    regsub -line {^whisp_dq 4 1 3 .*$} $text {whisp_dq 4 1 3 0.39} text
    regsub -line {^whisp_dq 4 0 3 .*$} $text {whisp_dq 4 0 3 -0.39} text
    regsub -line {^whisp_dq 2 1 5 .*$} $text {whisp_dq 2 1 5 0.395} text
    regsub -line {^whisp_dq 2 0 5 .*$} $text {whisp_dq 2 0 5 0.385} text
    lassign [run_script [put_log clipped.log $text]] rc out
    list $rc [figure $out sigma_d_clipped_4] [figure $out sigma_d_clipped_1] [figure $out sigma_d_cells_4] \
        [figure $out sigma_d_cells_2] [figure $out sigma_d_clipped_2]
} -result {0 1 0 16 15 0}

test sigma-d-7 {table: groups pooled, worst marked in each} -body {
    set third [put_log third.log [run_text {1 0.5 1 3}]]
    lassign [run_script -label typical $worst_first -label fast $worst_last $third] rc out
    set rows [regexp -all -line -inline {^\| (?:typical|fast) .*$} $out]
    set typical1 [lsearch -inline -regexp $rows {^\| typical .* 1\.08 V -40 C }]
    set fast1 [lsearch -inline -regexp $rows {^\| fast .* 1\.08 V -40 C }]
    set fast4 [lsearch -inline -regexp $rows {^\| fast .* 1\.32 V 125 C }]
    list $rc [llength $rows] [regexp {worst} $typical1] [string trim [lindex [split $fast1 |] 8]] \
        [string trim [lindex [split $fast4 |] 2]] [regexp {worst} $fast4] [regexp {worst} $fast1]
} -result {0 8 1 1.58 2 1 0}

set good [run_text {3 1 0.5 2}]

test sigma-d-8 {a garbled number is refused} -body {
    regsub -line {^(whisp_dq 2 0 7) .*$} $good {\1 0.1x3} text
    lindex [run_script [put_log garbled.log $text]] 0
} -result 1

test sigma-d-9 {a missing dq line is refused} -body {
    regsub -line {^whisp_dq 3 1 9 .*\n} $good {} text
    lindex [run_script [put_log missing_dq.log $text]] 0
} -result 1

test sigma-d-10 {a missing condition line is refused} -body {
    regsub -line {^whisp_cond 4 0 .*\n} $good {} text
    lindex [run_script [put_log missing_cond.log $text]] 0
} -result 1

test sigma-d-11 {a dq line printed twice is refused} -body {
    regexp -line {^whisp_dq 1 1 4 .*$} $good line
    lindex [run_script [put_log doubled.log "$good$line\n"]] 0
} -result 1

test sigma-d-12 {a ramp that ran at another temperature is refused} -body {
    regsub {TEMP = 125.000000} $good {TEMP = 27.000000} text
    lindex [run_script [put_log wrong_temp.log $text]] 0
} -result 1

test sigma-d-13 {enrolment away from 1.2 V is refused} -body {
    regsub -all -line {^whisp_cond 0 (\d) 1.2 } $good {whisp_cond 0 \1 1.32 } text
    lindex [run_script [put_log wrong_vdd.log $text]] 0
} -result 1

test sigma-d-14 {a zero tilt is refused} -body {
    regsub -line {^(whisp_cond 2 1 \S+ \S+) \S+} $good {\1 0} text
    lindex [run_script [put_log zero_tilt.log $text]] 0
} -result 1

test sigma-d-15 {a missing log, or a label without one, is refused} -body {
    list [lindex [run_script [file join $tmp no_such.log]] 0] [lindex [run_script -label typical] 0]
} -result {1 1}

file delete -force $tmp
cleanupTests
