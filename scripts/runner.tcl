# Runs ngspice decks side by side, each in its own folder on one thread.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval runner {
    namespace import ::files::*
    variable ended
}

# FOLDER
# A run's folder holds its deck and a .spiceinit like the one that signoff
# gives its own decks, so that includes resolve from the project root.
proc runner::prepare {folder deck} {
    file mkdir $folder
    spit [file join $folder .spiceinit] [join [list "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" \
        "setcs sourcepath = ( \$sourcepath '[pwd]' )"] \n]\n
    spit [file join $folder run.sp] $deck
}

# RUNS
# runs is a list of folder and finish pairs. Each folder's run.sp runs with its
# log in run.log, at most jobs at once, and the next run starts as soon as any
# run ends. A run that exits cleanly is handed to {*}$finish $folder, whose
# result takes the run's place in the list returned. Every run is waited for,
# also after one has failed, so that no ngspice outlives its bench, and then
# every failure is raised at once, in the order of the runs.
proc runner::run_all {jobs runs} {
    variable ended
    set queue {}
    set index 0
    foreach {folder finish} $runs {
        lappend queue [list $index $folder $finish]
        incr index
    }
    set results [lrepeat $index {}]
    set running {}
    set failures [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue next]
            lassign $next index folder finish
            set command "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"
            if {[catch {open |[list sh -c $command] r} channel]} {
                dict set failures $index "ngspice did not start in $folder: $channel"
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set [namespace current]::ended $channel]
            dict set running $channel $next
        }
        if {![dict size $running]} {
            break
        }
        vwait [namespace current]::ended
        set channel $ended
        read $channel
        if {![eof $channel]} {
            continue
        }
        lassign [dict get $running $channel] index folder finish
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            dict set failures $index "ngspice failed in $folder: $message"
        } elseif {[catch {{*}$finish $folder} result]} {
            dict set failures $index $result
        } else {
            lset results $index $result
        }
    }
    if {[dict size $failures]} {
        error [join [lmap index [lsort -integer [dict keys $failures]] {dict get $failures $index}] \n]
    }
    return $results
}
