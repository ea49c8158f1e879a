# Usage: tclsh scripts/reference_char.tcl BUILD CSV CORNER..., once make reference-char has run each corner under BUILD/CORNER and the tt samples under BUILD/tt_samples.

set root [pwd]
source [file join $root scripts reference.tcl]

lassign $argv build csv
set corners [lrange $argv 2 end]
set candidates {three single leaf}

if {[catch {
    if {![llength $corners]} {
        error "usage: tclsh scripts/reference_char.tcl BUILD CSV CORNER..."
    }
    set runs {}
    foreach corner $corners {
        dict set runs $corner [reference::read_figures [file join $build $corner spec reference_char $corner command.log]]
    }

    # MISMATCH AT TT
    set logs [glob -nocomplain -directory [file join $build tt_samples spec reference_char] tt_sample_*/command.log]
    if {[llength $logs] < 2} {
        error "fewer than two samples under [file join $build tt_samples]"
    }
    set samples [lmap log [lsort -dictionary $logs] {reference::read_figures $log}]

    set table [reference::table $candidates $runs tt $samples]
    set commit [exec git -C $root describe --always --dirty]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set note "# Written by make reference-char (scripts/reference_char.tcl) on $date from commit $commit;"
    append note " schematic figures: the leaf from xschem/reference.sch, the rival stacks from benches/reference_candidates.spice\n"
    files::spit $csv $note$table
    puts -nonewline $table
} message]} {
    puts stderr $message
    exit 1
}
