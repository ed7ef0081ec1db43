# Tests of scripts/puf_pool.tcl on folders of logs that the tests write.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts puf_pool.tcl]
source [file join $root scripts whisp_log.tcl]
source [file join $root tests cases puf_cases.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] puf_pool_test_[pid]]
file mkdir $tmp

proc normal_quantile {p} {
    set lo -10.0; set hi 10.0
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        if {[whisp::upper_tail $m] > 1.0 - $p} { set lo $m } else { set hi $m }
    }
    return $lo
}

# An array of 16 samples whose 256 flip tilts are the quantiles of a normal (mu, sigma), dealt out in turn, under
# FOLDER/spec/puf/CORNER_sample_N.
proc write_array {folder corner mu sigma {spoil {}}} {
    for {set s 1} {$s <= 16} {incr s} {
        set fts {}
        for {set c 0} {$c < 16} {incr c} {
            lappend fts [expr {$mu + $sigma * [normal_quantile [expr {($c * 16 + $s - 0.5) / 256.0}]]}]
        }
        set dir [file join $folder spec puf ${corner}_sample_$s]
        file mkdir $dir
        set text [puf_case_text $fts]
        if {$s == 5 && $spoil ne ""} { set text [string map $spoil $text] }
        set f [open [file join $dir run.log] w]
        puts -nonewline $f $text
        close $f
    }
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

set array [file join $tmp array]
write_array $array typical -0.006 0.026
write_array $array fast 0.004 0.013

test puf-pool-1 {pooled fit of a known array: mean and spread} -body {
    lassign [run_script $array] rc out
    list $rc [figure $out samples] [figure $out cells] [expr {abs([figure $out fliptilt_mean_mv] + 6) < 1.5}] \
        [expr {abs([figure $out sigma_ft_mv] - 26) < 1.3}] [expr {abs([figure $out tap_over_sigma_ft] - 13.41 / 26) < 0.03}]
} -result {0 16 256 1 1 1}

test puf-pool-2 {pooled selected fractions at both taps, and the fit's own} -body {
    lassign [run_script $array typical] rc out
    set sel [figure $out selected_pct]
    set sel2 [figure $out selected_second_tap_pct]
    list $rc [expr {abs($sel - 61.5) < 2}] [expr {abs($sel2 - 24.1) < 2}] \
        [expr {abs([figure $out fit_selected_pct] - $sel) < 2}] [expr {abs([figure $out fit_selected_second_tap_pct] - $sel2) < 2}]
} -result {0 1 1 1 1}

test puf-pool-3 {the corner named is the one pooled} -body {
    lassign [run_script $array fast] rc out
    list $rc [expr {abs([figure $out fliptilt_mean_mv] - 4) < 1}] [expr {abs([figure $out sigma_ft_mv] - 13) < 0.7}]
} -result {0 1 1}

test puf-pool-4 {the sample folders directly under the folder given} -body {
    lassign [run_script [file join $array spec puf]] rc out
    list $rc [figure $out samples]
} -result {0 16}

test puf-pool-5 {a garbled sample fails the pool} -body {
    set spoiled [file join $tmp spoiled]
    write_array $spoiled typical -0.006 0.026 {"whisp_bit 4 3 " "whisp_bit 4 3x"}
    lindex [run_script $spoiled] 0
} -result 1

test puf-pool-6 {no folder, or no sample of the corner, fails} -body {
    list [lindex [run_script [file join $tmp no_such]] 0] [lindex [run_script $array slow] 0]
} -result {1 1}

file delete -force $tmp
cleanupTests
