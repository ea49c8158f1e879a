# Runs benches/osc.sp, or another deck, under the sign-off header with parameter overrides.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval oscrun {
    namespace import ::files::*
    variable jobs 4  ;# ngspice runs side by side, one thread each
}

# DECK
# overrides is a dict of the deck's own parameters (code, tstop, vsupply and
# so on), of temp and vref, which the header sets, and of deck and needs, which
# name the bench file and the figures that its log must hold.
proc oscrun::deck {root overrides} {
    global env
    set header [slurp $env(SIGNOFF_HEADER)]
    set file [expr {[dict exists $overrides deck] ? [dict get $overrides deck] : "benches/osc.sp"}]
    set bench [slurp [file join $root $file]]
    set bench [regsub {^[^\n]*\n} $bench {}]
    dict for {name value} [dict remove $overrides deck needs] {
        if {$name eq "temp"} {
            if {![regsub -line {^\.temp .*$} $header ".temp $value" header]} {
                error "no .temp line in $env(SIGNOFF_HEADER)"
            }
        } elseif {$name eq "vref"} {
            if {![regsub -line {^\.param vref=.*$} $header ".param vref=$value" header]} {
                error "no .param vref line in $env(SIGNOFF_HEADER)"
            }
        } elseif {![regsub -line "^\\.param $name=.*\$" $bench ".param $name=$value" bench]} {
            error "$file has no .param $name"
        }
    }
    return "* Badgiro run of $file\n$header\n.include $env(SIGNOFF_NETLIST)\n$bench"
}

# RUN
# A run's folder holds its deck, its log and a .spiceinit like the one that
# signoff gives its own decks, so that includes resolve from the project root.
proc oscrun::start {name overrides} {
    global env
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    spit [file join $folder .spiceinit] [join [list "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" \
        "setcs sourcepath = ( \$sourcepath '[pwd]' )"] \n]\n
    spit [file join $folder run.sp] [deck [pwd] $overrides]
    set needs [expr {[dict exists $overrides needs] ? [dict get $overrides needs] : "freq_hz"}]
    return [list $folder [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r] $needs]
}

# Fails on any ngspice error or on a run that lacks one of its figures.
proc oscrun::finish {job} {
    lassign $job folder channel needs
    set status [catch {close $channel} message]
    set log [slurp [file join $folder run.log]]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} $log line]} {
        error "ngspice error in $folder: $line"
    }
    set figures {}
    foreach {- figure value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        dict set figures $figure $value
    }
    foreach figure $needs {
        if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
            error "no $figure from $folder"
        }
    }
    return $figures
}

proc oscrun::run {name overrides} {
    return [finish [start $name $overrides]]
}

# Runs side by side, at most jobs at a time; returns their figures in order.
proc oscrun::run_all {runs} {
    variable jobs
    set running {}
    set results {}
    foreach {name overrides} $runs {
        if {[llength $running] >= $jobs} {
            lappend results [finish [lindex $running 0]]
            set running [lrange $running 1 end]
        }
        lappend running [start $name $overrides]
    }
    foreach job $running {
        lappend results [finish $job]
    }
    return $results
}
