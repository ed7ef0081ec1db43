#!/usr/bin/env tclsh
# usage: tclsh scripts/function_figures.tcl [-log LOG]   (default log: $SIGNOFF_DIR/run.log)
source [file join [file dirname [info script]] whisp_log.tcl]

# lines keyed by their first nkey fields joined by commas; each key once
proc function_lines {text tag nfields nkey} {
    set lines [dict create]
    foreach row [whisp::tagged $text $tag $nfields] {
        set key [join [lmap v [lrange $row 0 [expr {$nkey - 1}]] { expr {int($v)} }] ,]
        if {[dict exists $lines $key]} { error "$tag printed twice for $key" }
        dict set lines $key [lrange $row $nkey end]
    }
    return $lines
}

proc function_figures {path} {
    set text [whisp::read_log $path]
    set vsup [whisp::figure $text vsup]
    if {![regexp -line {^Doing analysis at TEMP = (\S+)} $text -> temp]} { error "no analysis temperature in the log" }
    set tap [expr {int([whisp::figure $text enrol_tap])}]
    set last [expr {int([whisp::figure $text last_row])}]
    if {$tap < 1 || $tap > 7} { error "enrolment tap $tap is not a tilted tap" }
    if {$last < 0 || $last > 15} { error "last row $last out of range" }
    set fall [function_lines $text whisp_fall 5 2]
    set node [function_lines $text whisp_node 5 3]
    set valid [function_lines $text whisp_valid 4 3]
    set port [function_lines $text whisp_port 5 4]

    # pass 0 toward 1, pass 1 toward 0, both at the enrolment tap; pass 2 untilted
    set spread_min Inf
    foreach pass {0 1 2} want_tap [list $tap $tap 0] want_pol {1 0 0} {
        for {set r 0} {$r <= $last} {incr r} {
            if {![dict exists $fall $pass,$r]} { error "no wordline fall for pass $pass row $r" }
            lassign [dict get $fall $pass,$r] row got_tap got_pol
            if {$row != $r || $got_tap != $want_tap || $got_pol != $want_pol} {
                error "pass $pass row $r: the wordline fell on row $row, tap $got_tap, polarity $got_pol"
            }
            for {set c 0} {$c < 16} {incr c} {
                if {![dict exists $node $pass,$r,$c]} { error "no whisp_node line for pass $pass row $r column $c" }
                lassign [dict get $node $pass,$r,$c] b s
                set bit($pass,$r,$c) [whisp::bit $b "node $pass,$r,$c"]
                set resolved($pass,$r,$c) [expr {$s >= $vsup / 2}]
                if {$s < $spread_min} { set spread_min $s }
            }
        }
    }

    set selected 0
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c < 16} {incr c} { incr selected [expr {$bit(0,$r,$c) == $bit(1,$r,$c)}] }
    }

    # each port read against the node pairs it stands for: the toward-1 response, mask and enrolled values after the
    # enrolment (read 1, selects 0, 1, 2) and the response after the evaluation (read 2, select 0)
    set wrong 0
    foreach {read sel} {1 0 1 1 1 2 2 0} {
        for {set r 0} {$r <= $last} {incr r} {
            if {![dict exists $valid $read,$sel,$r]} { error "no whisp_valid line for read $read select $sel row $r" }
            if {![whisp::bit [dict get $valid $read,$sel,$r] "read $read select $sel row $r valid"]} {
                puts "whisp_wrong read $read select $sel row $r not valid at the port"
                incr wrong 16
                continue
            }
            for {set c 0} {$c < 16} {incr c} {
                if {![dict exists $port $read,$sel,$r,$c]} {
                    error "no whisp_port line for read $read select $sel row $r column $c"
                }
                set got [whisp::bit [dict get $port $read,$sel,$r,$c] "port $read,$sel,$r,$c"]
                set mask [expr {$bit(0,$r,$c) == $bit(1,$r,$c)}]
                switch -- $read,$sel {
                    1,0 { set want $bit(0,$r,$c); set passes 0 }
                    1,1 { set want $mask; set passes {0 1} }
                    1,2 { set want [expr {$bit(0,$r,$c) && $mask}]; set passes {0 1} }
                    2,0 { set want $bit(2,$r,$c); set passes 2 }
                }
                set open [lmap p $passes { if {$resolved($p,$r,$c)} continue; set p }]
                if {[llength $open]} {
                    incr wrong
                    puts "whisp_wrong read $read select $sel row $r column $c unresolved at the wordline fall of pass [join $open { and }]"
                } elseif {$got != $want} {
                    incr wrong
                    puts "whisp_wrong read $read select $sel row $r column $c read $got cells give $want"
                }
            }
        }
    }

    # every operation must end cleanly, the test with its own count
    foreach operation {enrol eval} {
        if {![whisp::bit [whisp::figure $text ${operation}_done] ${operation}_done] ||
            [whisp::bit [whisp::figure $text ${operation}_error] ${operation}_error]} {
            puts "whisp_wrong the $operation operation did not end cleanly"
            incr wrong 16
        }
    }
    incr wrong [whisp::test_wrong $text]

    whisp::put wrong_bits $wrong
    whisp::put node_spread_min_v $spread_min
    whisp::put selected_cells $selected
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    puts [format "function: schematic, corner %s, %.3g V, %.4g C, from %s" $corner $vsup $temp $path]
}

if {[info script] eq $::argv0} {
    set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] run.log]
    foreach {k v} $argv {
        switch -- $k {
            -log { set path $v }
            default { puts stderr "function_figures: unknown option $k"; exit 1 }
        }
    }
    if {[catch {function_figures $path} msg]} {
        puts stderr "function_figures: $msg"
        exit 1
    }
}
