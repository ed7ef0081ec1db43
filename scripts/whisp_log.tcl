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

# A cell's flip tilt from its Q - QB at the probe in the two enrolment ramps (tilts t1 toward 1 and t0 toward 0): dq
# is linear in the tilt there, zero where the line through (t1, dq1) and (-t0, dq0) crosses; none where the slope is
# not positive, as for a cell decided the same way in both ramps.
proc whisp::fliptilt {dq1 dq0 t1 t0} {
    set slope [expr {($dq1 - $dq0) / ($t1 + $t0)}]
    if {$slope <= 0} { return none }
    return [expr {-($dq1 - $slope * $t1) / $slope}]
}

# Print a figure as 'name = value' for signoff.
proc whisp::put {name value} {
    puts [format "%s = %.6g" $name $value]
}
