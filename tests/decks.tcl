# Made-up waves and ngspice runs for the tests of the benches' own measures.

source [file join [file dirname [file normalize [info script]]] .. scripts files.tcl]

namespace eval decks {
    namespace import ::files::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build tests]
}

# Time and level pairs of a wave that starts at 0 V and toggles between 0 and
# 1.8 V at the given times, with 10 ns edges.
proc decks::toggles {times} {
    set points {0 0}
    set level 0
    foreach time [lsort -real $times] {
        lappend points [format %.9g $time] [expr {1.8 * $level}]
        set level [expr {1 - $level}]
        lappend points [format %.9g [expr {$time + 10e-9}]] [expr {1.8 * $level}]
    }
    return $points
}

# Runs a deck in build/tests/NAME and returns its log. The exit status is not
# read, because a test looks for its figures in the log and fails without them.
proc decks::run {name deck} {
    variable build
    set folder [file join $build $name]
    file mkdir $folder
    spit [file join $folder run.sp] $deck
    catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}
    return [slurp [file join $folder run.log]]
}

# The first group of pattern in a bench file, named by its path from the
# project root; what names the block in the error when the pattern misses.
proc decks::block {bench pattern what} {
    variable root
    if {![regexp $pattern [slurp [file join $root $bench]] -> lines]} {
        error "$bench: no $what"
    }
    return $lines
}
