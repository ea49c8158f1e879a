#!/usr/bin/env tclsh
# usage: tclsh scripts/netlist_diff.tcl BEFORE.spice AFTER.spice (exits 1 on any difference)

# READ ONE NETLIST
# Every subcircuit in the file is read. An internal net is renamed after the
# device terminals it joins, because xschem numbers unlabelled nets in drawing order.
proc devices {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text

    set headers {}
    set lines {}
    set subckt ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            lappend headers "$subckt $ports"
            set parsed {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set lines [concat $lines [normalise $subckt $ports $parsed]]
            continue
        }
        if {[string match .* $line]} continue
        set words {}
        set params {}
        foreach token [regexp -all -inline {[^\s=]+='[^']*'|\S+} $line] {
            if {[string first = $token] >= 0} {
                lappend params $token
            } else {
                lappend words $token
            }
        }
        lappend parsed [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1] [lsort $params]]
    }
    return [list [lsort $headers] [lsort $lines]]
}

proc normalise {subckt ports parsed} {
    array set hits {}
    foreach device $parsed {
        lassign $device name model nodes
        set index 0
        foreach node $nodes {
            lappend hits($node) $name.$index
            incr index
        }
    }
    set lines {}
    foreach device $parsed {
        lassign $device name model nodes params
        set named {}
        foreach node $nodes {
            if {$node in $ports} {
                lappend named $node
            } else {
                lappend named "{[join [lsort $hits($node)] ,]}"
            }
        }
        lappend lines "$subckt/$name $model $named $params"
    }
    return $lines
}

# COMPARE
lassign $argv before after
lassign [devices $before] ports_before lines_before
lassign [devices $after] ports_after lines_after

set status 0
if {$ports_before ne $ports_after} {
    puts "subcircuit lines differ: $ports_before | $ports_after"
    set status 1
}
foreach line $lines_before {
    if {$line ni $lines_after} {
        puts "only in $before: $line"
        set status 1
    }
}
foreach line $lines_after {
    if {$line ni $lines_before} {
        puts "only in $after: $line"
        set status 1
    }
}
set verdict [expr {$status ? "DIFFERENT" : "same"}]
puts "[file rootname [file tail $after]]: [llength $lines_before] devices before, [llength $lines_after] after, $verdict"
exit $status
