# Tests of the crossing charge and gain measures of benches/hd_input.sp, on a resistor and a linear gain in place of the hd inverter.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here expect.tcl]
source [file join $here decks.tcl]
namespace import ::files::*

# The bench's deck with its inverter line replaced by the given lines.
proc deck {load} {
    set text [slurp [file join $::root benches hd_input.sp]]
    if {![regsub -line {^xinv .*$} $text $load text]} {
        error "benches/hd_input.sp: no inverter line"
    }
    if {![regexp {\n\.control\n} $text]} {
        error "benches/hd_input.sp: no control block"
    }
    return [regsub {\n} $text "\n.param vdd=1.8\n"]
}

# Runs the deck and returns edge_limit_us and gain_one_v, rounded.
proc measure {load} {
    set log [decks::run hd_input [deck $load]]
    if {![regexp -line {^edge_limit_us = (\S+)$} $log -> limit] || ![string is double -strict $limit]
            || ![regexp -line {^gain_one_v = (\S+)$} $log -> gain_one] || ![string is double -strict $gain_one]} {
        error "no figures"
    }
    return [list [format %.3f $limit] $gain_one]
}

# KNOWN ANSWERS
# 1.8 uA over the whole input range is 3.24e-6 A V, so an edge draws
# 2.25 pC/us and the 1.575 pC budget lasts 0.7 us. A gain of two holds down
# to the lowest supply swept, a gain of a half at none of them.
expect "1 Mohm, gain 2" {measure "rload p 0 1meg\nby y 0 v=2*v(a)"} {0.700 0.04}
expect "2 Mohm, gain 2" {measure "rload p 0 2meg\nby y 0 v=2*v(a)"} {1.400 0.04}
expect "1 Mohm, gain 0.5" {measure "rload p 0 1meg\nby y 0 v=0.5*v(a)"} {0.700 1}

# INPUTS THAT MUST FAIL
expect "no load on the supply" {measure "by y 0 v=2*v(a)"} {error: no figures}

puts "hd input measures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
