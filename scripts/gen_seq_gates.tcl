#!/usr/bin/env tclsh
# usage: tclsh scripts/gen_seq_gates.tcl build/whisp_seq.blif > build/whisp_seq_gates.spice

# gate delays: a sg13g2 gate's order, so every cascade settles well inside a 20 ns cycle
set delays {gate 20p dff 100p}

proc port_node {name} {
    return [string map {[ "" ] ""} $name]
}

# the node of a net, numbered on first use; ports keep their names
proc net {name} {
    upvar 1 node node seq seq
    if {![dict exists $node $name]} { dict set node $name n[incr seq] }
    return [dict get $node $name]
}

proc read_blif {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    set pending ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "#"} { continue }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        lappend lines "$pending$line"
        set pending ""
    }
    return $lines
}

# one XSPICE instance per cell; ~ inverts an input
set cells {
    $_NOT_    {d_inverter A}
    $_AND_    {d_and A B}
    $_NAND_   {d_nand A B}
    $_OR_     {d_or A B}
    $_NOR_    {d_nor A B}
    $_XOR_    {d_xor A B}
    $_XNOR_   {d_xnor A B}
    $_ANDNOT_ {d_and A ~B}
    $_ORNOT_  {d_or A ~B}
}

proc generate {path} {
    global cells delays
    set lines [read_blif $path]
    set inputs {}; set outputs {}
    set node [dict create]
    set seq 0
    set body {}
    set consts {}

    foreach line $lines {
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            .inputs  { foreach p [lrange $f 1 end] { lappend inputs $p; dict set node $p [port_node $p] } }
            .outputs { foreach p [lrange $f 1 end] { lappend outputs $p; dict set node $p [port_node $p] } }
        }
    }
    if {![llength $inputs] || ![llength $outputs]} { error "$path: no .inputs or .outputs" }

    set i 0
    set n [llength $lines]
    while {$i < $n} {
        set f [regexp -all -inline {\S+} [lindex $lines $i]]
        incr i
        switch -- [lindex $f 0] {
            .subckt {
                set type [lindex $f 1]
                set pins [dict create]
                foreach a [lrange $f 2 end] {
                    if {![regexp {^([A-Z]+)=(.+)$} $a -> pin netname]} { error "$path: unreadable pin '$a'" }
                    dict set pins $pin [net $netname]
                }
                if {[dict exists $cells $type]} {
                    set spec [dict get $cells $type]
                    set model [lindex $spec 0]
                    set ins {}
                    foreach p [lrange $spec 1 end] {
                        set inv [expr {[string index $p 0] eq "~" ? "~" : ""}]
                        lappend ins $inv[dict get $pins [string trimleft $p ~]]
                    }
                    if {[llength $ins] == 1} {
                        lappend body "a[incr seq] [lindex $ins 0] [dict get $pins Y] seq_$model"
                    } else {
                        lappend body "a[incr seq] \[[join $ins]\] [dict get $pins Y] seq_$model"
                    }
                } elseif {$type in {$_DFF_PN0_ $_DFF_PN1_ $_DFF_P_}} {
                    set set null; set reset null
                    if {$type eq {$_DFF_PN0_}} { set reset ~[dict get $pins R] }
                    if {$type eq {$_DFF_PN1_}} { set set ~[dict get $pins R] }
                    lappend body "a[incr seq] [dict get $pins D] [dict get $pins C] $set $reset [dict get $pins Q] null seq_d_dff"
                } else {
                    error "$path: cell type $type has no XSPICE model here"
                }
            }
            .names {
                set args [lrange $f 1 end]
                set rows {}
                while {$i < $n && [string index [lindex $lines $i] 0] ni {. ""}} {
                    lappend rows [string trim [lindex $lines $i]]
                    incr i
                }
                if {[llength $args] == 1 && $rows in {{} {1}}} {
                    dict set consts [lindex $args 0] [expr {$rows eq {1}}]
                } elseif {![llength $rows]} {
                    dict set consts [lindex $args end] 0
                } elseif {[llength $args] == 2 && $rows in {{{1 1}} {{0 1}}}} {
                    set model [expr {$rows eq {{1 1}} ? "d_buffer" : "d_inverter"}]
                    lappend body "a[incr seq] [net [lindex $args 0]] [net [lindex $args 1]] seq_$model"
                } else {
                    error "$path: .names [join $args] is not a buffer, inverter or constant"
                }
            }
            .model - .inputs - .outputs - .end - "" { }
            default { error "$path: unread line '[lindex $lines [expr {$i - 1}]]'" }
        }
    }

    # constants that some cell reads
    dict for {name value} $consts {
        if {![dict exists $node $name]} { continue }
        set model [expr {$value ? "d_pullup" : "d_pulldown"}]
        lappend body "a[incr seq] [dict get $node $name] seq_$model"
    }

    set ports {}
    foreach p [concat $inputs $outputs] { lappend ports [port_node $p] }
    puts "* generated by scripts/gen_seq_gates.tcl from yosys's netlist of rtl/whisp_seq.sv; do not edit"
    puts ".subckt whisp_seq_gates [join $ports]"
    puts [join $body \n]
    set g [dict get $delays gate]
    foreach m {d_inverter d_buffer d_and d_nand d_or d_nor d_xor d_xnor} {
        puts ".model seq_$m ${m}(rise_delay=$g fall_delay=$g input_load=0)"
    }
    set d [dict get $delays dff]
    puts ".model seq_d_dff d_dff(clk_delay=$d set_delay=$d reset_delay=$d ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)"
    puts ".model seq_d_pullup d_pullup(load=0)"
    puts ".model seq_d_pulldown d_pulldown(load=0)"
    puts ".ends whisp_seq_gates"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: gen_seq_gates.tcl NETLIST.blif"; exit 1 }
    if {[catch {generate [lindex $argv 0]} msg]} {
        puts stderr "gen_seq_gates: $msg"
        exit 1
    }
}
