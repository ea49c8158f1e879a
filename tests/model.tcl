# Tests of the Verilog-A model against its frequency equation, run in ngspice.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here expect.tcl]
source [file join $root scripts model.tcl]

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
