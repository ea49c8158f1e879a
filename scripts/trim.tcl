# Trim code search over the six binary trim bits.

namespace eval trim {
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
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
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

# BISECTION
# measure is a command prefix that returns the frequency at a code. Frequency
# rises with code, so each bit is kept while the frequency stays at or below
# the target, and the result is the nearer of the last code below and the
# first code above.
proc trim::bisect {measure target} {
    variable last_code
    set sweep {}
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        dict set sweep $trial [{*}$measure $trial]
        check $sweep
        if {[dict get $sweep $trial] <= $target} {
            set code $trial
        }
    }
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate <= $last_code && ![dict exists $sweep $candidate]} {
            dict set sweep $candidate [{*}$measure $candidate]
        }
    }
    check $sweep
    set neighbours [dict filter $sweep script {candidate freq} {
        expr {$candidate == $code || $candidate == $code + 1}
    }]
    return [list [nearest $neighbours $target] $sweep]
}
