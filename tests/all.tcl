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

proc search {file} {
    set ::runs 0
    set sweep [trim::read_sweep [file join $::cases $file]]
    lassign [trim::bisect [list lookup $sweep] 10.0] code measured
    return [list $code $::runs]
}

# KNOWN ANSWERS
expect "nearest on a linear sweep" {trim::nearest [trim::read_sweep [file join $cases linear.sweep]] 10.0} 32
expect "bisection on a linear sweep in six runs" {search linear.sweep} {32 6}
expect "lower neighbour nearer" {lindex [search lower_nearer.sweep] 0} 20
expect "upper neighbour nearer" {lindex [search upper_nearer.sweep] 0} 21
expect "nearest, lower neighbour first" {trim::nearest {20 9.95 21 10.15} 10.0} 20
expect "nearest, upper neighbour first" {trim::nearest {21 10.05 20 9.85} 10.0} 21
expect "code 0 when every code is too fast" {lindex [trim::bisect {apply {{code} {expr {12.0 + $code}}}} 10.0] 0} 0
expect "code 63 when every code is too slow" {lindex [trim::bisect {apply {{code} {expr {2.0 + 0.1 * $code}}}} 10.0] 0} 63

# INPUTS THAT MUST FAIL
expect_error "garbled line" {trim::read_sweep [file join $cases garbled.sweep]} "*garbled.sweep:4: expected*"
expect_error "missing file" {trim::read_sweep [file join $cases absent.sweep]} "couldn't open*"
expect_error "empty sweep" {trim::read_sweep [file join $cases empty.sweep]} "empty sweep"
expect_error "falling frequency" {trim::read_sweep [file join $cases falling.sweep]} "frequency does not rise from code 2 to code 3"
expect_error "run without a number" {trim::bisect {apply {{code} {return nan}}} 10.0} "*no usable frequency*"
expect_error "run that fails" {trim::bisect {apply {{code} {error "no frequency from run"}}} 10.0} "no frequency from run"
expect_error "code out of range" {trim::nearest {64 10.0} 10.0} "code 64 is outside 0 to 63"

source [file join $here junctions.tcl]

puts "trim search and array junctions: $passed passed, $failed failed"
exit [expr {$failed > 0}]
