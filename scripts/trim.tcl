# Trim code search over the six binary trim bits.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval trim {
    namespace import ::files::*
    variable last_code 63
}

# SWEEP CHECKS
proc trim::check {sweep} {
    variable last_code
    if {[dict size $sweep] == 0} {
        error "empty sweep"
    }
    set previous {}
    foreach code [lsort -integer [dict keys $sweep]] {
        set freq [dict get $sweep $code]
        if {![string is integer -strict $code] || $code < 0 || $code > $last_code} {
            error "code $code is outside 0 to $last_code"
        }
        if {![string is double -strict $freq] || !($freq > 0) || $freq == Inf} {
            error "code $code has no usable frequency: '$freq'"
        }
        if {$previous ne {} && $freq <= [dict get $sweep $previous]} {
            error "frequency does not rise from code $previous to code $code"
        }
        set previous $code
    }
}

proc trim::read_sweep {path} {
    set lines [split [slurp $path] \n]
    set sweep {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)$} $line -> code freq] || ![string is double -strict $freq]} {
            error "$path:$number: expected 'code frequency', read '$line'"
        }
        set code [scan $code %d]
        if {[dict exists $sweep $code]} {
            error "$path:$number: code $code appears twice"
        }
        dict set sweep $code $freq
    }
    check $sweep
    return $sweep
}

# CHOICE
# Ties go to the lower code, which draws less current.
proc trim::nearest {sweep target} {
    check $sweep
    set best {}
    foreach code [lsort -integer [dict keys $sweep]] {
        set error [expr {abs([dict get $sweep $code] / double($target) - 1.0)}]
        if {$best eq {} || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# STEPPING FROM THE MODEL'S CODE
# measure is a command prefix that returns the transistors' frequency at a
# code. From start, which the model picked, the search steps towards the
# target until the error changes sign, then takes the nearer code of the
# bracketing pair. A model a few percent off then still yields the nearest
# code, where taking its code alone would not.
proc trim::step {measure target start} {
    variable last_code
    if {![string is integer -strict $start] || $start < 0 || $start > $last_code} {
        error "start code '$start' is outside 0 to $last_code"
    }
    set code $start
    set sweep [dict create $code [{*}$measure $code]]
    check $sweep
    set side [expr {[dict get $sweep $code] > $target ? -1 : 1}]
    while 1 {
        if {[dict get $sweep $code] == $target} {
            return [list $code $sweep]
        }
        set next [expr {$code + $side}]
        if {$next < 0 || $next > $last_code} {
            return [list $code $sweep]
        }
        dict set sweep $next [{*}$measure $next]
        check $sweep
        if {([dict get $sweep $next] > $target ? -1 : 1) != $side || [dict get $sweep $next] == $target} {
            set pair [dict filter $sweep script {candidate freq} {
                expr {$candidate == $code || $candidate == $next}
            }]
            return [list [nearest $pair $target] $sweep]
        }
        set code $next
    }
}
