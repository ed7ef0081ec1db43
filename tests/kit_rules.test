package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts kit_rules.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kit_rules_test_[pid]]
file mkdir $tmp

# layouts
set generated [catch {exec $::env(PYTHON_EXE) [file join $root tests cases kit_rules_cases.py] $tmp 2>@1} message]
set channel [open [file join $tmp garbled.gds] w]
puts $channel "HEADER 600 BGNLIB top"
close $channel
set channel [open [file join $tmp spacing_pass.gds] rb]
set bytes [read $channel]
close $channel
set channel [open [file join $tmp truncated.gds] wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel

proc run {args} {
    global script tmp
    set words {}
    foreach word $args { lappend words [regsub {^(\w+)\.gds$} $word [file join $tmp \\1.gds]] }
    set status [catch {exec [info nameofexecutable] $script {*}$words} output options]
    set rc 0
    if {$status} {
        set code [dict get $options -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $rc $output]
}

# the figure and verdict of the line that starts with HEAD
proc result {output head} {
    foreach line [split $output \n] {
        if {[string first $head $line] == 0} {
            if {[regexp {(\d+\.\d+) um(?: near \(([-0-9.]+), ([-0-9.]+)\))?  (?:limit|required) [0-9.]+ um  (pass|fail)$} \
                    $line -> figure x y verdict]} {
                return [list $figure $verdict]
            }
            if {[regexp {no wide line .* pass$} $line]} { return none }
            return [list unparsed $line]
        }
    }
    return missing
}

proc passes {output} {
    regexp -line {^kit rules: pass|  pass$} $output
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

test kit-rules-1 {case layouts written from the kit deck's layer numbers} -body {
    list $generated [file exists [file join $tmp lu_pass.gds]]
} -result {0 1}

test kit-rules-2 {LU.b tie 19 um off along a 3-4-5 diagonal passes, upper bound within 5 nm} -body {
    lassign [run -rule lu_b lu_pass.gds top] rc output
    lassign [result $output LU.b] distance verdict
    list $rc [near $distance 19.0 0.005] $verdict
} -result {0 1 pass}

test kit-rules-3 {LU.b tie 21 um off fails though a bare pSD Activ and a tie in NWell lie near} -body {
    lassign [run -rule lu_b lu_fail.gds top] rc output
    regexp {near \(([-0-9.]+), ([-0-9.]+)\)} $output -> x y
    lassign [result $output LU.b] distance verdict
    list $rc [near $distance 21.0 0.005] $verdict [near $x 40 0.01] [near $y 0.5 0.01] \
        [string match "*kit rules: fail (1 of 1 checks)*" $output]
} -result {1 1 fail 1 1 1}

test kit-rules-4 {LU.b N+ with only an uncontacted pSD Activ beside it fails} -body {
    lassign [run -rule lu_b lu_notie.gds top] rc output
    list $rc [string match "*no substrate tie*fail*" $output]
} -result {1 1}

test kit-rules-5 {spacing all below a wide line known, short run, 0.39 um line and narrow pair ignored} -body {
    lassign [run -rule spacing spacing_pass.gds top] rc output
    list $rc [result $output "Metal1  space beside width > 0.3 "] [result $output "Metal2  space beside width > 0.39 "] \
        [result $output "Metal3  space beside width > 0.39 "] [result $output "Metal3  space beside width > 10 "] \
        [result $output "TopMetal2 "] [result $output "Metal4  space beside width > 0.39 "]
} -result {0 {0.230 pass} {0.250 pass} {0.500 pass} {0.620 pass} {5.200 pass} none}

test kit-rules-6 {Metal2 wide line 0.23 um from a neighbour fails, on either side} -body {
    set results {}
    foreach name {spacing_m2_left spacing_m2_right} {
        lassign [run -rule spacing $name.gds top] rc output
        lappend results $rc [result $output "Metal2  space beside width > 0.39 "]
    }
    set results
} -result {1 {0.230 fail} 1 {0.230 fail}}

test kit-rules-7 {Metal1 at 0.21 um fails, Metal3 to 5 at 0.23 um fail} -body {
    lassign [run -rule spacing spacing_m1_fail.gds top] rc1 output1
    lassign [run -rule spacing spacing_upper_fail.gds top] rc output
    set results [list $rc1 [result $output1 "Metal1  space beside width > 0.3 "] $rc]
    foreach metal {Metal3 Metal4 Metal5} { lappend results [result $output "$metal  space beside width > 0.39 "] }
    set results
} -result {1 {0.210 fail} 1 {0.230 fail} {0.230 fail} {0.230 fail}}

test kit-rules-8 {12 um Metal3 at 0.55 um fails only the 10 um rule, TopMetal2 at 4.8 um fails} -body {
    lassign [run -rule spacing spacing_m3_broad_fail.gds top] rc3 output3
    lassign [run -rule spacing spacing_tm2_fail.gds top] rct outputt
    list $rc3 [result $output3 "Metal3  space beside width > 0.39 "] [result $output3 "Metal3  space beside width > 10 "] \
        $rct [result $outputt "TopMetal2 "]
} -result {1 {0.550 pass} {0.550 fail} 1 {4.800 fail}}

test kit-rules-9 {both rules together, a LU.b failure fails the run} -body {
    lassign [run lu_fail.gds top] rc output
    list $rc [string match "*kit rules: fail (1 of 12 checks)*" $output]
} -result {1 1}

test kit-rules-10 {unreadable or empty input fails without a pass} -body {
    set results {}
    foreach arguments {
        {nofile.gds top} {garbled.gds top} {truncated.gds top} {lu_pass.gds whisp_array} {empty.gds top}
        {wrong_layers.gds top} {metal_only.gds top} {-rule lu_b spacing_pass.gds top} {-rule nokit lu_pass.gds top}
        {lu_pass.gds}
    } {
        lassign [run {*}$arguments] rc output
        lappend results [expr {$rc == 2 && ![passes $output]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test kit-rules-11 {a missing geometry engine fails} -body {
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [file join $tmp no_python]
    lassign [run lu_pass.gds top] rc output
    set ::env(PYTHON_EXE) $saved
    list $rc [passes $output]
} -result {2 0}

file delete -force $tmp
cleanupTests
