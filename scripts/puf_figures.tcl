#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

namespace eval puf {
    variable ramps 9
    variable cells 16
    variable field {0 3 4 5 6}
    # supply, temperature, tap and polarity that the deck must have run, ramp by ramp (ramp 0 at the corner's own)
    variable plan {
        1 {1.2 27 3 1} 2 {1.2 27 3 0} 3 {1.08 -40 0 0} 4 {1.08 125 0 0}
        5 {1.32 -40 0 0} 6 {1.32 125 0 0} 7 {1.2 27 7 1} 8 {1.2 27 7 0}
    }
}

# One run's raw results: a dict with ramp(K) {vdd temp tap pol tilt vdda tread early}, bit(K,CELL) and
# spread(K,CELL); an error for anything missing, doubled, unreadable or run at other conditions than the plan.
proc puf_read {path} {
    set text [whisp::read_log $path]
    set ramps $puf::ramps
    set cells $puf::cells

    set temps [whisp::ramp_temps $text 1]
    for {set k 0} {$k < $ramps} {incr k} { lappend want $k }
    if {[dict keys $temps] ne $want} { error "ramps started [dict keys $temps], not $want" }

    set ramp [dict create]
    foreach row [whisp::tagged $text whisp_ramp 8] {
        lassign $row k vdd tap pol tilt vdda tread early
        if {$k < 0 || $k >= $ramps} { error "whisp_ramp out of range: $row" }
        set k [expr {int($k)}]
        if {[dict exists $ramp $k]} { error "whisp_ramp printed twice for ramp $k" }
        if {$vdda <= 0} { error "ramp $k: VDDA at the read is $vdda V" }
        dict set ramp $k [dict create vdd $vdd temp [dict get $temps $k] tap [expr {int($tap)}] \
            pol [expr {int($pol)}] tilt $tilt vdda $vdda tread $tread early [expr {int($early)}]]
    }
    if {[dict size $ramp] != $ramps} { error "expected $ramps whisp_ramp lines, found [dict size $ramp]" }

    dict for {k want} $puf::plan {
        lassign $want vdd temp tap pol
        set r [dict get $ramp $k]
        if {abs([dict get $r vdd] - $vdd) > 1e-3 || abs([dict get $r temp] - $temp) > 1e-6 ||
            [dict get $r tap] != $tap || [dict get $r pol] != $pol} {
            error "ramp $k ran at [dict get $r vdd] V [dict get $r temp] C tap [dict get $r tap] pol [dict get $r pol],\
                not $vdd V $temp C tap $tap pol $pol"
        }
    }
    if {[dict get $ramp 0 tap] != 0} { error "ramp 0 is tilted" }

    # a tilted ramp leans the way of its polarity
    dict for {k r} $ramp {
        if {[dict get $r tap] == 0} { continue }
        set t [dict get $r tilt]
        if {[dict get $r pol] ? $t <= 0 : $t >= 0} {
            error "ramp $k: tilt [dict get $r tilt] V against its polarity [dict get $r pol]"
        }
    }

    set bit [dict create]
    set spread [dict create]
    foreach row [whisp::tagged $text whisp_bit 4] {
        lassign $row k c b s
        if {$k < 0 || $k >= $ramps || $c < 0 || $c >= $cells} { error "whisp_bit out of range: $row" }
        set key [expr {int($k)}],[expr {int($c)}]
        if {[dict exists $bit $key]} { error "whisp_bit printed twice for ramp,cell $key" }
        if {$s < 0} { error "ramp $k cell $c: negative spread $s" }
        dict set bit $key [whisp::bit $b "ramp $k cell $c"]
        dict set spread $key $s
    }
    if {[dict size $bit] != $ramps * $cells} {
        error "expected [expr {$ramps * $cells}] whisp_bit lines, found [dict size $bit]"
    }
    return [dict create ramp $ramp bit $bit spread $spread]
}

proc puf_resolved {run k c} {
    whisp::resolved [dict get $run spread $k,$c] [dict get $run ramp $k vdda]
}

# Cell c resolved in ramps k1 and k2 and decided alike in both: selected by that pair of tilts.
proc puf_agree {run k1 k2 c} {
    expr {[puf_resolved $run $k1 $c] && [puf_resolved $run $k2 $c] &&
        [dict get $run bit $k1,$c] == [dict get $run bit $k2,$c]}
}

# Mask, enrolled value and response of the row's 16 cells, as three lists (cell 0 first); an unresolved cell in an
# enrolment ramp is not selected.
proc puf_row {run} {
    set b [dict get $run bit]
    set mask {}; set enrolled {}; set response {}
    for {set c 0} {$c < $puf::cells} {incr c} {
        set s [puf_agree $run 1 2 $c]
        lappend mask $s
        lappend enrolled [expr {$s ? [dict get $b 1,$c] : 0}]
        lappend response [dict get $b 0,$c]
    }
    return [list $mask $enrolled $response]
}

# Ramps at the enrolment conditions, 1.2 V and 27 C: the tilted ones, and ramp 0 where the corner is that.
proc puf_bracket_ramps {run} {
    set ks {}
    dict for {k r} [dict get $run ramp] {
        if {abs([dict get $r vdd] - 1.2) <= 1e-3 && abs([dict get $r temp] - 27) <= 1e-6} { lappend ks $k }
    }
    return $ks
}

# Everything a run shows: counts, the enrolment and second taps' tilts (magnitudes, volts) and each cell's
# selection, flip and flip-tilt bracket.
proc puf_analyse {run} {
    set cells $puf::cells
    set b [dict get $run bit]
    set unresolved 0
    dict for {key s} [dict get $run spread] {
        lassign [split $key ,] k c
        if {![puf_resolved $run $k $c]} { incr unresolved }
    }
    set ones 0; set counted 0; set selected 0; set second 0; set flips 0
    set table {}
    set brackets {}
    set bracket_ramps [puf_bracket_ramps $run]
    for {set c 0} {$c < $cells} {incr c} {
        if {[puf_resolved $run 0 $c]} {
            incr counted
            incr ones [dict get $b 0,$c]
        }
        set s [puf_agree $run 1 2 $c]
        incr selected $s
        incr second [puf_agree $run 7 8 $c]
        set enrolled [expr {$s ? [dict get $b 1,$c] : 0}]

        # an unresolved evaluation of a selected cell is a flip
        set flipped 0
        if {$s} {
            foreach k $puf::field {
                if {![puf_resolved $run $k $c] || [dict get $b $k,$c] != $enrolled} { set flipped 1 }
            }
        }
        incr flips $flipped

        set points {}
        foreach k $bracket_ramps {
            if {[puf_resolved $run $k $c]} { lappend points [list [dict get $run ramp $k tilt] [dict get $b $k,$c]] }
        }
        set bracket [whisp::bracket $points]
        if {$bracket ne "inconsistent"} { lappend brackets $bracket }
        lappend table [dict create cell $c selected $s enrolled $enrolled flipped $flipped bracket $bracket]
    }
    if {$counted == 0} { error "no cell resolved in the untilted ramp at the corner" }
    return [dict create cells $cells ones $ones counted $counted selected $selected second $second flips $flips \
        unresolved $unresolved table $table brackets $brackets \
        tilt1 [dict get $run ramp 1 tilt] tilt0 [expr {-[dict get $run ramp 2 tilt]}] \
        second1 [dict get $run ramp 7 tilt] second0 [expr {-[dict get $run ramp 8 tilt]}]]
}

# Counts of brackets closed on both sides, open on one (beyond the largest tap) and inconsistent.
proc puf_bracket_counts {table} {
    set closed 0; set open 0; set inconsistent 0
    foreach row $table {
        set bracket [dict get $row bracket]
        if {$bracket eq "inconsistent"} { incr inconsistent; continue }
        if {[whisp::open_bracket $bracket]} { incr open } else { incr closed }
    }
    return [list $closed $open $inconsistent]
}

proc puf_mv {v} {
    if {$v in {-inf inf}} { return $v }
    format %.2f [expr {1000 * $v}]
}

# The fit's figures, or a line saying why the brackets do not determine it; T is the enrolment tap's tilt.
proc puf_put_fit {fit tap} {
    if {[dict exists $fit reason]} {
        puts "fliptilt_fit: not determined by these cells, [dict get $fit reason]"
        return
    }
    set sigma [dict get $fit sigma]
    whisp::put fliptilt_mean_mv [expr {1000 * [dict get $fit mu]}]
    whisp::put sigma_ft_mv [expr {1000 * $sigma}]
    whisp::put tap_over_sigma_ft [expr {$tap / $sigma}]
}

proc puf_figures {path} {
    set a [puf_analyse [puf_read $path]]
    set cells [dict get $a cells]
    foreach row [dict get $a table] {
        set bracket [dict get $row bracket]
        set text [expr {$bracket eq "inconsistent" ? "inconsistent" : [lmap v $bracket { puf_mv $v }]}]
        puts [format "whisp_cell %d selected %d enrolled %d flipped %d bracket_mv %s" [dict get $row cell] \
            [dict get $row selected] [dict get $row enrolled] [dict get $row flipped] $text]
    }
    lassign [puf_bracket_counts [dict get $a table]] closed open inconsistent
    set tap [expr {([dict get $a tilt1] + [dict get $a tilt0]) / 2.0}]
    whisp::put ones_pct [expr {100.0 * [dict get $a ones] / [dict get $a counted]}]
    whisp::put selected_pct [expr {100.0 * [dict get $a selected] / $cells}]
    whisp::put selected_second_tap_pct [expr {100.0 * [dict get $a second] / $cells}]
    whisp::put array_flips [expr {16 * [dict get $a flips]}]
    whisp::put unresolved_cells [dict get $a unresolved]
    whisp::put tilt_mv [expr {1000 * [dict get $a tilt1]}]
    whisp::put tilt0_mv [expr {1000 * [dict get $a tilt0]}]
    whisp::put second_tilt_mv [expr {1000 * [dict get $a second1]}]
    whisp::put second_tilt0_mv [expr {1000 * [dict get $a second0]}]
    whisp::put bracketed_cells $closed
    whisp::put censored_cells $open
    whisp::put inconsistent_cells $inconsistent
    puf_put_fit [whisp::fit_brackets [dict get $a brackets]] $tap
}

if {[info script] eq $::argv0} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) run.log]}]
    if {[catch {puf_figures $path} msg]} {
        puts stderr "puf_figures: $msg"
        exit 1
    }
}
