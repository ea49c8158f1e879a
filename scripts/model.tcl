# Frequency equation and ngspice runs of the Verilog-A model in model/badgiro.va.

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] runner.tcl]

namespace eval model {
    namespace import ::files::*
    variable source [file join [file dirname [file dirname [file normalize [info script]]]] model badgiro.va]
    variable defaults {}
    variable jobs 2                     ;# ngspice sessions side by side
    variable k_boltzmann 8.617333262e-5 ;# eV/K
    variable t0 300.15                  ;# K
}

# A plain decimal number, as ngspice reads it on a .model line.
proc model::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# DEFAULTS
# Read from the module's parameter lines, so that the equation here takes
# the same defaults as the module.
proc model::read_defaults {} {
    variable source
    variable defaults
    foreach {- name value} [regexp -all -line -inline {^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)} [slurp $source]] {
        if {![number $value]} {
            error "$source: parameter $name has no numeric default: '$value'"
        }
        dict set defaults $name $value
    }
    if {![dict size $defaults]} {
        error "$source: no parameters"
    }
}
model::read_defaults

# Merges parameters into the defaults after checking every name and value.
proc model::settings {parameters} {
    variable defaults
    if {[catch {dict size $parameters}]} {
        error "parameters are not a dict: '$parameters'"
    }
    set merged $defaults
    dict for {name value} $parameters {
        if {![dict exists $defaults $name]} {
            error "unknown model parameter '$name'"
        }
        if {![number $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        dict set merged $name $value
    }
    return $merged
}

# Returns code, temp, vdd and vref of a point, vref 1.45 V when it is left out.
proc model::point {point} {
    if {[catch {dict size $point}]} {
        error "point is not a dict: '$point'"
    }
    foreach key [dict keys $point] {
        if {$key ni {code temp vdd vref}} {
            error "unknown point key '$key' in '$point'"
        }
    }
    foreach key {code temp vdd} {
        if {![dict exists $point $key]} {
            error "point has no $key: '$point'"
        }
    }
    set code [dict get $point code]
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code '$code' is not an integer from 0 to 63"
    }
    set values [list [expr {int($code)}]]
    foreach key {temp vdd vref} {
        set value 1.45
        if {[dict exists $point $key]} {
            set value [dict get $point $key]
        }
        if {![number $value]} {
            error "point $key is not a number: '$value'"
        }
        lappend values $value
    }
    if {[lindex $values 2] <= 0} {
        error "point vdd must be positive: '$point'"
    }
    return $values
}

# EQUATION
# Smooth max(value, least), as the module floors the current and the charge.
proc model::soft_floor {value least width} {
    set margin [expr {($value - $least) / $width}]
    if {$margin > 0} {
        return [expr {$value + $width * log(1 + exp(-$margin))}]
    }
    return [expr {$least + $width * log(1 + exp($margin))}]
}

# Junction law at temp (C) for activation energy ea (eV), one at t0.
proc model::junction {ea temp} {
    variable k_boltzmann
    variable t0
    return [expr {exp($ea / $k_boltzmann * (1.0 / $t0 - 1.0 / ($temp + 273.15)))}]
}

proc model::frequency {parameters point} {
    variable t0
    set settings [settings $parameters]
    lassign [point $point] code temp vdd vref
    dict with settings {}

    set dtemp [expr {$temp + 273.15 - $t0}]
    set junction [junction $ea $temp]
    set i_unit [expr {$i_gidl * (1 + $tc_gidl * $dtemp) + $i_junction * $junction}]
    set i_code_free [expr {$i_leak * (1 + $tc_leak * $dtemp) + $i_leak_junction * $junction}]
    set i_array [expr {((32 + $code) * $i_unit + $i_code_free) * exp(($vref - $vref0) / $v_gidl)}]
    set i_array [soft_floor $i_array 1e-21 1e-21]

    set dv [expr {$vdd - 1.8}]
    set q [expr {$q0 * (1 + $qv1 * $dv + $qv2 * $dv * $dv) * (1 + $qt1 * $dtemp + $qt2 * $dtemp * $dtemp)}]
    set q [soft_floor $q [expr {0.05 * $q0}] [expr {0.01 * $q0}]]
    return [expr {$i_array / $q * pow($i_array / $i_ref, $beta - 1)}]
}

# DECK
# One session runs its points one after another at the temperature of its
# header. Every point alters the fixture's sources and runs its own transient.
proc model::deck {header cells osdi parameters temp points} {
    set text [slurp $header]
    if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
        error "no .temp line in $header"
    }
    set model ".model badgiro_model badgiro"
    dict for {name value} $parameters {
        append model " $name=$value"
    }

    set deck "* Badgiro model at $temp C\n$text\n.include $cells\n\n"
    append deck [string map [list @MODEL@ $model] {* SIMULATOR
* Gear with trtol=0.2 as in benches/osc.sp, so that the hd load is
* integrated as in the whole-circuit runs that the model is compared with.
.option gmin=1e-15 abstol=1e-13 vntol=1e-5
.option method=gear trtol=0.2

* SUPPLY, REFERENCE AND TRIM PINS
* As in benches/fixture.sp and benches/trim_pins.sp, with their levels set by
* alter before each run, each ramping with the supply.
vsup  sup  0 pwl(0 0 1m 1.8)
rsup  sup  vdd 10
vload supl 0 pwl(0 0 1m 1.8)
rload supl vddl 10
vrefs refs 0 pwl(0 0 1m 1.45)
rref  refs vref 10k
vt0 t0s 0 pwl(0 0 1m 0)
vt1 t1s 0 pwl(0 0 1m 0)
vt2 t2s 0 pwl(0 0 1m 0)
vt3 t3s 0 pwl(0 0 1m 0)
vt4 t4s 0 pwl(0 0 1m 0)
vt5 t5s 0 pwl(0 0 1m 0)
rt0 t0s t0 10k
rt1 t1s t1 10k
rt2 t2s t2 10k
rt3 t3s t3 10k
rt4 t4s t4 10k
rt5 t5s t5 10k

* MODEL AND ITS HD LOAD
@MODEL@
ndut  vdd 0 vref t0 t1 t2 t3 t4 t5 out badgiro_model
xload out 0 0 vddl vddl wake sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set numdgt=12
}]
    append deck "pre_osdi $osdi\nsave v(out) i(vsup) i(vload)\n"
    set index 0
    foreach point $points {
        append deck \n [point_block $parameters $index $point]
        incr index
    }
    append deck "\n* Without quit, ngspice -b runs the deck again after this block.\nquit\n.endc\n.end\n"
    return $deck
}

# The transient of one point, measured from its third to its fourth rising
# edge as benches/osc.sp measures. The stop time is the ramp and five periods
# of the equation, so a run up to a third slower than the equation is still
# measured and one further off fails a measure.
proc model::point_block {parameters index point} {
    lassign [point $point] code temp vdd vref
    set freq [frequency $parameters $point]
    set tstop [format %.6g [expr {2e-3 + 5.0 / $freq}]]
    set tmax [format %.6g [expr {0.05 / $freq}]]
    set block "* POINT $index: CODE $code AT $vdd V\n"
    foreach source {vsup vload} {
        append block "alter $source pwl = \[ 0 0 1m $vdd \]\n"
    }
    append block "alter vrefs pwl = \[ 0 0 1m $vref \]\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append block "alter vt$bit pwl = \[ 0 0 1m [expr {($code >> $bit) & 1 ? $vdd : 0}] \]\n"
    }
    append block "tran $tmax $tstop 0 $tmax\n"
    set levels [list @HALF@ [format %.6g [expr {0.5 * $vdd}]] @LOW@ [format %.6g [expr {0.1 * $vdd}]] \
        @HIGH@ [format %.6g [expr {0.9 * $vdd}]] @VDD@ $vdd @INDEX@ $index]
    append block [string map $levels {meas tran rise3 when v(out)=@HALF@ rise=3
meas tran rise4 when v(out)=@HALF@ rise=4
meas tran fall3 when v(out)=@HALF@ fall=1 td=$&rise3
let rise_from = rise3 - 1m
let fall_from = fall3 - 1m
meas tran edge_rise trig v(out) val=@LOW@ rise=1 td=$&rise_from targ v(out) val=@HIGH@ rise=1 td=$&rise_from
meas tran edge_fall trig v(out) val=@HIGH@ fall=1 td=$&fall_from targ v(out) val=@LOW@ fall=1 td=$&fall_from
meas tran vmax max v(out) from=$&rise3 to=$&rise4
meas tran vmin min v(out) from=$&rise3 to=$&rise4
meas tran qdut integ i(vsup) from=$&rise3 to=$&rise4
meas tran qload integ i(vload) from=$&rise3 to=$&rise4
let period = rise4 - rise3
let point@INDEX@_freq_hz = 1/period
let point@INDEX@_duty_pct = 100*(fall3 - rise3)/period
let point@INDEX@_swing_pct = 100*(vmax - vmin)/@VDD@
let point@INDEX@_power_nw = -1e9*@VDD@*(qdut + qload)/period
let point@INDEX@_edge_us = 1e6*edge_rise
if edge_fall > edge_rise
  let point@INDEX@_edge_us = 1e6*edge_fall
end
let point@INDEX@_load_na = -1e9*qload/period
print point@INDEX@_freq_hz point@INDEX@_duty_pct point@INDEX@_swing_pct
print point@INDEX@_power_nw point@INDEX@_edge_us point@INDEX@_load_na
destroy all
}]
    return $block
}

# SESSIONS
# Returns the figures of a finished session as a dict of point index to
# figures. Figures are printed rather than echoed, because echo keeps six digits.
proc model::figures {folder} {
    set log [slurp [file join $folder run.log]]
    foreach pattern {{^.*\m(error|ERROR|Error)\M.*$} {^.*unrecognized parameter.*$} {^.*measure.*fail.*$}} {
        if {[regexp -line $pattern $log line]} {
            error "ngspice error in $folder: [string trim $line]"
        }
    }
    set figures {}
    foreach {- index figure value} [regexp -all -line -inline {^point(\d+)_(\w+) = (\S+)$} $log] {
        dict set figures $index $figure $value
    }
    return $figures
}

# RUN
proc model::run {folder header cells osdi parameters points} {
    variable jobs
    foreach {role path} [list header $header cells $cells osdi $osdi] {
        if {![file isfile $path]} {
            error "no $role file at '$path'"
        }
    }
    settings $parameters
    if {![llength $points]} {
        error "no points to run"
    }

    # One session per temperature, in the order of first appearance.
    set groups {}
    set index 0
    foreach point $points {
        lassign [point $point] code temp
        dict lappend groups $temp [list $index $point]
        incr index
    }
    foreach stale [glob -nocomplain -type d -directory $folder {session[0-9][0-9]_*}] {
        file delete -force $stale
    }
    set sessions {}
    set number 0
    dict for {temp members} $groups {
        set session_points {}
        foreach member $members {
            lappend session_points [lindex $member 1]
        }
        set session [file normalize [file join $folder [format "session%02d_%sC" $number [string map {- m . p} $temp]]]]
        runner::prepare $session [deck [file normalize $header] [file normalize $cells] \
            [file normalize $osdi] $parameters $temp $session_points]
        lappend sessions $session model::figures
        incr number
    }
    set figures [runner::run_all $jobs $sessions]

    # RESULTS IN THE ORDER OF POINTS
    set results [lrepeat [llength $points] {}]
    foreach {session -} $sessions session_figures $figures members [dict values $groups] {
        set local 0
        foreach member $members {
            lassign $member index point
            if {![dict exists $session_figures $local]} {
                error "no figures for point $point in $session"
            }
            set values [dict get $session_figures $local]
            foreach figure {freq_hz duty_pct swing_pct power_nw edge_us load_na} {
                if {![dict exists $values $figure] || ![number [dict get $values $figure]]} {
                    error "no $figure for point $point in $session"
                }
            }
            lset results $index $values
            incr local
        }
    }
    return $results
}

# DEFAULTS FROM A FIT
# Writes the values of a fitted .model line, such as the badgiro.model that
# the model bench leaves in its run folder, into the module's parameter
# lines, and keeps their end-of-line comments in their column.
proc model::write_defaults {model_file} {
    variable source
    if {![regexp -line {^\.model\s+\S+\s+badgiro\s+(.*)$} [slurp $model_file] - line]} {
        error "$model_file: no .model line of type badgiro"
    }
    set values {}
    foreach pair $line {
        if {![regexp {^(\w+)=(\S+)$} $pair - name value] || ![number $value]} {
            error "$model_file: cannot read '$pair'"
        }
        dict set values $name $value
    }
    set lines {}
    foreach text [split [slurp $source] \n] {
        if {[regexp {^(\s*parameter\s+real\s+(\w+)\s*=\s*)([^\s;]+)(.*?)(\s*//.*)?$} $text - head name - tail comment]
            && [dict exists $values $name]} {
            set column [string first // $text]
            set text "$head[dict get $values $name]$tail"
            if {$comment ne {}} {
                set text "$text[string repeat { } [expr {max(1, $column - [string length $text])}]][string trimleft $comment]"
            }
            dict unset values $name
        }
        lappend lines $text
    }
    if {[dict size $values]} {
        error "$source: no parameter [join [dict keys $values] {, }]"
    }
    spit $source [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2 || [lindex $::argv 0] ne "defaults"} {
        puts stderr "usage: tclsh scripts/model.tcl defaults FILE.model"
        exit 2
    }
    model::write_defaults [lindex $::argv 1]
}
