#!/usr/bin/env tclsh
# usage: tclsh scripts/macro_figures.tcl [-pass P] [-rows LIST] [-log LOG]   (default log: $SIGNOFF_DIR/run.log)
source [file join [file dirname [info script]] whisp_log.tcl]

proc macro_figures {path {pass untilted} {rows {}}} {
    if {$rows eq ""} { for {set r 0} {$r < 16} {incr r} { lappend rows $r } }
    set text [whisp::read_log $path]
    array set node {}
    array set spread {}
    set spread_min Inf
    foreach row [whisp::tagged $text whisp_node 4] {
        lassign $row r c b s
        set key [expr {int($r)}],[expr {int($c)}]
        if {$r < 0 || $r > 15 || $c < 0 || $c > 15} { error "whisp_node out of range: $row" }
        set node($key) [whisp::bit $b "node $key"]
        set spread($key) $s
        if {$s < $spread_min} { set spread_min $s }
    }
    foreach r $rows {
        for {set c 0} {$c < 16} {incr c} {
            if {![info exists node($r,$c)]} { error "no whisp_node line for row $r column $c" }
        }
    }
    array set read {}
    foreach line [split $text \n] {
        if {![string match WHISP_PASS* [string trim $line]]} { continue }
        if {![regexp {^\s*WHISP_PASS pass=(\w+) row=(\d+) bits=([0-9a-fA-FxXzZ]{4})\M} $line -> p r hex]} {
            error "malformed line: '$line'"
        }
        if {$p ne $pass} { continue }
        if {[info exists read($r)]} { error "row $r of pass $pass read twice" }
        set read($r) $hex
    }
    set vsup [whisp::figure $text vsup]
    set wrong 0
    set nread 0
    foreach r $rows {
        if {![info exists read($r)]} { incr wrong 16; continue }
        incr nread
        set hex $read($r)
        if {![string is xdigit -strict $hex]} { incr wrong 16; continue }
        scan $hex %x v
        for {set c 0} {$c < 16} {incr c} {
            if {$spread($r,$c) < $vsup / 2} {
                incr wrong
                puts "whisp_wrong row $r column $c unresolved at the read, $spread($r,$c) V apart"
            } elseif {(($v >> $c) & 1) != $node($r,$c)} {
                incr wrong
                puts "whisp_wrong row $r column $c read [expr {($v >> $c) & 1}] cell $node($r,$c)"
            }
        }
    }
    if {[regexp -line {^\s*WHISP_TEST_FAIL n=(\d+)} $text -> n]} {
        incr wrong $n
    } elseif {![regexp -line {^\s*WHISP_TEST_PASS\s*$} $text]} {
        puts "whisp_wrong the pattern test never ended"
        incr wrong 16
    }
    foreach {all op err} [regexp -all -inline -line {^\s*WHISP_DONE op=(\w+) error=(\d)} $text] {
        if {$err} { puts "whisp_wrong operation $op ended in error" }
    }
    whisp::put wrong_bits $wrong
    whisp::put rows_read $nread
    whisp::put node_spread_min_v $spread_min
}

if {[info script] eq $::argv0} {
    set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] run.log]
    set pass untilted
    set rows {}
    foreach {k v} $argv {
        switch -- $k {
            -pass { set pass $v }
            -rows { set rows $v }
            -log  { set path $v }
            default { puts stderr "macro_figures: unknown option $k"; exit 1 }
        }
    }
    if {[catch {macro_figures $path $pass $rows} msg]} {
        puts stderr "macro_figures: $msg"
        exit 1
    }
}
