#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

proc iref_off_figures {path} {
    set text [whisp::read_log $path]
    set done [regexp -all -inline -line {^\s*WHISP_DONE op=(\w+) error=(\d)} $text]
    if {[llength $done] != 3} { error "expected one WHISP_DONE line, found [expr {[llength $done] / 3}]" }
    set code 0
    if {[regexp -line {^\s*WHISP_ERROR code=(\d+)} $text -> c]} { set code $c }
    if {[lindex $done 2] != ($code != 0)} { error "WHISP_DONE error=[lindex $done 2] disagrees with error code $code" }
    set mask [llength [regexp -all -inline -line {^\s*WHISP_MASK } $text]]
    incr mask [llength [regexp -all -inline -line {^\s*WHISP_ENROLLED } $text]]
    whisp::put error_code $code
    whisp::put mask_rows $mask
}

if {[info script] eq $::argv0} {
    set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] run.log]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-log"} { set path [lindex $argv 1] }
    if {[catch {iref_off_figures $path} msg]} {
        puts stderr "iref_off_figures: $msg"
        exit 1
    }
}
