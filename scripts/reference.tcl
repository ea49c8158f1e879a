# Reference figures from its runs.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval reference {
    namespace import ::files::*
    variable cell_low 0.15  ;# V, a cell outside this window is a false operating point
    variable cell_high 0.7
}

# table is a dict of temperature (C) to vref (V). Returns the largest
# |vref(T) - vref(at)| in mV over the table, which must hold at and at least
# one other temperature.
proc reference::drift_mv {table at} {
    if {![dict exists $table $at]} {
        error "no vref at $at C"
    }
    if {[dict size $table] < 2} {
        error "vref at one temperature only"
    }
    set origin [dict get $table $at]
    set worst 0.0
    dict for {temp vref} $table {
        if {![string is double -strict $vref] || ![string is double -strict $temp]} {
            error "vref at '$temp' C is '$vref'"
        }
        set drift [expr {1e3 * abs($vref - $origin)}]
        if {$drift > $worst} {
            set worst $drift
        }
    }
    return $worst
}

# RUN LOG
# Fails on an ngspice error or an analysis that gave up.
proc reference::check_log {log} {
    foreach pattern {{^\s*(Error|ERROR)\M.*$} {^.*simulation\(s\) aborted.*$} {^.*[Tt]imestep too small.*$}} {
        if {[regexp -line $pattern $log line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# Operating points from the deck's lines "point TEMP SUPPLY VREF CURRENT CELL...",
# each returned as a dict of temp (C), supply (V), vref (V), current (A) and
# cells (V, bottom first). Every line must have exactly cells cell voltages.
proc reference::points {log cells} {
    set points {}
    foreach line [regexp -all -line -inline {^point\M.*$} $log] {
        set words [lrange [split [string trim $line]] 1 end]
        set words [lsearch -all -inline -not -exact $words {}]
        if {[llength $words] != 4 + $cells} {
            error "garbled point line '$line': expected [expr {4 + $cells}] numbers"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "garbled point line '$line': '$word' is not a number"
            }
        }
        lassign $words temp supply vref current
        lappend points [dict create temp $temp supply $supply vref $vref current $current cells [lrange $words 4 end]]
    }
    if {![llength $points]} {
        error "no operating point in the log"
    }
    return $points
}

# Returns the lowest and highest cell voltage over every point, and fails when
# one lies outside cell_low to cell_high.
proc reference::cell_range {points} {
    variable cell_low
    variable cell_high
    set lowest Inf
    set highest -Inf
    foreach point $points {
        set cell 0
        foreach voltage [dict get $point cells] {
            incr cell
            if {$voltage < $cell_low || $voltage > $cell_high} {
                error "cell $cell at $voltage V ([dict get $point temp] C, [dict get $point supply] V) is outside $cell_low to $cell_high V, a false operating point"
            }
            set lowest [expr {min($lowest, $voltage)}]
            set highest [expr {max($highest, $voltage)}]
        }
    }
    return [list $lowest $highest]
}

# One figure (vref, current) at one temperature and supply, which must appear once.
proc reference::value {points temp supply figure} {
    set found {}
    foreach point $points {
        if {[dict get $point temp] == $temp && [dict get $point supply] == $supply} {
            lappend found [dict get $point $figure]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] points at $temp C and $supply V"
    }
    return [lindex $found 0]
}

# Dict of temperature to vref at one supply, for drift_mv.
proc reference::column {points supply} {
    set table {}
    foreach point $points {
        if {[dict get $point supply] == $supply} {
            if {[dict exists $table [dict get $point temp]]} {
                error "two points at [dict get $point temp] C and $supply V"
            }
            dict set table [dict get $point temp] [dict get $point vref]
        }
    }
    if {![dict size $table]} {
        error "no point at $supply V"
    }
    return $table
}

# Largest, over the temperatures, of vref's spread over supply, in mV.
proc reference::line_mv {points} {
    set by_temp {}
    foreach point $points {
        dict lappend by_temp [dict get $point temp] [dict get $point vref]
    }
    set worst 0.0
    dict for {temp values} $by_temp {
        if {[llength $values] < 2} {
            error "one supply only at $temp C"
        }
        set spread [expr {1e3 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
        set worst [expr {max($worst, $spread)}]
    }
    return $worst
}

# SETTLING
# Time and value pairs from ngspice's wrdata of one vector.
proc reference::read_wave {path} {
    set wave {}
    set number 0
    set last -Inf
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [lsearch -all -inline -not -exact [split [string trim $line]] {}]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
            error "$path:$number: expected a time and a value"
        }
        lassign $words time value
        if {$time < $last} {
            error "$path:$number: time runs backwards"
        }
        set last $time
        lappend wave $time $value
    }
    if {[llength $wave] < 4} {
        error "$path: fewer than two points"
    }
    return $wave
}

# Milliseconds from ramp_end (s) until the wave stays within band (V) of dc,
# taken where it last leaves the band, between samples. A wave that is
# already inside by ramp_end gives 0, and one that ends outside fails.
proc reference::settle_ms {wave dc ramp_end band} {
    set outside -1
    set index 0
    foreach {time value} $wave {
        if {abs($value - $dc) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside == $index - 1} {
        set value [lindex $wave end]
        error "vref ends [format %.3g [expr {1e3 * abs($value - $dc)}]] mV from its DC value"
    }
    if {$outside < 0} {
        return 0.0
    }
    lassign [lrange $wave [expr {2 * $outside}] [expr {2 * $outside + 3}]] time_out value_out time_in value_in
    set edge [expr {$value_out > $dc ? $dc + $band : $dc - $band}]
    set settled [expr {$time_out + ($edge - $value_out) * ($time_in - $time_out) / ($value_in - $value_out)}]
    return [expr {1e3 * max(0.0, $settled - $ramp_end)}]
}

# SUMMARY
# Dict of the "name = number" lines of a bench log.
proc reference::read_figures {path} {
    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} [slurp $path]] {
        dict set figures $name $value
    }
    return $figures
}

proc reference::figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no $name"
    }
    return [dict get $figures $name]
}

# Mean, sample standard deviation, least and greatest of two or more numbers.
proc reference::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two or more values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# CSV lines, header first, of each corner's figures for each candidate (name
# prefix), and the spread of vref over samples, a list of figure dicts, on the
# rows of samples_corner.
proc reference::table {candidates runs samples_corner samples} {
    set lines [list "candidate,corner,vref_v,drift_mv,line_mv,current_pa,current_70_pa,settle_ms,samples,vref_mean_v,vref_sigma_mv,vref_min_v,vref_max_v"]
    if {[llength $samples] && ![dict exists $runs $samples_corner]} {
        error "samples at $samples_corner, which has no run"
    }
    dict for {corner figures} $runs {
        foreach candidate $candidates {
            set row [list $candidate $corner]
            foreach {name format} {vref_v %.5f drift_mv %.2f line_mv %.2f current_pa %.1f current_70_pa %.1f} {
                lappend row [format $format [figure $figures ${candidate}_$name]]
            }
            if {[dict exists $figures ${candidate}_settle_ms]} {
                lappend row [format %.1f [figure $figures ${candidate}_settle_ms]]
            } else {
                lappend row {}
            }
            if {$corner eq $samples_corner && [llength $samples]} {
                set values [lmap sample $samples {figure $sample ${candidate}_vref_v}]
                lassign [spread $values] mean sigma least greatest
                lappend row [llength $values] [format %.5f $mean] [format %.2f [expr {1e3 * $sigma}]] \
                    [format %.5f $least] [format %.5f $greatest]
            } else {
                lappend row {} {} {} {} {}
            }
            lappend lines [join $row ,]
        }
    }
    return [join $lines \n]\n
}
