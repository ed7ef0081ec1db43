#!/usr/bin/env tclsh
# usage: tclsh scripts/macro_figures.tcl [-rows LIST] [-log LOG]   (default log: $SIGNOFF_DIR/run.log)
source [file join [file dirname [info script]] whisp_log.tcl]

# per-cell lines: a dict of key r,c -> the line's remaining fields
proc macro_cells {text tag nfields} {
    set cells [dict create]
    foreach row [whisp::tagged $text $tag $nfields] {
        set r [lindex $row 0]
        set c [lindex $row 1]
        if {$r < 0 || $r > 15 || $c < 0 || $c > 15} { error "$tag out of range: $row" }
        set key [expr {int($r)}],[expr {int($c)}]
        if {[dict exists $cells $key]} { error "$tag printed twice for row,column $key" }
        dict set cells $key [lrange $row 2 end]
    }
    return $cells
}

proc macro_figures {path {rows {}}} {
    if {$rows eq ""} { for {set r 0} {$r < 16} {incr r} { lappend rows $r } }
    set text [whisp::read_log $path]
    set node [macro_cells $text whisp_node 4]
    set resp [macro_cells $text whisp_resp 3]
    set valid [dict create]
    foreach row [whisp::tagged $text whisp_valid 2] {
        lassign $row r v
        dict set valid [expr {int($r)}] [whisp::bit $v "row $r valid"]
    }
    set vsup [whisp::figure $text vsup]

    # every cell must have its node pair and its read bit
    set spread_min Inf
    foreach r $rows {
        if {![dict exists $valid $r]} { error "no whisp_valid line for row $r" }
        for {set c 0} {$c < 16} {incr c} {
            foreach {tag d} [list whisp_node $node whisp_resp $resp] {
                if {![dict exists $d $r,$c]} { error "no $tag line for row $r column $c" }
            }
            set s [lindex [dict get $node $r,$c] 1]
            if {$s < $spread_min} { set spread_min $s }
        }
    }

    set wrong 0
    set nread 0
    foreach r $rows {
        if {![dict get $valid $r]} {
            puts "whisp_wrong row $r no valid response at the host port"
            incr wrong 16
            continue
        }
        incr nread
        for {set c 0} {$c < 16} {incr c} {
            lassign [dict get $node $r,$c] cell spread
            set cell [whisp::bit $cell "node $r,$c"]
            set bit [whisp::bit [dict get $resp $r,$c] "response $r,$c"]
            if {$spread < $vsup / 2} {
                incr wrong
                puts "whisp_wrong row $r column $c unresolved at the read, $spread V apart"
            } elseif {$bit != $cell} {
                incr wrong
                puts "whisp_wrong row $r column $c read $bit cell $cell"
            }
        }
    }

    # the evaluation must end cleanly before the test, the test with its own count
    if {![whisp::bit [whisp::figure $text eval_done] eval_done] || [whisp::bit [whisp::figure $text eval_error] eval_error]} {
        puts "whisp_wrong the evaluation did not end cleanly before the test"
        incr wrong 16
    }
    incr wrong [whisp::test_wrong $text]

    whisp::put wrong_bits $wrong
    whisp::put rows_read $nread
    whisp::put node_spread_min_v $spread_min
}

if {[info script] eq $::argv0} {
    set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] run.log]
    set rows {}
    foreach {k v} $argv {
        switch -- $k {
            -rows { set rows $v }
            -log  { set path $v }
            default { puts stderr "macro_figures: unknown option $k"; exit 1 }
        }
    }
    if {[catch {macro_figures $path $rows} msg]} {
        puts stderr "macro_figures: $msg"
        exit 1
    }
}
