# Fits the parameters of model/badgiro.va to block runs at one corner.

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval fit {
    variable reference $::model::t0 ;# K, where every temperature term is one
    variable nominal_vdd 1.8
    variable fixed_units 32
    variable ea 0.8                 ;# eV, from the array current at 45 C at tt, ss and ff
    variable i_ref 90e-12
}

# LINEAR ALGEBRA
# Least-squares line through the points; returns slope and intercept.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points, got [llength $xs] and [llength $ys] values"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a line needs two different abscissas"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Solves the square system rows * x = rhs by elimination with partial pivoting.
proc fit::solve {rows rhs} {
    set size [llength $rhs]
    set matrix {}
    foreach row $rows value $rhs {
        if {[llength $row] != $size} {
            error "system is not square"
        }
        lappend matrix [concat $row $value]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set entry $column} {$entry <= $size} {incr entry} {
                lset matrix $row $entry [expr {[lindex $matrix $row $entry] - $factor * [lindex $matrix $column $entry]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / double([lindex $matrix $row $row])}]
    }
    return $solution
}

# Coefficients of the first n basis functions through n points exactly.
proc fit::exact {basis xs ys} {
    set count [llength $xs]
    if {$count < 1 || $count > [llength $basis]} {
        error "need 1 to [llength $basis] points, got $count"
    }
    set rows {}
    foreach x $xs {
        set row {}
        foreach function [lrange $basis 0 [expr {$count - 1}]] {
            lappend row [{*}$function $x]
        }
        lappend rows $row
    }
    set coefficients [solve $rows $ys]
    while {[llength $coefficients] < [llength $basis]} {
        lappend coefficients 0.0
    }
    return $coefficients
}

# BASIS FUNCTIONS
proc fit::one {x} { return 1.0 }
proc fit::first {origin x} { return [expr {$x - $origin}] }
proc fit::second {origin x} { return [expr {($x - $origin) ** 2}] }

# Junction law in the temperature in C, one at the reference temperature.
proc fit::junction {temp} {
    variable ea
    return [model::junction $ea $temp]
}

# ARRAY
# table is a dict of temperature (C) to a dict of code to the array current (A).
# At each temperature a line in the number of units gives the unit current
# and the code-independent leakage, and each is then split into a part linear
# in temperature and a junction part.
proc fit::array {table} {
    variable reference
    variable fixed_units
    set temps [lsort -real [dict keys $table]]
    set units {}
    set leaks {}
    foreach temp $temps {
        set counts {}
        set currents {}
        dict for {code current} [dict get $table $temp] {
            if {![string is double -strict $current] || !($current > 0)} {
                error "array current at code $code and $temp C is '$current'"
            }
            lappend counts [expr {$fixed_units + $code}]
            lappend currents $current
        }
        lassign [line $counts $currents] unit leak
        lappend units $unit
        lappend leaks $leak
    }
    set origin [expr {$reference - 273.15}]
    set basis [list fit::one [list fit::first $origin] fit::junction]
    lassign [exact $basis $temps $units] gidl gidl_slope junction
    lassign [exact $basis $temps $leaks] leak leak_slope leak_junction
    variable ea
    return [dict create ea $ea \
        i_gidl $gidl tc_gidl [expr {$gidl == 0 ? 0.0 : $gidl_slope / $gidl}] i_junction $junction \
        i_leak $leak tc_leak [expr {$leak == 0 ? 0.0 : $leak_slope / $leak}] i_leak_junction $leak_junction]
}

# Conditions (vdd, temp) of charge whose element at index equals value: the
# other element and the charge over scale, as two lists.
proc fit::slice {charge index value scale} {
    set xs {}
    set ys {}
    dict for {condition charge_value} $charge {
        if {[lindex $condition $index] == $value} {
            lappend xs [lindex $condition [expr {1 - $index}]]
            lappend ys [expr {$charge_value / $scale}]
        }
    }
    return [list $xs $ys]
}

# RING
# runs is a list of dicts with vdd, temp, ivg (A) and freq (Hz). Runs at two
# currents under one condition give the exponent, and the charge per period
# follows the supply at the corner's temperature and the temperature at the
# corner's supply.
proc fit::ring {runs vdd temp} {
    variable reference
    variable nominal_vdd
    variable i_ref
    set groups {}
    foreach run $runs {
        foreach key {vdd temp ivg freq} {
            if {![dict exists $run $key] || ![string is double -strict [dict get $run $key]]} {
                error "ring run without a usable $key: $run"
            }
        }
        foreach key {vdd ivg freq} {
            if {!([dict get $run $key] > 0) || [dict get $run $key] == Inf} {
                error "ring run without a usable $key: $run"
            }
        }
        dict lappend groups [list [dict get $run vdd] [dict get $run temp]] $run
    }

    # EXPONENT
    set exponents {}
    dict for {condition members} $groups {
        if {[llength $members] == 2} {
            lassign $members low high
            set ratio [expr {[dict get $high ivg] / [dict get $low ivg]}]
            if {abs(log($ratio)) < 0.1} {
                error "ring runs at $condition are too close in current to give an exponent"
            }
            lappend exponents [expr {log([dict get $high freq] / [dict get $low freq]) / log($ratio)}]
        }
    }
    if {[llength $exponents] == 0} {
        error "no condition with two ring currents"
    }
    set beta [expr {[tcl::mathop::+ {*}$exponents] / [llength $exponents]}]

    # CHARGE PER CONDITION
    set charge {}
    dict for {condition members} $groups {
        set sum 0.0
        foreach run $members {
            set current [dict get $run ivg]
            set sum [expr {$sum + log($current / [dict get $run freq] * ($current / $i_ref) ** ($beta - 1))}]
        }
        dict set charge $condition [expr {exp($sum / [llength $members])}]
    }

    # SUPPLY AT THE CORNER TEMPERATURE
    lassign [slice $charge 1 $temp 1.0] supplies values
    if {[llength $supplies] == 0} {
        error "no ring runs at the corner temperature, $temp C"
    }
    set basis [list fit::one [list fit::first $nominal_vdd] [list fit::second $nominal_vdd]]
    lassign [exact $basis $supplies $values] scale slope curve
    set qv1 [expr {$slope / $scale}]
    set qv2 [expr {$curve / $scale}]
    set dv [expr {$vdd - $nominal_vdd}]
    set supply_factor [expr {1 + $qv1 * $dv + $qv2 * $dv ** 2}]

    # TEMPERATURE AT THE CORNER SUPPLY
    lassign [slice $charge 0 $vdd $supply_factor] temps values
    if {[llength $temps] == 0} {
        error "no ring runs at the corner supply, $vdd V"
    }
    set origin [expr {$reference - 273.15}]
    set basis [list fit::one [list fit::first $origin] [list fit::second $origin]]
    lassign [exact $basis $temps $values] q0 slope curve
    return [dict create beta $beta i_ref $i_ref q0 $q0 qv1 $qv1 qv2 $qv2 \
        qt1 [expr {$slope / $q0}] qt2 [expr {$curve / $q0}]]
}

# BLOCK RUNS
# Overrides for oscrun::run of the clamped array at codes 0, 32 and 63, and
# its currents (A) by code.
proc fit::array_run {overrides} {
    return [dict merge {deck benches/array_clamped.sp needs {i0_pa i32_pa i63_pa}} $overrides]
}

proc fit::array_currents {figures} {
    set currents {}
    foreach code {0 32 63} {
        dict set currents $code [expr {1e-12 * [dict get $figures i${code}_pa]}]
    }
    return $currents
}

# Overrides for the ring and buffer drawing current (A) from vg, and the run
# of fit::ring that its figures give.
proc fit::ring_run {current overrides} {
    set ibias [format %.6gp [expr {1e12 * $current}]]
    return [dict merge [list deck benches/ring_bias.sp ibias $ibias needs {freq_hz ivg_pa}] $overrides]
}

proc fit::ring_point {vdd temp figures} {
    return [dict create vdd $vdd temp $temp ivg [expr {1e-12 * [dict get $figures ivg_pa]}] freq [dict get $figures freq_hz]]
}

# AGREEMENT
# Largest |model / transistors - 1| over the codes of transistors.
proc fit::worst_error {model transistors} {
    if {[dict size $transistors] == 0} {
        error "no transistor frequencies"
    }
    set worst 0.0
    dict for {code reference} $transistors {
        if {![dict exists $model $code]} {
            error "no model frequency at code $code"
        }
        set value [dict get $model $code]
        foreach number [list $value $reference] {
            if {![string is double -strict $number] || !($number > 0) || $number == Inf} {
                error "code $code has no usable frequency: '$number'"
            }
        }
        set worst [expr {max($worst, abs($value / $reference - 1.0))}]
    }
    return $worst
}
