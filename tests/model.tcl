# Tests of the Verilog-A model against its frequency equation, run in ngspice.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here expect.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts raw.tcl]

# KIT FILES
if {![info exists ::env(PDK_ROOT)]} {
    puts "FAIL model tests: PDK_ROOT is not set"
    exit 1
}
set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder
set osdi [file join $root build model badgiro.osdi]
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]

set header [file join $folder header.spice]
set lines {
    ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
    ".param process_mc_factor=1" ".param mismatch_factor=1"
}
foreach file {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
    continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
    corners/tt.spice corners/tt/specialized_cells.spice
    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
} {
    lappend lines ".include [file join $combined $file]"
}
lappend lines ".option gmin=1e-15 abstol=1e-13 vntol=1e-5" ".temp 27"
model::spit $header "[join $lines \n]\n"

set cells [file join $folder cells.spice]
set library [model::slurp [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
set start [string first "\n.subckt sky130_fd_sc_hd__inv_1 " $library]
set end [string first "\n.ends" $library $start]
if {$start < 0 || $end < 0} {
    error "no sky130_fd_sc_hd__inv_1 in the hd library"
}
model::spit $cells "[string range $library $start+1 $end].ends\n"

# A run that fails counts as one failed test, and its checks fail after it.
proc run_points {name parameters points} {
    if {[catch {model::run [file join $::folder $name] $::header $::cells $::osdi $parameters $points} results]} {
        incr ::failed
        puts "FAIL $name runs: $results"
        return {}
    }
    return $results
}

# Returns the points whose relative frequency error is above limit.
proc misses {parameters points results limit} {
    set misses {}
    foreach point $points result $results {
        set error [expr {[dict get $result freq_hz] / [model::frequency $parameters $point] - 1}]
        if {abs($error) > $limit} {
            lappend misses [list $point [format %.5f $error]]
        }
    }
    return $misses
}

# Returns the points whose duty is outside 49 to 51% or whose swing is below 99%.
proc poor_outputs {points results} {
    set poor {}
    foreach point $points result $results {
        set duty [dict get $result duty_pct]
        set swing [dict get $result swing_pct]
        if {abs($duty - 50) > 1 || $swing < 99} {
            lappend poor [list $point duty $duty swing $swing]
        }
    }
    return $poor
}

# EQUATION
# 64 units of 1.38 pA over 7.9 pC
set plain {
    i_gidl 1.35e-12 tc_gidl 0 i_junction 0.03e-12 ea 1.0 i_leak 0 tc_leak 0 i_leak_junction 0
    q0 7.9e-12 qv1 0 qv2 0 qt1 0 qt2 0 beta 1
}
expect "frequency at code 32" {format %.4f [model::frequency $plain {code 32 temp 27 vdd 1.8}]} 11.1797

# KNOWN ANSWER
# Every term moves the frequency by a few percent or more at some point, so
# a coefficient that is doubled, negated or swapped with another fails.
set fitted {
    i_gidl 1.2e-12 tc_gidl 0.004 i_junction 0.02e-12 ea 0.9
    i_leak 10e-12 tc_leak 0.01 i_leak_junction 0.05e-12 vref0 1.44 v_gidl 0.08
    q0 7e-12 qv1 0.4 qv2 1.5 qt1 -0.003 qt2 2e-5 beta 1.3 i_ref 60e-12
}
set known {}
foreach temp {0 70} {
    foreach code {0 32 63} {
        lappend known [list code $code temp $temp vdd 1.62]
        lappend known [list code $code temp $temp vdd 1.98 vref 1.5]
    }
}
set known_results [run_points known $fitted $known]
expect "simulated frequency within 0.3% of the equation" {misses $fitted $known $known_results 0.003} {}

# TRIM PINS
set trim {}
foreach code {0 63 1 2 4 8 16 32} {
    lappend trim [list code $code temp 27 vdd 1.8]
}
set trim_results [run_points trim $plain $trim]
set trim_freq {}
foreach point $trim result $trim_results {
    if {$result ne {}} {
        dict set trim_freq [dict get $point code] [dict get $result freq_hz]
    }
}
expect "code 63 over code 0 is 95/32" {format %.3f [expr {[dict get $trim_freq 63] / [dict get $trim_freq 0]}]} 2.969
proc weights {trim_freq} {
    set weights {}
    foreach code {1 2 4 8 16 32} {
        lappend weights [format %.2f [expr {32 * ([dict get $trim_freq $code] / [dict get $trim_freq 0] - 1)}]]
    }
    return $weights
}
expect "single-bit codes add their weight" {weights $trim_freq} {1.00 2.00 4.00 8.00 16.00 32.00}

# OUTPUT
expect "duty 50 +- 1% and swing at least 99%" {poor_outputs [concat $known $trim] [concat $known_results $trim_results]} {}

# USER DECKS
# Decks as a user writes them, with ngspice's default options: trapezoidal
# rule, default trtol and the default maximum step. Each is run as it stands
# and its raw file is read point by point, so that an edge taken inside one
# step shows as a wrong period, duty or swing.
proc run_case {name} {
    set folder [file join $::folder cases $name]
    set text [model::slurp [file join $::root tests cases $name.sp]]
    runner::prepare $folder [string map [list @HEADER@ $::header @CELLS@ $::cells @OSDI@ $::osdi] $text]
    if {[catch {exec sh -c "cd '$folder' && SPICE_ASCIIRAWFILE=1 exec ngspice -b -r run.raw run.sp > run.log 2>&1"} message]} {
        error "ngspice failed on $name: $message"
    }
    set log [model::slurp [file join $folder run.log]]
    if {[regexp -line {^.*\m(error|ERROR|Error)\M.*$} $log line]} {
        error "ngspice error on $name: [string trim $line]"
    }
    return $folder
}

# Returns time, v(vdd) and v(out) of a finished case as three lists.
proc case_waves {folder} {
    lassign [raw::read [file join $folder run.raw]] names rows
    set columns {}
    foreach name {time v(vdd) v(out)} {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "no $name in $folder/run.raw"
        }
        lappend columns $column
    }
    set waves {{} {} {}}
    foreach row $rows {
        foreach column $columns index {0 1 2} {
            lset waves $index end+1 [lindex $row $column]
        }
    }
    return $waves
}

# Rising and falling crossings of half the supply, interpolated between points.
proc crossings {waves} {
    lassign $waves times supplies outputs
    set rises {}
    set falls {}
    set last {}
    foreach time $times supply $supplies output $outputs {
        set level [expr {$output - 0.5 * $supply}]
        if {$last ne {}} {
            lassign $last last_time last_level
            if {($last_level < 0 && $level >= 0) || ($last_level > 0 && $level <= 0)} {
                set crossing [expr {$last_time + ($time - $last_time) * $last_level / ($last_level - $level)}]
                if {$level >= 0} {
                    lappend rises $crossing
                } else {
                    lappend falls $crossing
                }
            }
        }
        set last [list $time $level]
    }
    return [list $rises $falls]
}

# Periods from the third rising edge on, each against the equation at point,
# with duty and swing over the same span. Returns the misses.
proc case_misses {name point periods} {
    if {[catch {case_waves [run_case $name]} waves]} {
        return [list $waves]
    }
    lassign [crossings $waves] rises falls
    if {[llength $rises] < $periods + 3} {
        return [list "[llength $rises] rising edges, not [expr {$periods + 3}]"]
    }
    set expected [model::frequency {} $point]
    set vdd [dict get $point vdd]
    set misses {}
    set rises [lrange $rises 2 [expr {$periods + 2}]]
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set error [expr {1.0 / ($end - $start) / $expected - 1}]
        if {abs($error) > 5e-4} {
            lappend misses [format "period from %.6f s off by %+.4f%%" $start [expr {100 * $error}]]
        }
        set fall [lsearch -inline -real -sorted -bisect $falls $end]
        if {$fall eq {} || $fall <= $start} {
            lappend misses [format "no falling edge from %.6f s" $start]
            continue
        }
        set duty [expr {100 * ($fall - $start) / ($end - $start)}]
        if {abs($duty - 50) > 0.2} {
            lappend misses [format "duty from %.6f s %.3f%%" $start $duty]
        }
    }
    lassign $waves times supplies outputs
    set highest -Inf
    set lowest Inf
    foreach time $times output $outputs {
        if {$time >= [lindex $rises 0] && $time <= [lindex $rises end]} {
            set highest [expr {max($highest, $output)}]
            set lowest [expr {min($lowest, $output)}]
        }
    }
    set swing [expr {100 * ($highest - $lowest) / $vdd}]
    if {$swing < 99 || $swing > 101} {
        lappend misses [format "swing %.3f%%" $swing]
    }
    return $misses
}

# A period within 0.05% of the equation is 1/20 of the smallest trim step
# (1.05% at code 63). The model's own period is within 0.01% of 1/freq, and
# the step bound at the output edge keeps the reading of an edge time to
# about r_out*c_out, 19 ns. Duty within 0.2 points of 50% and a swing of 99 to
# 101% of vdd allow the hd input's Miller kick and nothing like the 5 to 10%
# ringing of an edge taken in one trapezoidal step.
set typical {code 32 temp 27 vdd 1.8}
expect "DC supply, hd load, plain tran" {case_misses model_dc $typical 8} {}
expect "supply ramp, hd load, plain tran" {case_misses model_ramp $typical 8} {}
expect "DC supply, capacitor load, maximum step" {case_misses model_dc_tmax $typical 8} {}
expect "supply ramp, capacitor load, long print step" {case_misses model_ramp_long $typical 25} {}

# TRIM PIN THRESHOLD
# In the transistors a group is at least 99% on at 0.9 V and at most 4% on
# at 0.1 V, at tt, ss_cold and ff_hot.
expect "pins at 0.9 and 0.1 V count as code 21" {case_misses model_pins {code 21 temp 27 vdd 1.8} 8} {}

# LOW SUPPLY
# Above v_start the model runs its fitted supply law, also where the
# transistors no longer follow it, and below v_start it holds out low.
expect "at 1.2 V the model runs its supply law" {case_misses model_low_supply {code 32 temp 27 vdd 1.2} 8} {}
proc held {} {
    lassign [case_waves [run_case model_held]] times supplies outputs
    if {[lindex $times end] < 0.999} {
        return "run ended at [lindex $times end] s"
    }
    set highest [tcl::mathfunc::max {*}$outputs]
    if {$highest > 0.008} {
        return "out reached $highest V"
    }
    return held
}
expect "at 0.8 V out stays low" held held

# SUPPLY CURRENT
# Three operating points at 0, 0.5 and 1.8 V. The transistors draw nothing
# without a supply, and the model's current must vanish with it.
proc supply_currents {} {
    set log [model::slurp [file join [run_case model_supply_off] run.log]]
    set currents [regexp -all -line -inline {^i\(vdd\) = (\S+)$} $log]
    if {[llength $currents] != 6} {
        error "expected three supply currents in the log"
    }
    return [lmap {- current} $currents {expr {-$current}}]
}
proc supply_check {} {
    lassign [supply_currents] off low on
    set result {}
    lappend result [expr {abs($off) < 1e-21 ? "none at 0 V" : "$off A at 0 V"}]
    lappend result [expr {abs($low) < 1e-18 ? "none at 0.5 V" : "$low A at 0.5 V"}]
    lappend result [expr {$on > 5e-10 && $on < 8e-10 ? "array current times the ratio at 1.8 V" : "$on A at 1.8 V"}]
    return $result
}
expect "supply current vanishes with the supply" supply_check \
    {{none at 0 V} {none at 0.5 V} {array current times the ratio at 1.8 V}}

# DEFAULTS FROM A FIT
# Written into a copy of the module, whose defaults are then read back.
proc fitted_defaults {line} {
    set copy [file join $::folder badgiro.va]
    set fit [file join $::folder fit.model]
    file copy -force $::model::source $copy
    model::spit $fit "$line\n"
    set saved $::model::source
    set ::model::source $copy
    set failed [catch {model::write_defaults $fit} message]
    set ::model::source $saved
    if {$failed} {
        error $message
    }
    set values {}
    foreach name {q0 beta v_gidl} {
        regexp -line "^\\s*parameter\\s+real\\s+$name\\s*=\\s*(\[^\\s;\]+).*$" [model::slurp $copy] - value
        lappend values $value
    }
    return $values
}
expect "fit written into the defaults" {fitted_defaults ".model badgiro_fit badgiro q0=8.1e-12 beta=1.03"} {8.1e-12 1.03 0.103}
expect_error "fit with an unknown parameter" {fitted_defaults ".model badgiro_fit badgiro q00=8.1e-12"} "*no parameter q00"
expect_error "fit without a badgiro line" {fitted_defaults ".model badgiro_fit nmos q0=8.1e-12"} "*no .model line of type badgiro"

# INPUTS THAT MUST FAIL
set point {{code 32 temp 27 vdd 1.8}}
expect_error "unknown parameter name" {model::run [file join $folder fail] $header $cells $osdi {i_gidll 1e-12} $point} \
    "unknown model parameter 'i_gidll'"
expect_error "unknown parameter name in the equation" {model::frequency {i_gidll 1e-12} [lindex $point 0]} \
    "unknown model parameter 'i_gidll'"
expect_error "garbled parameter value" {model::run [file join $folder fail] $header $cells $osdi {q0 7.9e-1x2} $point} \
    "model parameter q0 is not a number: '7.9e-1x2'"
expect_error "missing OSDI file" {model::run [file join $folder fail] $header $cells [file join $folder absent.osdi] {} $point} \
    "no osdi file at *absent.osdi'"
expect_error "parameter that the model refuses" {model::run [file join $folder refused] $header $cells $osdi {gain 0.5} $point} \
    "ngspice error in *"

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
