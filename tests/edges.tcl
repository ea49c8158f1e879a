# Tests of the edge count in benches/edges.sp, on made-up ring and output waves.

set here [file dirname [file normalize [info script]]]

source [file join $here expect.tcl]
source [file join $here decks.tcl]

# The bench's own lines, from its window to its last echo.
proc count_lines {} {
    return [decks::block benches/edges.sp {\n(\* WINDOW\n.*echo "false_edges = \$&false_edges"\n)} "counting block"]
}

# PWL text of a wave that starts low and toggles at the given times, 10 ns edges.
proc pwl {toggles} {
    return "pwl([decks::toggles $toggles])"
}

# Ring tap with a 100 ms period for the given number of periods.
proc tap_toggles {periods} {
    set toggles {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend toggles [expr {0.01 + 0.1 * $k}] [expr {0.06 + 0.1 * $k}]
    }
    return $toggles
}

# Runs the counting block on the waves and returns crossings and false_edges.
proc count {tap out} {
    set deck "* edge count test\n.subckt ring\nvtap tap 0 [pwl $tap]\nrtap tap 0 1meg\n.ends\n"
    append deck "xdut ring\nvout out 0 [pwl $out]\nvvdd vdd 0 1.8\n"
    append deck ".tran 10u 1.2 0 1m\n.control\nset num_threads=1\nrun\n[count_lines].endc\n.end\n"
    set log [decks::run edges $deck]
    if {![regexp -line {^crossings = (\S+)$} $log -> crossings]
        || ![regexp -line {^false_edges = (\S+)$} $log -> false_edges]
        || ![string is double -strict $crossings] || ![string is double -strict $false_edges]} {
        error "no edge count"
    }
    return [list $crossings $false_edges]
}

# Output edges 2 ms after each tap edge.
set tap [tap_toggles 11]
set out [lmap time $tap {expr {$time + 0.002}}]

# KNOWN ANSWERS
expect "one output edge per tap edge" {count $tap $out} {16 0}
expect "a 0.3 us pulse after one edge" {count $tap [concat $out 0.4120 0.4120003]} {18 2}
expect "a pulse before the window is not counted" {count $tap [concat $out 0.0300 0.0300003]} {16 0}
expect "one missing output period" {count $tap [lreplace $out 8 9]} {14 2}

# INPUTS THAT MUST FAIL
expect "too few tap periods" {count [tap_toggles 6] $out} {error: no edge count}
expect "no tap at all" {count {} $out} {error: no edge count}

puts "edge count: $passed passed, $failed failed"
exit [expr {$failed > 0}]
