# Cycle-to-cycle jitter of the ring, estimated from the starve current noise of benches/noise.sp.

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval jitter {
    namespace import ::files::*
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable stages 9
}

# INPUTS
# Every "name = number" line of a log, as a dict.
proc jitter::figures {path} {
    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} [slurp $path]] {
        dict set figures $name $value
    }
    return $figures
}

proc jitter::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$source printed $name = $value"
    }
    return $value
}

# wrdata table with a header line of names: a dict of column name to values.
proc jitter::table {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [lindex $lines 0]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: expected [llength $names] numbers, read '$line'"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        error "$path holds no spectrum"
    }
    return $columns
}

# DEVICE NAMES
# ngspice names a device's total noise onoise.m.PATH.MODEL or onoise_PATH, and
# each of its parts with one more .PART or _PART. A total is a name whose
# parent, cut at its last dot or underscore, is no vector.
proc jitter::totals {names} {
    set known {}
    foreach name $names {
        dict set known $name 1
    }
    set totals {}
    foreach name $names {
        if {![string match onoise?* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        if {[regexp {^(.*)[._][^._]+$} $name - parent] && [dict exists $known $parent]} {
            continue
        }
        lappend totals $name
    }
    return $totals
}

# Instance path of a total, without the device letter and the kit's inner device.
proc jitter::path {total} {
    if {[regexp {^onoise\.[md]\.(.*)\.[md][^.]*$} $total - path]
        || [regexp {^onoise_[md]\.(.*)\.[md][^.]*$} $total - path]
        || [regexp {^onoise_(.*)$} $total - path]} {
        return [split $path .]
    }
    error "unexpected noise vector $total"
}

# Device lines of the run's deck and cells: a dict of subcircuit to device to tokens.
proc jitter::netlist {folder} {
    set devices {}
    foreach file {run.sp cells.spice} {
        set cell {}
        foreach line [split [string tolower [slurp [file join $folder $file]]] \n] {
            if {[regexp {^\.subckt\s+(\S+)} $line - name]} {
                set cell $name
            } elseif {[regexp {^\.ends} $line]} {
                set cell {}
            } elseif {[regexp {^[a-z]\S*\s} $line]} {
                set tokens {}
                foreach token [regexp -all -inline {\S+} $line] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend tokens $token
                }
                dict set devices $cell [lindex $tokens 0] [lrange $tokens 1 end]
            }
        }
    }
    return $devices
}

# The leaf device's model and nets, found by walking the path from the top.
proc jitter::label {devices path} {
    if {$path eq "rshot"} {
        return "rshot (shot noise of the array current)"
    }
    set cell {}
    foreach name $path {
        if {![dict exists $devices $cell $name]} {
            return [join $path .]
        }
        set tokens [dict get $devices $cell $name]
        set cell [lindex $tokens end]
    }
    regsub {^sky130_fd_pr__} [lindex $tokens end] {} model
    return "[join $path .] ($model [lrange $tokens 0 end-1])"
}

# SHARES
# Each device's share of the output noise power at every point of a raw file.
proc jitter::shares {folder file} {
    lassign [raw::read [file join $folder $file]] names rows
    set totals [totals $names]
    set output [lsearch -exact $names onoise_spectrum]
    set frequency [lsearch -exact $names frequency]
    if {$output < 0 || $frequency < 0 || [llength $totals] == 0} {
        error "$file has no output noise or no device shares"
    }
    set columns {}
    foreach total $totals {
        dict set columns $total [lsearch -exact $names $total]
    }
    set result {}
    foreach row $rows {
        set density [lindex $row $output]
        set power 0.0
        set devices {}
        dict for {total column} $columns {
            set value [expr {[lindex $row $column] ** 2}]
            set power [expr {$power + $value}]
            dict set devices $total $value
        }
        # A device with negative noise power would show here as a sum that falls short.
        set total_power [expr {$density ** 2}]
        if {abs($power / $total_power - 1.0) > 0.01} {
            error "$file: device shares add up to [expr {$power / $total_power}] of the output noise"
        }
        lappend result [list [lindex $row $frequency] $total_power $devices]
    }
    return $result
}

proc jitter::report {folder file title count} {
    set devices [netlist $folder]
    foreach point [shares $folder $file] {
        lassign $point frequency power shares
        set frequency [format %g $frequency]
        if {$frequency ni {1 1000}} {
            continue
        }
        set density [expr {1e15 * sqrt($power)}]
        puts [format "%s at %s Hz: %.3g fA/rtHz" $title $frequency $density]
        set blocks {}
        foreach total [dict keys $shares] {
            set block [lindex [path $total] 0]
            if {![dict exists $blocks $block]} {
                dict set blocks $block 0.0
            }
            dict set blocks $block [expr {[dict get $blocks $block] + [dict get $shares $total]}]
        }
        set line {}
        foreach {block value} [lsort -stride 2 -index 1 -real -decreasing $blocks] {
            if {$value / $power >= 0.005} {
                lappend line [format "%s %.1f%%" $block [expr {100.0 * $value / $power}]]
            }
        }
        puts "  blocks: [join $line {, }]"
        foreach {total value} [lrange [lsort -stride 2 -index 1 -real -decreasing $shares] 0 [expr {2 * $count - 1}]] {
            puts [format "  %5.1f%%  %s" [expr {100.0 * $value / $power}] [label $devices [path $total]]]
        }
    }
}

# INTEGRALS
# Variance of the difference of two successive periods, in s^2.
#
# Own noise: each of the 18 charging intervals of a period (T/18 long) is
# timed by its own starve device, whose noise counts only during that
# interval, with the weight (sin(pi f T/18)/(pi f))^2 |2 sin(pi f T)|^2.
#
# Shared noise: the bias lines move every starve current together, so the
# whole period integrates it as frequency noise, with the weight
# (sin(pi f T)/(pi f))^2 |2 sin(pi f T)|^2. It is the mean current's noise
# less a quarter of each sensed device's own.
#
# The table is interpolated log-log and integrated by the trapezoidal rule
# in steps of at most 2% of f and 1/(32 T). Its last values are carried
# beyond its end with the weights' averages.
proc jitter::variances {spectrum period current_n current_p} {
    variable pi
    variable stages
    set window [expr {$period / (2.0 * $stages)}]
    set current [expr {0.5 * ($current_n + $current_p)}]
    set freqs [dict get $spectrum frequency]
    set own_n [dict get $spectrum own_n]
    set own_p [dict get $spectrum own_p]
    set mean [dict get $spectrum s_sum]
    foreach column {own_n own_p mean} {
        foreach value [set $column] {
            if {!($value > 0)} {
                error "the $column column holds $value"
            }
        }
    }

    set step_max [expr {1.0 / (32.0 * $period)}]
    set own 0.0
    set shared 0.0
    set previous {}
    for {set k 0} {$k < [llength $freqs] - 1} {incr k} {
        set f0 [lindex $freqs $k]
        set f1 [lindex $freqs $k+1]
        set span [expr {log($f1 / $f0)}]
        foreach column {own_n own_p mean} {
            set v0 [lindex [set $column] $k]
            set v1 [lindex [set $column] $k+1]
            set base($column) $v0
            set slope($column) [expr {log($v1 / $v0) / $span}]
        }
        set f $f0
        while 1 {
            set ratio [expr {log($f / $f0)}]
            set sn [expr {$base(own_n) * exp($slope(own_n) * $ratio)}]
            set sp [expr {$base(own_p) * exp($slope(own_p) * $ratio)}]
            set sm [expr {$base(mean) * exp($slope(mean) * $ratio)}]
            set bias [expr {max($sm - 0.25 * ($sn + $sp), 0.0)}]
            set w [expr {$pi * $f}]
            set difference [expr {4.0 * sin($w * $period) ** 2}]
            set gated [expr {(sin($w * $window) / $w) ** 2 * $difference}]
            set whole [expr {(sin($w * $period) / $w) ** 2 * $difference}]
            set value_own [expr {$stages * ($sn / $current_n ** 2 + $sp / $current_p ** 2) * $gated}]
            set value_shared [expr {$bias / $current ** 2 * $whole}]
            if {$previous ne {}} {
                lassign $previous f_before own_before shared_before
                set own [expr {$own + 0.5 * ($f - $f_before) * ($value_own + $own_before)}]
                set shared [expr {$shared + 0.5 * ($f - $f_before) * ($value_shared + $shared_before)}]
            }
            set previous [list $f $value_own $value_shared]
            if {$f >= $f1} {
                break
            }
            set f [expr {min($f + min(0.02 * $f, $step_max), $f1)}]
        }
    }

    # TAIL
    # Beyond the table the weights average to 1/(pi f)^2 and 3/(2 (pi f)^2).
    set f_end [lindex $freqs end]
    set tail [expr {1.0 / ($pi ** 2 * $f_end)}]
    set own [expr {$own + $stages * ([lindex $own_n end] / $current_n ** 2 + [lindex $own_p end] / $current_p ** 2) * $tail}]
    set bias_end [expr {max([lindex $mean end] - 0.25 * ([lindex $own_n end] + [lindex $own_p end]), 0.0)}]
    set shared [expr {$shared + $bias_end / $current ** 2 * 1.5 * $tail}]
    return [list $own $shared]
}

# Reset noise of the ring nodes. Each interval starts from a node that the
# conducting half left with kT/C on it, worth kT C/I^2 in time. C is taken
# as I T/(18 VDD/2), the charge that moves a node by half the supply in one
# interval, which is more than the gate area of the load and the next stage
# gives.
proc jitter::ring_variance {period current supply temperature} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    return [expr {2.0 * $kt * $period / (0.5 * $supply * $current)}]
}

# MAIN
proc jitter::main {noise_folder vref_log} {
    variable charge
    set noise_log [file join $noise_folder run.log]
    set figures [figures $noise_log]
    foreach name {istarve_n_pa istarve_p_pa vdd_v} {
        set $name [figure $figures $name $noise_log]
    }
    if {![dict exists $figures temp_c] || ![string is double -strict [dict get $figures temp_c]]} {
        error "$noise_log printed no temp_c"
    }
    set temperature [dict get $figures temp_c]
    set freq [figure [figures $vref_log] freq_hz $vref_log]
    set period [expr {1.0 / $freq}]
    set current_n [expr {1e-12 * $istarve_n_pa}]
    set current_p [expr {1e-12 * $istarve_p_pa}]
    set current [expr {0.5 * ($current_n + $current_p)}]

    report $noise_folder shares_n.raw "n starve current" 6
    report $noise_folder shares_p.raw "p starve current" 6

    set spectrum [table [file join $noise_folder spectrum.txt]]
    lassign [variances $spectrum $period $current_n $current_p] own shared
    set ring [ring_variance $period $current $vdd_v $temperature]
    set total [expr {$own + $shared + $ring}]

    # WHITE CHECK
    # sigma_T^2 = S T/(2 I^2) for one period from the own-device floor, and
    # sqrt(2) sigma_T between two periods, against the integral above.
    set floor [expr {0.5 * ([lindex [dict get $spectrum own_n] end] / $current_n ** 2
                            + [lindex [dict get $spectrum own_p] end] / $current_p ** 2)}]
    set sigma_floor [expr {sqrt($floor * $period / 2.0)}]
    set sigma_shot [expr {sqrt(2.0 * $charge / $current * $period / 2.0)}]
    puts [format "period %.4g ms at %.4g Hz, starve currents %.4g pA (n) and %.4g pA (p)" \
        [expr {1e3 * $period}] $freq $istarve_n_pa $istarve_p_pa]
    puts [format "white floor of the own devices: S T/(2 I^2) gives %.4g us a period, %.4g us between periods" \
        [expr {1e6 * $sigma_floor}] [expr {1e6 * sqrt(2.0) * $sigma_floor}]]
    puts [format "at 2qI the same would be %.4g us a period, %.4g us between periods" \
        [expr {1e6 * $sigma_shot}] [expr {1e6 * sqrt(2.0) * $sigma_shot}]]

    puts "own_us = [expr {1e6 * sqrt($own)}]"
    puts "shared_us = [expr {1e6 * sqrt($shared)}]"
    puts "ring_reset_us = [expr {1e6 * sqrt($ring)}]"
    puts "jitter_cc_us = [expr {1e6 * sqrt($total)}]"
    puts "jitter_cc_ppm = [expr {1e6 * sqrt($total) / $period}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/jitter.tcl NOISE_RUN_FOLDER VREF_LOG"
        exit 2
    }
    if {[catch {jitter::main {*}$argv} message]} {
        puts stderr "jitter estimate failed: $message"
        exit 1
    }
}
