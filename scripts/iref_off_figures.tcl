#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

proc iref_off_figures {path} {
    set text [whisp::read_log $path]
    if {![whisp::bit [whisp::figure $text done_flag] done_flag]} { error "the enrolment never ended" }
    set flag [whisp::bit [whisp::figure $text error_flag] error_flag]
    set code [whisp::figure $text error_code_read]
    if {$flag != ($code != 0)} { error "error flag $flag disagrees with error code $code" }

    # every row of the mask (select 1) and of the enrolled values (select 2) must be read
    set seen [dict create]
    set rows 0
    foreach row [whisp::tagged $text whisp_hostread 3] {
        lassign $row sel r valid
        if {$sel ni {1 2} || $r < 0 || $r > 15} { error "whisp_hostread out of range: $row" }
        set key [expr {int($sel)}],[expr {int($r)}]
        if {[dict exists $seen $key]} { error "whisp_hostread printed twice for $key" }
        dict set seen $key 1
        incr rows [whisp::bit $valid "select $sel row $r"]
    }
    if {[dict size $seen] != 32} { error "expected 32 whisp_hostread lines, found [dict size $seen]" }
    whisp::put error_code $code
    whisp::put mask_rows $rows
}

if {[info script] eq $::argv0} {
    set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] run.log]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-log"} { set path [lindex $argv 1] }
    if {[catch {iref_off_figures $path} msg]} {
        puts stderr "iref_off_figures: $msg"
        exit 1
    }
}
