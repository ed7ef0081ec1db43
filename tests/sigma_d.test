# Tests of scripts/sigma_d.tcl on logs that the tests write.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sigma_d.tcl]
source [file join $root scripts whisp_log.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sigma_d_test_[pid]]
file mkdir $tmp

set conditions {{1.2 27} {1.08 -40} {1.08 125} {1.32 -40} {1.32 125}}
set sweep {{0 0} {1 1} {1 0} {3 1} {3 0} {5 1} {5 0} {7 1} {7 0}}

# A run whose cells have flip tilts FTS at enrolment and FTS plus their row of DRIFTS at the four field
# conditions (volts); a cell reads 1 where the tilt exceeds its flip tilt. The tap step, 4.47 mV at 1.2 V, follows
# the supply. -unresolved lists N,K,C whose spread is short of 0.8 VDDA.
proc run_text {fts drifts args} {
    global conditions sweep
    set opt [dict merge {-unresolved {}} $args]
    set lines {}
    set n 0
    foreach cond $conditions {
        lassign $cond vdd temp
        set k 0
        foreach step $sweep {
            lassign $step tap pol
            set tilt [expr {$tap == 0 ? 1e-6 : ($pol ? 1 : -1) * $tap * 0.00447 * $vdd / 1.2}]
            lappend lines "whisp_start $n $k" [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temp]
            lappend lines "whisp_ramp $n $k $vdd $tap $pol $tilt [expr {0.6 * $vdd}] 7.6e-07 1"
            set c 0
            foreach f $fts d $drifts {
                set fn [expr {$n ? $f + [lindex $d [expr {$n - 1}]] : $f}]
                set spread [expr {"$n,$k,$c" in [dict get $opt -unresolved] ? 0.3 * $vdd : 0.59 * $vdd}]
                lappend lines [format "whisp_bit %d %d %d %d %.6g" $n $k $c [expr {$tilt > $fn}] $spread]
                incr c
            }
            incr k
        }
        incr n
    }
    return [join $lines \n]\n
}

# RUNS runs whose 16 * RUNS flip tilts are the quantiles of a normal (mu, sigma), dealt out in turn, each moving at
# field condition n by the quantiles of a normal (mean n, spread n), shuffled against the enrolment order.
proc group_texts {runs mu sigma means spreads} {
    set total [expr {16 * $runs}]
    set texts {}
    for {set r 0} {$r < $runs} {incr r} {
        set fts {}; set drifts {}
        for {set c 0} {$c < 16} {incr c} {
            set i [expr {$c * $runs + $r}]
            lappend fts [expr {$mu + $sigma * [whisp::quantile [expr {($i + 0.5) / $total}]]}]
            set d {}
            foreach mean $means spread $spreads n {0 1 2 3} {
                set j [expr {($i * 37 + 11 * $n + 5) % $total}]
                lappend d [expr {$mean + $spread * [whisp::quantile [expr {($j + 0.5) / $total}]]}]
            }
            lappend drifts $d
        }
        lappend texts [list $fts $drifts]
    }
    return $texts
}

proc put_log {name text} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc put_group {name texts} {
    set paths {}
    set r 0
    foreach t $texts {
        lappend paths [put_log ${name}_$r.log [run_text {*}$t]]
        incr r
    }
    return $paths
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

proc near {v want tolerance} { expr {abs($v - $want) <= $tolerance} }

set worst_third [put_group third [group_texts 4 -0.004 0.020 {0.002 0.0 -0.001 0.0} {0.006 0.003 0.009 0.0045}]]
set worst_first [put_group first [group_texts 4 0.004 0.020 {0.0 0.0 0.0 0.002} {0.009 0.0045 0.003 0.006}]]

# each group fit takes seconds, so each group runs once for the tests that read it
set third_result [run_script {*}$worst_third]
set first_result [run_script {*}$worst_first]

test sigma-d-1 {known group: the enrolment fit, signed} -body {
    lassign $third_result rc out
    list $rc [figure $out fliptilt_cells] [near [figure $out sigma_ft_mv] 20 2] [near [figure $out fliptilt_mean_mv] -4 1.5]
} -result {0 64 1 1}

test sigma-d-2 {known group: mean change and spread at each field condition} -body {
    lassign $third_result rc out
    list [near [figure $out drift_mean_mv_1] 2 1] [near [figure $out drift_spread_mv_1] 6 1.5] \
        [near [figure $out drift_spread_mv_2] 3 1] [near [figure $out drift_mean_mv_3] -1 1] \
        [near [figure $out drift_spread_mv_3] 9 2] [near [figure $out drift_spread_mv_4] 4.5 1.3] \
        [expr {[figure $out drift_spread_upper_mv_2] > [figure $out drift_spread_mv_2]}]
} -result {1 1 1 1 1 1 1}

test sigma-d-3 {the worst condition is the third, by sigma_d over sigma_ft} -body {
    lassign $third_result rc out
    list [figure $out sigma_d_worst_condition] [near [figure $out sigma_d_ratio_worst] [expr {hypot(9, 1) / 20}] 0.1] \
        [expr {[figure $out sigma_d_ratio_worst] == [figure $out sigma_d_ratio_3]}]
} -result {3 1 1}

test sigma-d-4 {the worst condition is the first, mean of the other sign} -body {
    lassign $first_result rc out
    list $rc [figure $out sigma_d_worst_condition] [near [figure $out fliptilt_mean_mv] 4 1.5] \
        [near [figure $out drift_mean_mv_4] 2 1]
} -result {0 1 1 1}

set one [run_text {-0.040 -0.020 -0.010 -0.005 0.002 0.008 0.015 0.025 0.035 -0.025 0.020 -0.015 0.005 -0.001 0.012 0.030} \
    [lrepeat 16 {0.0 0.0 0.0 0.0}]]

test sigma-d-5 {one run: each cell's signed brackets at every condition, the tap step following the supply} -body {
    lassign [run_script [put_log one.log $one]] rc out
    regexp -line {^whisp_cell 0 bracket_mv (.*)$} $out -> c0
    regexp -line {^whisp_cell 6 bracket_mv (.*)$} $out -> c6
    list $rc $c0 $c6
} -result {0 {-inf..-31.29 -inf..-28.16 -inf..-28.16 -inf..-34.42 -inf..-34.42}\
    {13.41..22.35 12.07..20.12 12.07..20.12 14.75..24.59 14.75..24.59}}

test sigma-d-16 {no drift: a spread near zero, bounded above within a tap step} -body {
    lassign [run_script [put_log one_again.log $one]] rc out
    set bound [figure $out sigma_d_bound_mv_2]
    list $rc [expr {[figure $out drift_spread_mv_2] < 0.5}] [expr {$bound > 0.2 && $bound < 4.47}] \
        [expr {abs([figure $out drift_mean_mv_2]) < 2}]
} -result {0 1 1 1}

test sigma-d-6 {an unresolved ramp is counted and left out of the cell's bracket} -body {
    set text [run_text {-0.040 -0.020 -0.010 -0.005 0.002 0.008 0.015 0.025 0.035 -0.025 0.020 -0.015 0.005 -0.001 0.012 0.030} \
        [lrepeat 16 {0.0 0.0 0.0 0.0}] -unresolved {0,3,6 2,5,6}]
    lassign [run_script [put_log unresolved.log $text]] rc out
    regexp -line {^whisp_cell 6 bracket_mv (.*)$} $out -> c6
    list $rc [figure $out unresolved_cells] $c6
} -result {0 2 {4.47..22.35 12.07..20.12 12.07..28.16 14.75..24.59 14.75..24.59}}

test sigma-d-7 {table: groups pooled, worst marked in each} -body {
    lassign [run_script -label typical {*}$worst_third -label fast {*}$worst_first] rc out
    set rows [regexp -all -line -inline {^\| (?:typical|fast) .*$} $out]
    set typical3 [lsearch -inline -regexp $rows {^\| typical .* 1\.32 V -40 C }]
    set fast1 [lsearch -inline -regexp $rows {^\| fast .* 1\.08 V -40 C }]
    set fast3 [lsearch -inline -regexp $rows {^\| fast .* 1\.32 V -40 C }]
    set fast4 [lsearch -inline -regexp $rows {^\| fast .* 1\.32 V 125 C }]
    list $rc [llength $rows] [regexp {over, worst} $typical3] [regexp {worst} $fast1] [regexp {worst} $fast4] \
        [string trim [lindex [split $fast1 |] 2]] [regexp {\| met \|$} $fast3]
} -result {0 8 1 1 0 4 1}

set good [run_text {-0.040 -0.020 -0.010 -0.005 0.002 0.008 0.015 0.025 0.035 -0.025 0.020 -0.015 0.005 -0.001 0.012 0.030} \
    [lrepeat 16 {0.001 -0.001 0.002 0.0}]]

test sigma-d-8 {a garbled number is refused} -body {
    regsub -line {^(whisp_bit 2 3 7 \d) .*$} $good {\1 0.1x3} text
    lindex [run_script [put_log garbled.log $text]] 0
} -result 1

test sigma-d-9 {a missing bit line is refused} -body {
    regsub -line {^whisp_bit 3 1 9 .*\n} $good {} text
    lindex [run_script [put_log missing_bit.log $text]] 0
} -result 1

test sigma-d-10 {a missing ramp line is refused} -body {
    regsub -line {^whisp_ramp 4 8 .*\n} $good {} text
    lindex [run_script [put_log missing_ramp.log $text]] 0
} -result 1

test sigma-d-11 {a bit line printed twice is refused} -body {
    regexp -line {^whisp_bit 1 1 4 .*$} $good line
    lindex [run_script [put_log doubled.log "$good$line\n"]] 0
} -result 1

test sigma-d-12 {a ramp at another temperature, or with no temperature reported, is refused} -body {
    regsub {TEMP = 125.000000} $good {TEMP = 27.000000} text
    regsub {(whisp_start 3 2\n)Doing analysis[^\n]*\n} $good {\1} text2
    list [lindex [run_script [put_log wrong_temp.log $text]] 0] [lindex [run_script [put_log no_temp.log $text2]] 0]
} -result {1 1}

test sigma-d-13 {enrolment away from 1.2 V is refused} -body {
    regsub -all -line {^whisp_ramp 0 (\d) 1.2 } $good {whisp_ramp 0 \1 1.32 } text
    lindex [run_script [put_log wrong_vdd.log $text]] 0
} -result 1

test sigma-d-14 {a tilt against its polarity, or a sweep that differs between conditions, is refused} -body {
    regsub -line {^(whisp_ramp 2 3 \S+ 3 1) (\S+)} $good {\1 -0.012} text
    regsub -line {^(whisp_ramp 4 5 \S+) 5 1 } $good {\1 4 1 } text2
    list [lindex [run_script [put_log sign.log $text]] 0] [lindex [run_script [put_log sweep.log $text2]] 0]
} -result {1 1}

test sigma-d-15 {a missing log, or a label without one, is refused} -body {
    list [lindex [run_script [file join $tmp no_such.log]] 0] [lindex [run_script -label typical] 0]
} -result {1 1}

file delete -force $tmp
cleanupTests
