#!/usr/bin/env tclsh
source [file join [file dirname [info script]] whisp_log.tcl]

namespace eval sigd {
    variable cells 16
    variable budget 0.35
    # supply and temperature of condition 0 (enrolment) and the four field conditions
    variable conditions {{1.2 27} {1.08 -40} {1.08 125} {1.32 -40} {1.32 125}}
    # points a cell's enrolment bracket is split into for the drift fit
    variable grid 16
}

# One run: ramp(N,K) {vdd temp tap pol tilt vdda}, bit(N,K,CELL), spread(N,K,CELL) and the sweep (the tap and
# polarity of each ramp K, alike at every condition N); an error for anything missing, doubled, unreadable or run
# at other conditions than condition N's.
proc sigd::read_run {path} {
    variable cells
    variable conditions
    set nconditions [llength $conditions]
    set text [whisp::read_log $path]

    set temps [whisp::ramp_temps $text 2]
    set order [dict keys $temps]

    set ramp [dict create]
    foreach row [whisp::tagged $text whisp_ramp 9] {
        lassign $row n k vdd tap pol tilt vdda tread early
        if {$n < 0 || $n >= $nconditions || $k < 0} { error "whisp_ramp out of range: $row" }
        set key [expr {int($n)}],[expr {int($k)}]
        if {[dict exists $ramp $key]} { error "whisp_ramp printed twice for condition,ramp $key" }
        if {![dict exists $temps $key]} { error "ramp $key printed without its start line" }
        if {$vdda <= 0} { error "ramp $key: VDDA at the read is $vdda V" }
        set tap [expr {int($tap)}]
        set pol [expr {int($pol)}]
        if {$tap > 0 && ($pol ? $tilt <= 0 : $tilt >= 0)} { error "ramp $key: tilt $tilt V against its polarity $pol" }
        lassign [lindex $conditions [expr {int($n)}]] want_vdd want_temp
        set temp [dict get $temps $key]
        if {abs($vdd - $want_vdd) > 1e-3 || abs($temp - $want_temp) > 1e-6} {
            error "ramp $key ran at $vdd V $temp C, not $want_vdd V $want_temp C"
        }
        dict set ramp $key [dict create vdd $vdd temp $temp tap $tap pol $pol tilt $tilt vdda $vdda]
    }
    if {[dict size $ramp] != [llength $order]} {
        error "[llength $order] ramps started and [dict size $ramp] whisp_ramp lines printed"
    }

    # the same sweep at every condition
    set sweep {}
    for {set k 0} {[dict exists $ramp 0,$k]} {incr k} {
        lappend sweep [list [dict get $ramp 0,$k tap] [dict get $ramp 0,$k pol]]
    }
    if {![llength $sweep]} { error "no ramp at enrolment" }
    if {[llength [lsearch -all -regexp $sweep {^[1-9]}]] < 2} { error "the sweep has fewer than two tilted ramps" }
    for {set n 0} {$n < $nconditions} {incr n} {
        for {set k 0} {$k < [llength $sweep]} {incr k} {
            if {![dict exists $ramp $n,$k]} { error "condition $n has no ramp $k" }
            set here [list [dict get $ramp $n,$k tap] [dict get $ramp $n,$k pol]]
            if {$here ne [lindex $sweep $k]} { error "condition $n ramp $k runs tap and pol $here, enrolment [lindex $sweep $k]" }
        }
    }
    if {[dict size $ramp] != $nconditions * [llength $sweep]} { error "ramps beyond the sweep" }

    set bit [dict create]
    set spread [dict create]
    foreach row [whisp::tagged $text whisp_bit 5] {
        lassign $row n k c b s
        set key [expr {int($n)}],[expr {int($k)}]
        if {![dict exists $ramp $key] || $c < 0 || $c >= $cells} { error "whisp_bit out of range: $row" }
        append key ,[expr {int($c)}]
        if {[dict exists $bit $key]} { error "whisp_bit printed twice for condition,ramp,cell $key" }
        if {$s < 0} { error "ramp $n,$k cell $c: negative spread $s" }
        dict set bit $key [whisp::bit $b "ramp $n,$k cell $c"]
        dict set spread $key $s
    }
    if {[dict size $bit] != [dict size $ramp] * $cells} {
        error "expected [expr {[dict size $ramp] * $cells}] whisp_bit lines, found [dict size $bit]"
    }
    return [dict create ramp $ramp bit $bit spread $spread sweep $sweep]
}

# Each cell's flip-tilt bracket at each condition, bracket(N,CELL), from its resolved ramps (|Q - QB| at least
# 0.8 VDDA); and the count of unresolved cell-ramps.
proc sigd::brackets {run} {
    variable cells
    variable conditions
    set ramps [llength [dict get $run sweep]]
    set result [dict create]
    set unresolved 0
    for {set n 0} {$n < [llength $conditions]} {incr n} {
        for {set c 0} {$c < $cells} {incr c} {
            set points {}
            for {set k 0} {$k < $ramps} {incr k} {
                if {![whisp::resolved [dict get $run spread $n,$k,$c] [dict get $run ramp $n,$k vdda]]} {
                    incr unresolved
                    continue
                }
                lappend points [list [dict get $run ramp $n,$k tilt] [dict get $run bit $n,$k,$c]]
            }
            dict set result $n,$c [whisp::bracket $points]
        }
    }
    return [dict create bracket $result unresolved $unresolved]
}

# Drift of flip tilts between enrolment and a field condition: each pair is a cell's enrolment and field brackets,
# the enrolment flip tilt normal (mu, sigma) within its bracket, and the change normal (mean, spread). Returns the
# maximum-likelihood mean and spread, and the spread's upper bound where the best log-likelihood at that spread has
# fallen by 1.92 (inf when it does not within sigma).
proc sigd::drift_fit {pairs mu sigma} {
    variable grid
    set cells {}
    foreach pair $pairs {
        lassign $pair b0 b1
        lassign $b0 lo hi
        set u0 [expr {$lo eq "-inf" ? 0.0 : 1.0 - [whisp::upper_tail [expr {($lo - $mu) / $sigma}]]}]
        set u1 [expr {$hi eq "inf" ? 1.0 : 1.0 - [whisp::upper_tail [expr {($hi - $mu) / $sigma}]]}]
        set points {}
        for {set j 0} {$j < $grid} {incr j} {
            set f [expr {$mu + $sigma * [whisp::quantile [expr {$u0 + ($j + 0.5) * ($u1 - $u0) / $grid}]]}]
            # keep the point inside the bracket where the tail's rounding would push it out
            if {$lo ne "-inf" && $f < $lo} { set f $lo }
            if {$hi ne "inf" && $f > $hi} { set f $hi }
            lappend points $f
        }
        lappend cells [list $points $b1]
    }
    set cost [list sigd::drift_cost $cells]

    # A small spread makes the cost a staircase in the mean, which a local search can stall on, so the means are
    # scanned on a grid at each spread of a logarithmic grid, and the best point is then refined.
    set means {}
    for {set i -20} {$i <= 20} {incr i} { lappend means [expr {0.01 * $i * $sigma}] }
    set spreads {}
    for {set i 0} {$i <= 16} {incr i} { lappend spreads [expr {0.01 * $sigma * pow(100, $i / 16.0)}] }
    set profile {}
    set best inf
    foreach spread $spreads {
        lassign [sigd::scan $cost $means $spread] mean value
        lappend profile $value
        if {$value < $best} { set best $value; set start [list $mean [expr {log($spread)}]] }
    }
    lassign [whisp::minimize $cost $start [list [expr {0.01 * $sigma}] 0.2] 200] mean logspread value
    if {$value < $best} {
        set best $value
    } else {
        lassign $start mean logspread
    }
    set spread [expr {exp($logspread)}]

    # upper bound: the first spread of the grid above the best whose profile has risen by 1.92, then bisection
    set upper inf
    for {set i 0} {$i < [llength $spreads]} {incr i} {
        if {[lindex $spreads $i] <= $spread || [lindex $profile $i] - $best < 1.92} { continue }
        set lo [expr {log($i ? max([lindex $spreads [expr {$i - 1}]], $spread) : $spread)}]
        set hi [expr {log([lindex $spreads $i])}]
        for {set j 0} {$j < 8} {incr j} {
            set mid [expr {($lo + $hi) / 2.0}]
            if {[lindex [sigd::scan $cost $means [expr {exp($mid)}]] 1] - $best < 1.92} { set lo $mid } else { set hi $mid }
        }
        set upper [expr {exp($hi)}]
        break
    }
    return [dict create mean $mean spread $spread upper $upper]
}

# Negative log-likelihood of a change (mean, spread's logarithm) for cells of {enrolment grid, field bracket}.
proc sigd::drift_cost {cells mean logspread} {
    set spread [expr {exp($logspread)}]
    set sum 0.0
    foreach cell $cells {
        lassign $cell points b1
        lassign $b1 lo hi
        set p 0.0
        foreach f $points {
            set p [expr {$p + [whisp::interval_probability $lo $hi [expr {$f + $mean}] $spread]}]
        }
        set p [expr {$p / [llength $points]}]
        if {$p < 1e-300} { return 1e300 }
        set sum [expr {$sum - log($p)}]
    }
    return $sum
}

# The best mean of a list at a given spread, and its cost.
proc sigd::scan {cost means spread} {
    set best inf
    set at {}
    foreach mean $means {
        set value [{*}$cost $mean [expr {log($spread)}]]
        if {$value < $best} { set best $value; set at $mean }
    }
    return [list $at $best]
}

# Pooled figures of a group of runs: the enrolment fit (sigma_ft and mu), and per field condition its supply,
# temperature, cells, cells censored there, mean change, spread, the spread's upper bound, sigma_d (the rms
# change) and sigma_d / sigma_ft; the worst condition by that ratio.
proc sigd::group {runs} {
    variable cells
    variable conditions
    set enrolment {}
    set unresolved 0
    set censored0 0
    for {set n 1} {$n < [llength $conditions]} {incr n} { set pairs($n) {}; set censored($n) 0 }
    foreach run $runs {
        set br [sigd::brackets $run]
        incr unresolved [dict get $br unresolved]
        for {set c 0} {$c < $cells} {incr c} {
            set b0 [dict get $br bracket 0,$c]
            if {$b0 eq "inconsistent"} { continue }
            lappend enrolment $b0
            incr censored0 [whisp::open_bracket $b0]
            for {set n 1} {$n < [llength $conditions]} {incr n} {
                set b [dict get $br bracket $n,$c]
                if {$b eq "inconsistent"} { continue }
                lappend pairs($n) [list $b0 $b]
                incr censored($n) [whisp::open_bracket $b]
            }
        }
    }
    set fit [whisp::fit_brackets $enrolment]
    if {[dict exists $fit reason]} { error "the enrolment brackets do not determine sigma_ft: [dict get $fit reason]" }
    set mu [dict get $fit mu]
    set sigma [dict get $fit sigma]
    set result [dict create runs [llength $runs] cells [llength $enrolment] censored $censored0 \
        unresolved $unresolved sigma_ft $sigma mean $mu]
    set worst 0
    for {set n 1} {$n < [llength $conditions]} {incr n} {
        if {![llength $pairs($n)]} { error "condition $n: no cell bracketed both there and at enrolment" }
        set d [sigd::drift_fit $pairs($n) $mu $sigma]
        set rms [expr {hypot([dict get $d mean], [dict get $d spread])}]
        set bound [expr {[dict get $d upper] eq "inf" ? "inf" : hypot([dict get $d mean], [dict get $d upper])}]
        lassign [lindex $conditions $n] vdd temp
        dict set result cond $n [dict merge $d [dict create vdd $vdd temp $temp cells [llength $pairs($n)] \
            censored $censored($n) sigma_d $rms ratio [expr {$rms / $sigma}] bound $bound \
            bound_ratio [expr {$bound eq "inf" ? "inf" : $bound / $sigma}]]]
        if {$worst == 0 || [sigd::above [dict get $result cond $n] [dict get $result cond $worst]]} { set worst $n }
    }
    dict set result worst $worst
    return $result
}

# Whether condition A is worse than B: by the bound on sigma_d, an unbounded one the worst, then by sigma_d.
proc sigd::above {a b} {
    set x [dict get $a bound_ratio]
    set y [dict get $b bound_ratio]
    if {$x ne $y} { return [expr {$y eq "inf" ? 0 : ($x eq "inf" ? 1 : $x > $y)}] }
    expr {[dict get $a ratio] > [dict get $b ratio]}
}

proc sigd::mv {v} {
    if {$v in {-inf inf}} { return $v }
    format %.2f [expr {1000 * $v}]
}

# One group, as figures for signoff; with one run, each cell's brackets first.
proc sigd::figures {paths} {
    variable cells
    variable conditions
    set runs {}
    foreach p $paths { lappend runs [sigd::read_run $p] }
    if {[llength $runs] == 1} {
        set br [dict get [sigd::brackets [lindex $runs 0]] bracket]
        for {set c 0} {$c < $cells} {incr c} {
            set line "whisp_cell $c bracket_mv"
            for {set n 0} {$n < [llength $conditions]} {incr n} {
                set b [dict get $br $n,$c]
                append line " " [expr {$b eq "inconsistent" ? "inconsistent" : [join [lmap v $b { sigd::mv $v }] ..]}]
            }
            puts $line
        }
    }
    set g [sigd::group $runs]
    whisp::put fliptilt_cells [dict get $g cells]
    whisp::put censored_cells [dict get $g censored]
    whisp::put unresolved_cells [dict get $g unresolved]
    whisp::put fliptilt_mean_mv [expr {1000 * [dict get $g mean]}]
    whisp::put sigma_ft_mv [expr {1000 * [dict get $g sigma_ft]}]
    for {set n 1} {$n < [llength $conditions]} {incr n} {
        set r [dict get $g cond $n]
        whisp::put sigma_d_cells_$n [dict get $r cells]
        whisp::put sigma_d_censored_$n [dict get $r censored]
        whisp::put drift_mean_mv_$n [expr {1000 * [dict get $r mean]}]
        whisp::put drift_spread_mv_$n [expr {1000 * [dict get $r spread]}]
        if {[dict get $r upper] eq "inf"} {
            puts "drift_spread_upper_mv_$n: not bounded within 4 sigma_ft"
        } else {
            whisp::put drift_spread_upper_mv_$n [expr {1000 * [dict get $r upper]}]
        }
        whisp::put sigma_d_mv_$n [expr {1000 * [dict get $r sigma_d]}]
        whisp::put sigma_d_ratio_$n [dict get $r ratio]
        if {[dict get $r bound] ne "inf"} {
            whisp::put sigma_d_bound_mv_$n [expr {1000 * [dict get $r bound]}]
            whisp::put sigma_d_bound_ratio_$n [dict get $r bound_ratio]
        }
    }
    set w [dict get $g worst]
    whisp::put sigma_d_worst_condition $w
    whisp::put sigma_d_ratio_worst [dict get $g cond $w ratio]
    if {[dict get $g cond $w bound] ne "inf"} { whisp::put sigma_d_bound_ratio_worst [dict get $g cond $w bound_ratio] }
}

# Labelled groups of runs as one table, a row per group and field condition. The budget is met where the bound on
# sigma_d is within it, over where sigma_d itself is not, and open between.
proc sigd::table {groups} {
    variable conditions
    variable budget
    puts "| corner | samples | cells | censored | unresolved | mu (mV) | sigma_ft (mV) | condition | mean change (mV) | spread (mV) | spread bound (mV) | sigma_d (mV) | sigma_d bound (mV) | bound / sigma_ft | budget $budget |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {label paths} $groups {
        set runs {}
        foreach p $paths { lappend runs [sigd::read_run $p] }
        set g [sigd::group $runs]
        for {set n 1} {$n < [llength $conditions]} {incr n} {
            set r [dict get $g cond $n]
            set ratio [dict get $r bound_ratio]
            if {$ratio ne "inf" && $ratio <= $budget} {
                set mark met
            } elseif {[dict get $r ratio] > $budget} {
                set mark over
            } else {
                set mark open
            }
            if {$n == [dict get $g worst]} { append mark ", worst" }
            set shown inf
            if {$ratio ne "inf"} { set shown [format %.3f $ratio] }
            puts [format "| %s | %d | %d | %d | %d | %.2f | %.2f | %s V %s C | %.2f | %.2f | %s | %.2f | %s | %s | %s |" $label \
                [dict get $g runs] [dict get $g cells] [dict get $g censored] [dict get $g unresolved] \
                [expr {1000 * [dict get $g mean]}] [expr {1000 * [dict get $g sigma_ft]}] \
                [dict get $r vdd] [dict get $r temp] [expr {1000 * [dict get $r mean]}] \
                [expr {1000 * [dict get $r spread]}] [sigd::mv [dict get $r upper]] \
                [expr {1000 * [dict get $r sigma_d]}] [sigd::mv [dict get $r bound]] \
                $shown $mark]
        }
    }
}

# sigma_d.tcl [LOG ...] for one group (default $SIGNOFF_DIR/run.log); sigma_d.tcl -label NAME LOG ... [-label ...]
# for the table.
proc sigd::main {argv} {
    if {[lindex $argv 0] eq "-label"} {
        set groups {}
        set label ""
        set paths {}
        foreach {a} $argv {
            if {$label eq "-"} { set label $a; continue }
            if {$a eq "-label"} {
                if {$label ne ""} {
                    if {![llength $paths]} { error "no log for the group $label" }
                    lappend groups $label $paths
                }
                set label -
                set paths {}
                continue
            }
            lappend paths $a
        }
        if {$label eq "-"} { error "-label without a name" }
        if {![llength $paths]} { error "no log for the group $label" }
        lappend groups $label $paths
        sigd::table $groups
        return
    }
    if {![llength $argv]} { set argv [list [file join $::env(SIGNOFF_DIR) run.log]] }
    sigd::figures $argv
}

if {[info script] eq $::argv0} {
    if {[catch {sigd::main $argv} msg]} {
        puts stderr "sigma_d: $msg"
        exit 1
    }
}
