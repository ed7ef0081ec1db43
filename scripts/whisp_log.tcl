# a line a script expects and cannot find or read is an error, never a zero

namespace eval whisp {}

# The text of a log file; an error if it is missing or empty.
proc whisp::read_log {path} {
    if {![file exists $path]} { error "no log at $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "the log $path is empty" }
    return $text
}

# Lines that start with TAG, each split into its fields after the tag; every field must be a number.
proc whisp::tagged {text tag nfields} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[lindex [split $line] 0] ne $tag} { continue }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != $nfields} { error "malformed line: '$line'" }
        foreach v $fields {
            if {![string is double -strict $v]} { error "malformed line: '$line'" }
        }
        lappend rows $fields
    }
    return $rows
}

# Each ramp's analysis temperature, keyed by its start line's NFIELDS integers joined by commas, in start order:
# the first analysis temperature after 'whisp_start'. An error for a key that is not integers, a ramp started twice,
# or one that reports no temperature before the next starts.
proc whisp::ramp_temps {text nfields} {
    set pattern ^whisp_start[string repeat { (\S+)} $nfields]$
    set temps [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp $pattern $line]} {
            if {$current ne ""} { error "ramp $current started and reported no analysis temperature" }
            set fields [lrange [split $line] 1 end]
            foreach v $fields {
                if {![string is integer -strict $v]} { error "malformed line: '$line'" }
            }
            set key [join $fields ,]
            if {[dict exists $temps $key]} { error "ramp $key started twice" }
            dict set temps $key {}
            set current $key
            continue
        }
        if {$current ne "" && [regexp {^Doing analysis at TEMP = (\S+)} $line -> t]} {
            dict set temps $current $t
            set current ""
        }
    }
    if {$current ne ""} { error "ramp $current started and reported no analysis temperature" }
    return $temps
}

# A cell is resolved in a ramp when |Q - QB| is at least 0.8 VDDA at the read.
proc whisp::resolved {spread vdda} {
    expr {$spread >= 0.8 * $vdda}
}

# A bracket open at either end.
proc whisp::open_bracket {b} {
    expr {"-inf" in $b || "inf" in $b}
}

# The last value printed as 'name = number'; an error if there is none or it is not a number.
proc whisp::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> v]} { set found $v }
    }
    if {$found eq ""} { error "no figure $name in the log" }
    if {![string is double -strict $found]} { error "figure $name is not a number: '$found'" }
    return $found
}

# A bit field: an integer that must be 0 or 1.
proc whisp::bit {v where} {
    if {$v != 0 && $v != 1} { error "$where: bit value '$v' is neither 0 nor 1" }
    return [expr {int($v)}]
}

# The normal distribution's upper tail Q(z), from erfc (Chebyshev fit, relative error under 1.2e-7).
proc whisp::upper_tail {z} {
    set x [expr {abs($z) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $x)}]
    set erfc [expr {$t * exp(-$x * $x - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418 +
        $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587 +
        $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$z >= 0 ? 0.5 * $erfc : 1.0 - 0.5 * $erfc}]
}

# The normal distribution's quantile: the z whose lower tail is p, 0 < p < 1 (Acklam's rational fit, then one
# Newton step on upper_tail).
proc whisp::quantile {p} {
    if {$p <= 0 || $p >= 1} { error "quantile of $p" }
    set q [expr {min($p, 1 - $p)}]
    if {$q < 0.02425} {
        set r [expr {sqrt(-2 * log($q))}]
        set z [expr {(((((-7.784894002430293e-03 * $r - 3.223964580411365e-01) * $r - 2.400758277161838) * $r
            - 2.549732539343734) * $r + 4.374664141464968) * $r + 2.938163982698783) /
            ((((7.784695709041462e-03 * $r + 3.224671290700398e-01) * $r + 2.445134137142996) * $r
            + 3.754408661907416) * $r + 1)}]
    } else {
        set u [expr {$q - 0.5}]
        set r [expr {$u * $u}]
        set z [expr {(((((-3.969683028665376e+01 * $r + 2.209460984245205e+02) * $r - 2.759285104469687e+02) * $r
            + 1.383577518672690e+02) * $r - 3.066479806614716e+01) * $r + 2.506628277459239) * $u /
            (((((-5.447609879822406e+01 * $r + 1.615858368580409e+02) * $r - 1.556989798598866e+02) * $r
            + 6.680131188771972e+01) * $r - 1.328068155288572e+01) * $r + 1)}]
    }
    if {$p > 0.5} { set z [expr {-$z}] }
    set e [expr {(1 - [whisp::upper_tail $z]) - $p}]
    set z [expr {$z - $e * sqrt(2 * acos(-1)) * exp($z * $z / 2)}]
    return $z
}

# Probability that a normal value (mean mu, sigma) lies in [lo, hi); an open end is -inf or inf.
proc whisp::interval_probability {lo hi mu sigma} {
    set qlo [expr {$lo eq "-inf" ? 1.0 : [whisp::upper_tail [expr {($lo - $mu) / $sigma}]]}]
    set qhi [expr {$hi eq "inf" ? 0.0 : [whisp::upper_tail [expr {($hi - $mu) / $sigma}]]}]
    return [expr {$qlo - $qhi}]
}

# A cell's flip tilt bracketed by its final bits: a list of {tilt bit} pairs, tilt signed toward 1, a bit of 1
# meaning the cell beat any tilt below its flip tilt. Returns {lo hi} with lo <= flip tilt < hi (-inf or inf where
# no ramp bounds it), or "inconsistent" when a 0 lies above a 1.
proc whisp::bracket {points} {
    set lo -inf
    set hi inf
    foreach point $points {
        lassign $point x b
        if {$b} {
            if {$hi eq "inf" || $x < $hi} { set hi $x }
        } elseif {$lo eq "-inf" || $x > $lo} {
            set lo $x
        }
    }
    if {$lo ne "-inf" && $hi ne "inf" && $lo >= $hi} { return inconsistent }
    return [list $lo $hi]
}

# Log-likelihood of a normal (mu, sigma) for a list of {lo hi} brackets.
proc whisp::bracket_likelihood {brackets mu sigma} {
    set sum 0.0
    foreach b $brackets {
        set p [whisp::interval_probability {*}$b $mu $sigma]
        if {$p < 1e-300} { return -1e300 }
        set sum [expr {$sum + log($p)}]
    }
    return $sum
}

# Minimum of a two-parameter function by Nelder-Mead, from a start point and step sizes.
proc whisp::minimize {function start steps {iterations 400}} {
    lassign $start x y
    lassign $steps dx dy
    set simplex [list [list $x $y] [list [expr {$x + $dx}] $y] [list $x [expr {$y + $dy}]]]
    set values {}
    foreach p $simplex { lappend values [{*}$function {*}$p] }
    for {set i 0} {$i < $iterations} {incr i} {
        set order [lsort -real -indices $values]
        set simplex [lmap j $order { lindex $simplex $j }]
        set values [lmap j $order { lindex $values $j }]
        lassign $simplex best good worst
        if {abs([lindex $values 2] - [lindex $values 0]) < 1e-12 &&
            abs([lindex $worst 0] - [lindex $best 0]) < 1e-9 * (1 + abs([lindex $best 0])) &&
            abs([lindex $worst 1] - [lindex $best 1]) < 1e-9 * (1 + abs([lindex $best 1]))} { break }
        set cx [expr {([lindex $best 0] + [lindex $good 0]) / 2.0}]
        set cy [expr {([lindex $best 1] + [lindex $good 1]) / 2.0}]
        set point {{s} {
            upvar cx cx cy cy worst worst
            list [expr {$cx + $s * ($cx - [lindex $worst 0])}] [expr {$cy + $s * ($cy - [lindex $worst 1])}]
        }}
        set reflected [apply $point 1.0]
        set fr [{*}$function {*}$reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [apply $point 2.0]
            set fe [{*}$function {*}$expanded]
            if {$fe < $fr} {
                lset simplex 2 $expanded; lset values 2 $fe
            } else {
                lset simplex 2 $reflected; lset values 2 $fr
            }
            continue
        }
        if {$fr < [lindex $values 1]} {
            lset simplex 2 $reflected; lset values 2 $fr
            continue
        }
        set contracted [apply $point [expr {$fr < [lindex $values 2] ? 0.5 : -0.5}]]
        set fc [{*}$function {*}$contracted]
        if {$fc < min($fr, [lindex $values 2])} {
            lset simplex 2 $contracted; lset values 2 $fc
            continue
        }
        foreach j {1 2} {
            set p [lindex $simplex $j]
            set p [list [expr {([lindex $best 0] + [lindex $p 0]) / 2.0}] [expr {([lindex $best 1] + [lindex $p 1]) / 2.0}]]
            lset simplex $j $p
            lset values $j [{*}$function {*}$p]
        }
    }
    set j [lindex [lsort -real -indices $values] 0]
    return [list {*}[lindex $simplex $j] [lindex $values $j]]
}

# Normal fit (mu, sigma) to interval-censored flip tilts, by maximum likelihood. Returns a dict with mu and sigma,
# or with reason alone where the brackets do not determine the fit: no cell bounded on both sides, or a tilt common
# to every bracket, so that a spread of zero fits them all.
proc whisp::fit_brackets {brackets} {
    set bounded 0
    set lows {}
    set highs {}
    foreach b $brackets {
        lassign $b lo hi
        if {$lo ne "-inf" && $hi ne "inf"} { incr bounded }
        if {$lo ne "-inf"} { lappend lows $lo }
        if {$hi ne "inf"} { lappend highs $hi }
    }
    if {![llength $brackets]} { return [dict create reason "no bracketed cell"] }
    if {!$bounded} { return [dict create reason "no cell bracketed on both sides"] }
    set top [expr {[llength $lows] ? [tcl::mathfunc::max {*}$lows] : "-inf"}]
    set bottom [expr {[llength $highs] ? [tcl::mathfunc::min {*}$highs] : "inf"}]
    if {$top eq "-inf" || $bottom eq "inf" || $top < $bottom} {
        return [dict create reason "one tilt lies in every bracket"]
    }

    # start from the bounded brackets' midpoints; sigma as its logarithm
    set sum 0.0; set sq 0.0; set span 0.0
    foreach b $brackets {
        lassign $b lo hi
        if {$lo eq "-inf" || $hi eq "inf"} { continue }
        set m [expr {($lo + $hi) / 2.0}]
        set sum [expr {$sum + $m}]
        set sq [expr {$sq + $m * $m}]
        set span [expr {max($span, $hi - $lo)}]
    }
    set mean [expr {$sum / $bounded}]
    set spread [expr {max(sqrt(max($sq / $bounded - $mean * $mean, 0.0)), $span)}]
    set cost [list apply {{brackets mu logsigma} {
        expr {-[whisp::bracket_likelihood $brackets $mu [expr {exp($logsigma)}]]}
    }} $brackets]
    lassign [whisp::minimize $cost [list $mean [expr {log($spread)}]] [list [expr {$spread / 2}] 0.5]] mu logsigma value
    return [dict create mu $mu sigma [expr {exp($logsigma)}] loglikelihood [expr {-$value}]]
}

# Selected fraction of a normal flip tilt (mu, sigma) at tilt T: Q((T - mu)/sigma) + Q((T + mu)/sigma).
proc whisp::selected_fraction {tap mu sigma} {
    expr {[whisp::upper_tail [expr {($tap - $mu) / $sigma}]] + [whisp::upper_tail [expr {($tap + $mu) / $sigma}]]}
}

# wrong bits of the sequencer's pattern test; one that did not end cleanly costs a row's 16
proc whisp::test_wrong {text} {
    set fail_bits [figure $text fail_bits]
    set test_fail [bit [figure $text test_fail] test_fail]
    if {![bit [figure $text test_done] test_done] || [bit [figure $text test_error] test_error]} {
        puts "whisp_wrong the pattern test did not end cleanly"
        return 16
    }
    if {$test_fail != ($fail_bits > 0)} {
        error "test_fail $test_fail disagrees with fail_bits $fail_bits"
    }
    return [expr {int($fail_bits)}]
}

# Print a figure as 'name = value' for signoff.
proc whisp::put {name value} {
    puts [format "%s = %.6g" $name $value]
}
