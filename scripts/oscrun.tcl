# Runs benches/osc.sp under the sign-off header with parameter overrides.

namespace eval oscrun {}

proc oscrun::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc oscrun::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK
# overrides is a dict of code, tstop, vsupply, temp and vref.
proc oscrun::deck {root overrides} {
    global env
    set header [slurp $env(SIGNOFF_HEADER)]
    set bench [slurp [file join $root benches osc.sp]]
    set bench [regsub {^[^\n]*\n} $bench {}]
    dict for {name value} $overrides {
        if {$name eq "temp"} {
            if {![regsub -line {^\.temp .*$} $header ".temp $value" header]} {
                error "no .temp line in $env(SIGNOFF_HEADER)"
            }
        } elseif {$name eq "vref"} {
            if {![regsub -line {^\.param vref=.*$} $header ".param vref=$value" header]} {
                error "no .param vref line in $env(SIGNOFF_HEADER)"
            }
        } elseif {![regsub -line "^\\.param $name=.*\$" $bench ".param $name=$value" bench]} {
            error "benches/osc.sp has no .param $name"
        }
    }
    return "* Badgiro oscillator run\n$header\n.include $env(SIGNOFF_NETLIST)\n$bench"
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
    return [list $folder [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]]
}

# Fails on any ngspice error or on a run that printed no frequency.
proc oscrun::finish {job} {
    lassign $job folder channel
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
    if {![dict exists $figures freq_hz] || ![string is double -strict [dict get $figures freq_hz]]} {
        error "no frequency from $folder"
    }
    return $figures
}

proc oscrun::run {name overrides} {
    return [finish [start $name $overrides]]
}

# Runs side by side, one ngspice thread each; returns their figures in order.
proc oscrun::run_all {runs} {
    set jobs {}
    foreach {name overrides} $runs {
        lappend jobs [start $name $overrides]
    }
    set results {}
    foreach job $jobs {
        lappend results [finish $job]
    }
    return $results
}
