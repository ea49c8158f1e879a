# Runs benches/osc.sp, or another deck, under the sign-off header with parameter overrides.

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] runner.tcl]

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

# MODE
# The oscillator deck of the command benches: benches/osc.sp for badgiro, and
# with the single argument on_chip benches/osc_ref.sp for badgiro_ref.
proc oscrun::mode_deck {arguments} {
    switch -exact -- $arguments {
        {} { return benches/osc.sp }
        on_chip { return benches/osc_ref.sp }
        default { error "unknown mode '$arguments', expected none or on_chip" }
    }
}

# RUN
# Returns the figures of each run in order, each a dict of figure to value.
proc oscrun::run_all {runs} {
    global env
    variable jobs
    set prepared {}
    foreach {name overrides} $runs {
        set folder [file join $env(SIGNOFF_DIR) $name]
        runner::prepare $folder [deck [pwd] $overrides]
        set needs [expr {[dict exists $overrides needs] ? [dict get $overrides needs] : "freq_hz"}]
        lappend prepared $folder [list oscrun::figures $needs]
    }
    return [runner::run_all $jobs $prepared]
}

proc oscrun::run {name overrides} {
    return [lindex [run_all [list $name $overrides]] 0]
}

# Fails on any ngspice error or on a run that lacks one of its figures.
proc oscrun::figures {needs folder} {
    set log [slurp [file join $folder run.log]]
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $log line]} {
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
