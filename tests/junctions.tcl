# Junction sidewall of the array's fingers in the netlist that the benches simulate

# Drawn sidewall: both halves of a 0.29 um shared diffusion a finger, and at each
# segment end 2 x 0.29 + 0.42 um of outer diffusion less the 0.29 um of a half.
set finger_sidewall 0.58
set end_sidewall 0.71

# Fingers and segments of each sd net in layout/gidl_source.tcl
set floorplan {vss {128 4} sd5 {128 2} sd4 {64 2} sd3 {32 2} sd2 {16 2} sd1 {8 2} sd0 {4 1}}

# Returns net -> {fingers sidewall_um} over the unit fingers, whose gate is on vg.
proc sidewalls {path} {
    set file [open $path]
    set text [string map {"\n+" ""} [read $file]]
    close $file
    if {![regexp -line {^\.subckt gidl_source vg } $text]} {
        error "$path: no gidl_source subcircuit"
    }
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[lindex $line 5] ne "sky130_fd_pr__pfet_01v8" || [lindex $line 2] ne "vg" || [lindex $line 1] eq "vg"} continue
        set values {}
        foreach key {ad pd as ps w} {
            if {![regexp "\\m$key=(\[0-9.eE+-\]+)" $line -> value] || ![string is double -strict $value]} {
                error "$path:$number: no $key"
            }
            dict set values $key $value
        }
        set net [lindex $line 1]
        set sidewall [expr {[dict get $values pd] + [dict get $values ps] - 2 * [dict get $values w]}]
        if {![dict exists $result $net]} {dict set result $net {0 0.0}}
        lassign [dict get $result $net] fingers sum
        dict set result $net [list [incr fingers] [expr {$sum + $sidewall}]]
    }
    if {[dict size $result] == 0} {
        error "$path: no unit fingers"
    }
    return $result
}

# Returns the nets whose sidewall differs from the drawn one by more than 1%.
proc sidewall_errors {path} {
    global floorplan finger_sidewall end_sidewall
    set found [sidewalls $path]
    set errors {}
    dict for {net plan} $floorplan {
        lassign $plan fingers segments
        set drawn [expr {$fingers * $finger_sidewall + 2 * $segments * $end_sidewall}]
        if {![dict exists $found $net]} {
            lappend errors "$net missing"
            continue
        }
        lassign [dict get $found $net] count sum
        if {$count != $fingers || abs($sum - $drawn) > 0.01 * $drawn} {
            lappend errors [format "%s %d fingers %.2f um, drawn %d %.2f um" $net $count $sum $fingers $drawn]
        }
    }
    return $errors
}

set simulated [file join $here .. build layout gidl_source.spice]
set magic [file join $here .. build extracted gidl_source.spice]

expect "simulated array holds the drawn sidewall on every sd net" {sidewall_errors $simulated} {}
expect "Magic's own netlist is refused" {expr {[llength [sidewall_errors $magic]] > 0}} 1
expect_error "missing netlist" {sidewall_errors [file join $cases absent.spice]} "couldn't open*"
expect_error "garbled netlist" {sidewall_errors [file join $cases garbled_array.spice]} "*garbled_array.spice:3: no ps"
expect_error "netlist of another cell" {sidewall_errors [file join $cases linear.sweep]} "*no gidl_source subcircuit"
