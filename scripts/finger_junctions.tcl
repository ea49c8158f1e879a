# Give every finger of Magic's extracted GIDL array its own drawn junction.
# Usage: tclsh scripts/finger_junctions.tcl MAGIC.spice OUT.spice LAYOUT.log WELL.spice

# Magic puts the whole diffusion of a node whose fingers have source and drain
# tied on one finger and gives the others only one side, so the model sees the
# node's area once too often and every gate edge as sidewall. Each finger gets
# its own drawn share here, and Magic's capacitors are kept.

lassign $argv source target layout_log well_netlist
if {$well_netlist eq ""} {
    puts stderr "usage: tclsh scripts/finger_junctions.tcl MAGIC.spice OUT.spice LAYOUT.log WELL.spice"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace import ::files::*

# WELL
# The diode must carry the well that the layout script printed.
set log [slurp $layout_log]
set diode [slurp $well_netlist]
if {![regexp -line {^well_area_um2 = ([0-9.]+)$} $log -> well_area]
        || ![regexp -line {^well_perimeter_um = ([0-9.]+)$} $log -> well_perimeter]} {
    puts stderr "$layout_log: no well_area_um2 or well_perimeter_um"
    exit 1
}
if {![regexp {area=([0-9.]+) perim=([0-9.]+)} $diode -> diode_area diode_perimeter]
        || $diode_area != $well_area || $diode_perimeter != $well_perimeter} {
    puts stderr "$well_netlist: the diode is not the drawn well of $well_area um2 and $well_perimeter um"
    exit 1
}

set unit_model sky130_fd_pr__pfet_01v8
set body vg
set gap 0.29            ;# diffusion between two gates, as the kit's pcell draws it at L=0.2
set well_cap 0.120e-15  ;# Magic's n-well area capacitance to substrate, F/um2

# READ
set text [slurp $source]
if {![regexp -line {^\.subckt gidl_source } $text] || ![regexp -line {^\.ends} $text]} {
    puts stderr "$source: no gidl_source subcircuit"
    exit 1
}
set lines [split [string map {"\n+" ""} $text] \n]

proc value {line key} {
    if {![regexp "\\m$key=(\[-0-9.eE+\]+)" $line -> number]} {
        error "no $key in: $line"
    }
    return $number
}

proc replace {line key number} {
    regsub "\\m$key=\[-0-9.eE+\]+" $line "$key=[format %.6g $number]" line
    return $line
}

# MAGIC'S NODE TOTALS
# The lumped terminal carries the whole diffusion of its node.
set lumped {}
set count {}
foreach line $lines {
    if {[lindex $line 5] ne $unit_model} continue
    lassign $line name drain gate source bulk
    if {$drain ne $source} {
        puts stderr "$name: source and drain apart, which no finger of the array has"
        exit 1
    }
    dict incr count $drain
    set area [expr {max([value $line ad], [value $line as])}]
    set perimeter [expr {max([value $line pd], [value $line ps])}]
    if {![dict exists $lumped $drain] || $area > [lindex [dict get $lumped $drain] 0]} {
        dict set lumped $drain [list $area $perimeter [value $line w]]
    }
}

# SEGMENT ENDS
# A segment of n fingers has n+1 diffusions, so the node's total tells how many
# segments it holds. Every segment has two outer diffusions that no other finger
# shares. Fingers on one net are in parallel, so it does not matter which of
# them carry these, as long as each carries at most one.
set ends {}
dict for {node total} $lumped {
    if {$node eq $body} continue
    lassign $total area perimeter width
    set segments [expr {$area / ($width * $gap) - [dict get $count $node]}]
    if {abs($segments - round($segments)) > 0.01 || round($segments) < 1} {
        puts stderr "$node: [format %.4g $area] um2 is no whole number of diffusions for [dict get $count $node] fingers"
        exit 1
    }
    dict set ends $node [expr {2 * round($segments)}]
}

# REWRITE
# A dummy has all four terminals on vg, so it conducts nothing and its
# capacitances join vg to itself. ngspice still puts a current of about a
# femtoampere into vg for each of them, and its value changes with the time
# step (design notes, "Frequency against the time step"), so the dummies are
# left out. LVS drops them as well.
set output {}
set totals {}
set fingers 0
set dummies 0
set well_removed 0
foreach line $lines {
    if {[lindex $line 5] eq $unit_model} {
        lassign $line name drain gate source bulk
        if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
            incr dummies
            continue
        }
        set width [value $line w]
        set half_area [expr {$width * $gap / 2}]
        set half_perimeter [expr {$width + $gap}]
        set drain_area $half_area
        set drain_perimeter $half_perimeter
        if {[dict exists $ends $drain] && [dict get $ends $drain] > 0} {
            dict incr ends $drain -1
            set drain_area [expr {2 * $half_area}]
            set drain_perimeter [expr {2 * ($width + $gap)}]
        }
        set line [replace $line ad $drain_area]
        set line [replace $line pd $drain_perimeter]
        set line [replace $line as $half_area]
        set line [replace $line ps $half_perimeter]
        if {![dict exists $totals $drain]} {dict set totals $drain {0 0}}
        lassign [dict get $totals $drain] area_sum perimeter_sum
        dict set totals $drain [list [expr {$area_sum + $drain_area + $half_area}] \
            [expr {$perimeter_sum + $drain_perimeter + $half_perimeter}]]
        incr fingers
    } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second farads]
              && [lsort [list $first $second]] eq {vg vss}} {
        # The well's area capacitance is counted by the junction capacitance of
        # spice/gidl_well.spice, so Magic's copy leaves this capacitor.
        set well_removed [expr {$well_area * $well_cap}]
        set remaining [expr {$farads - $well_removed}]
        if {$remaining <= 0} {
            puts stderr "$source: vg to vss holds [format %.4g $farads] F, less than the well's [format %.4g $well_removed] F"
            exit 1
        }
        set line [lreplace $line 3 3 [format %.6g $remaining]]
    }
    lappend output $line
}
lset output 0 "[lindex $output 0], one junction a finger from scripts/finger_junctions.tcl"

# CHECK
# Area and perimeter must add up to Magic's own node totals, except on the
# body net, whose dummy strips end in diffusions that no unit shares.
if {$fingers == 0 || $dummies == 0 || $well_removed == 0} {
    puts stderr "$source: no $unit_model fingers, no dummies or no vg to vss capacitor"
    exit 1
}
dict for {node total} $totals {
    if {$node eq $body} continue
    foreach sum $total expected [lrange [dict get $lumped $node] 0 1] what {area perimeter} {
        if {abs($sum - $expected) > 0.01 * $expected} {
            puts stderr "$node: the fingers' $what adds up to $sum, Magic's node to $expected"
            exit 1
        }
    }
}

spit $target "[join $output \n]\n"
puts "$target: $fingers fingers, $dummies dummies left out, [format %.1f [expr {$well_removed * 1e15}]] fF of well moved to the diode"
