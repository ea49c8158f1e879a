# Reads ngspice ASCII raw files.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval raw {
    namespace import ::files::*
}

# A list of vector names and a list of points, each a list of values.
proc raw::read {path} {
    set text [slurp $path]
    set start [string first "\nVariables:\n" $text]
    set middle [string first "\nValues:\n" $text]
    # ngspice -r pads the point count with blanks, to fill it in at the end.
    if {![regexp -line {^No\. Variables: (\d+)\s*$} $text - count]
        || ![regexp -line {^No\. Points: (\d+)\s*$} $text - points]
        || $start < 0 || $middle < $start} {
        error "$path is not an ASCII raw file"
    }
    set variables [string range $text [expr {$start + 12}] $middle]
    set values [string range $text [expr {$middle + 9}] end]
    set names {}
    foreach line [split [string trim $variables] \n] {
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} {
        error "$path names [llength $names] vectors, not $count"
    }
    if {[llength $values] != $points * ($count + 1)} {
        error "$path holds [llength $values] numbers, not $points points of $count"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1) + 1}]
        lappend rows [lrange $values $first [expr {$first + $count - 1}]]
    }
    return [list $names $rows]
}
