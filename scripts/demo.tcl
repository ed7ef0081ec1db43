#!/usr/bin/env tclsh
# usage: tclsh scripts/demo.tcl FOLDER   (typical_sample_1 to _16 of the puf bench)
source [file join [file dirname [info script]] puf_figures.tcl]

proc hex16 {bits} {
    set v 0
    set i 0
    foreach b $bits { set v [expr {$v | ($b << $i)}]; incr i }
    return [format %04X $v]
}

proc demo {folder} {
    set sel 0; set ones 0
    set lines {}
    for {set s 1} {$s <= 16} {incr s} {
        set log [file join $folder typical_sample_$s run.log]
        lassign [puf_row [puf_read $log]] mask enrolled response
        foreach m $mask { incr sel $m }
        foreach b $response { incr ones $b }
        lappend lines [format "row %2d  response %s  mask %s  enrolled %s" [expr {$s - 1}] [hex16 $response] [hex16 $mask] [hex16 $enrolled]]
    }
    puts "WHISP at typical (schematic; puf bench, 16 fixed-seed row samples; bit k of each word is column k)"
    puts [join $lines \n]
    puts [format "selected %d of 256 (%.1f%%), ones in the response %d of 256 (%.1f%%)" $sel [expr {100.0 * $sel / 256}] $ones [expr {100.0 * $ones / 256}]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh scripts/demo.tcl FOLDER"; exit 1 }
    if {[catch {demo [lindex $argv 0]} msg]} { puts stderr "demo: $msg"; exit 1 }
}
