# Tests of the trim search and of the array junctions.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]
set cases [file join $here cases]

source [file join $here expect.tcl]

# A transistor run stands in as a lookup in a sweep file, and counts its calls.
proc lookup {sweep code} {
    incr ::runs
    return [dict get $sweep $code]
}

proc search {file start} {
    set ::runs 0
    set sweep [trim::read_sweep [file join $::cases $file]]
    lassign [trim::step [list lookup $sweep] 10.0 $start] code measured
    return [list $code $::runs]
}

# KNOWN ANSWERS
expect "nearest on a linear sweep" {trim::nearest [trim::read_sweep [file join $cases linear.sweep]] 10.0} 32
expect "model code right on a linear sweep, two runs" {search linear.sweep 32} {32 2}
expect "far start on a linear sweep" {search linear.sweep 10} {32 23}
expect "lower neighbour nearer, from below" {search lower_nearer.sweep 20} {20 2}
expect "lower neighbour nearer, from above" {search lower_nearer.sweep 21} {20 2}
expect "upper neighbour nearer, from below" {search upper_nearer.sweep 20} {21 2}
expect "upper neighbour nearer, from above" {search upper_nearer.sweep 21} {21 2}
expect "nearest, lower neighbour first" {trim::nearest {20 9.95 21 10.15} 10.0} 20
expect "nearest, upper neighbour first" {trim::nearest {21 10.05 20 9.85} 10.0} 21
expect "code 0 when every code is too fast" {lindex [trim::step {apply {{code} {expr {12.0 + $code}}}} 10.0 5] 0} 0
expect "code 63 when every code is too slow" {lindex [trim::step {apply {{code} {expr {2.0 + 0.1 * $code}}}} 10.0 60] 0} 63

# MODEL A FEW PERCENT OFF
# The model runs as 8.21 Hz (32 + code) / 64, like the fast corner, and the
# transistors run 4.5% above or below it. The model's own code is then two to
# four codes from the nearest, and the search must still end on the nearest.
proc model_sweep {} {
    set sweep {}
    for {set code 0} {$code <= 63} {incr code} {
        dict set sweep $code [expr {8.21 * (32 + $code) / 64.0}]
    }
    return $sweep
}

proc scaled {factor code} {
    incr ::runs
    return [expr {$factor * [dict get [model_sweep] $code]}]
}

proc scaled_search {factor} {
    set ::runs 0
    set start [trim::nearest [model_sweep] 10.0]
    lassign [trim::step [list scaled $factor] 10.0 $start] code measured
    set truth [trim::nearest [dict map {each freq} [model_sweep] {expr {$factor * $freq}}] 10.0]
    return [list $start $code $truth]
}

expect "transistors 4.5% above the model" {scaled_search 1.045} {46 43 43}
expect "transistors 4.5% below the model" {scaled_search 0.955} {46 50 50}

# INPUTS THAT MUST FAIL
expect_error "garbled line" {trim::read_sweep [file join $cases garbled.sweep]} "*garbled.sweep:4: expected*"
expect_error "missing file" {trim::read_sweep [file join $cases absent.sweep]} "couldn't open*"
expect_error "empty sweep" {trim::read_sweep [file join $cases empty.sweep]} "empty sweep"
expect_error "falling frequency" {trim::read_sweep [file join $cases falling.sweep]} "frequency does not rise from code 2 to code 3"
expect_error "falling transistor runs" {trim::step {apply {{code} {expr {20.0 - 0.1 * $code}}}} 10.0 32} "frequency does not rise from code 31 to code 32"
expect_error "run without a number" {trim::step {apply {{code} {return nan}}} 10.0 32} "*no usable frequency*"
expect_error "run that fails" {trim::step {apply {{code} {error "no frequency from run"}}} 10.0 32} "no frequency from run"
expect_error "start out of range" {trim::step {apply {{code} {return 10.0}}} 10.0 64} "start code '64' is outside 0 to 63"
expect_error "code out of range" {trim::nearest {64 10.0} 10.0} "code 64 is outside 0 to 63"

source [file join $here junctions.tcl]

puts "trim search and array junctions: $passed passed, $failed failed"
exit [expr {$failed > 0}]
