# The decks that run without the sequencer follow its row timing through benches/timing.inc: the counts there must
# be the RTL's localparams (rtl/whisp_seq.sv), so that no bench judges a timing the sequencer does not run.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc rtl_param {name} {
    global root
    if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*;" [slurp [file join $root rtl whisp_seq.sv]] -> v]} {
        error "no localparam $name in rtl/whisp_seq.sv"
    }
    return $v
}
proc inc_param {name} {
    global root
    if {![regexp -nocase "\[ \t\]$name=(\\S+)" [slurp [file join $root benches timing.inc]] -> v]} {
        error "no .param $name in benches/timing.inc"
    }
    return $v
}
foreach {rtl inc} {N_ERASE n_erase N_BIAS n_bias N_REL n_rel N_HOLD n_hold} {
    test timing-$inc "benches/timing.inc $inc equals the RTL's $rtl" -body {
        expr {[inc_param $inc] == [rtl_param $rtl]}
    } -result 1
}
test timing-release {benches/timing.inc puts the release n_rel cycles after the ramp} -body {
    inc_param t_rel
} -result {{t_ramp+n_rel*tck}}
test timing-clock {the decks' clock is the sequencer's 20 ns} -body { inc_param tck } -result 20n
cleanupTests
