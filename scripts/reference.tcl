# Reference figures from its runs.

namespace eval reference {}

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
