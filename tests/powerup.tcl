# Tests of the early edge count in benches/powerup.sp, on made-up supply, tap and output waves.

set here [file dirname [file normalize [info script]]]

source [file join $here expect.tcl]
source [file join $here decks.tcl]

# The bench's own lines for one ramp, from the start of the count to the
# count of that ramp.
proc count_lines {} {
    return [decks::block benches/powerup.sp {\n(  \* START OF THE COUNT\n.*?\n  end\n)(  echo "ramp )} "counting block"]
}

# PWL text of a wave through the given time and level pairs.
proc pwl {points} {
    return "pwl([join $points])"
}

# Supply ramps to 1.8 V in 1 ms. The tap is held low until 20 ms and then
# rises to the rail in 10 ms, as a slow first ring edge does.
set supply {0 0 1m 1.8}
set tap {0 0 20m 0 30m 1.8}

# Runs the counting block on the waves and returns its count of early edges.
proc count {tap out} {
    set deck "* power-up count test\n.subckt dut vdd\nvtap tap 0 [pwl $tap]\nrtap tap 0 1meg\n.ends\n"
    append deck "vvdd vdd 0 [pwl $::supply]\nxdut vdd dut\nvout out 0 [pwl $out]\nvfinal final 0 1.8\n"
    append deck ".tran 10u 40m 0 100u\n.control\nset num_threads=1\nrun\nlet live = 0.05\nset tr = test\n"
    append deck "[count_lines]echo \"edges = \$&edges\"\nquit\n.endc\n.end\n"
    set log [decks::run powerup $deck]
    if {![regexp -line {^edges = (\S+)$} $log -> edges] || ![string is double -strict $edges]} {
        error "no edge count"
    }
    return $edges
}

# KNOWN ANSWERS
expect "out rises once on the tap's slow first edge" {count $tap [decks::toggles {25e-3}]} 0
expect "out rises at the tap's first 10% as well" {count $tap [decks::toggles {21e-3}]} 0
expect "a pulse before the tap leaves its rail" {count $tap [decks::toggles {10e-3 10.5e-3 25e-3}]} 2
expect "out rises before the tap leaves its rail" {count $tap [decks::toggles {15e-3}]} 1
expect "a second pulse while the tap rises" {count $tap [decks::toggles {22e-3 23e-3 25e-3}]} 2
expect "out already high when the count starts" {count $tap [list 0 0 5u 1.8 5e-3 1.8 5.00001e-3 0 25e-3 0 25.00001e-3 1.8]} 2

# INPUTS THAT MUST FAIL
expect "a tap that never moves" {count {0 0 40m 0} [decks::toggles {25e-3}]} 999
expect "a tap that stops short of 90%" {count {0 0 20m 0 30m 1.2} [decks::toggles {25e-3}]} 999

puts "power-up count: $passed passed, $failed failed"
exit [expr {$failed > 0}]
