# Tests of the jitter integrals and of the vref override of the oscillator runner.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here expect.tcl]
source [file join $root scripts jitter.tcl]
source [file join $root scripts oscrun.tcl]

# SPECTRA
# A flat table, ten points a decade from 0.01 Hz to 100 kHz.
proc flat {own shared} {
    set spectrum [dict create frequency {} own_n {} own_p {} s_sum {}]
    for {set k 0} {$k <= 70} {incr k} {
        dict lappend spectrum frequency [expr {0.01 * 10 ** ($k / 10.0)}]
        dict lappend spectrum own_n $own
        dict lappend spectrum own_p $own
        dict lappend spectrum s_sum [expr {$shared + 0.5 * $own}]
    }
    return $spectrum
}

# Ratios of the integrals to S T / I^2, rounded to 0.1%.
proc white {own shared} {
    set period 0.09
    set current 90e-12
    lassign [jitter::variances [flat $own $shared] $period $current $current] own_variance shared_variance
    set scale [expr {$period / $current ** 2}]
    set result {}
    foreach {variance density} [list $own_variance $own $shared_variance $shared] {
        lappend result [format %.3f [expr {$variance / ($density * $scale)}]]
    }
    return $result
}

# WHITE NOISE AGAINST THE CLOSED FORMS
# Two periods that each integrate S over T differ by S T / I^2 in variance,
# whether T is cut into 18 devices' intervals or shared by all of them.
expect "white noise, own and shared" {white 6e-29 1.5e-28} {1.000 1.000}
expect "white noise, shared ten times the own" {white 1e-29 1e-28} {1.000 1.000}

# Shared 1/f noise A/f gives 4 ln(2) A T^2 / I^2, from the integral of sin^4(x)/x^3.
proc flicker {} {
    set spectrum [flat 1e-29 0.0]
    set mean {}
    foreach f [dict get $spectrum frequency] {
        lappend mean [expr {1e-28 / $f + 0.5e-29}]
    }
    dict set spectrum s_sum $mean
    lassign [jitter::variances $spectrum 0.09 90e-12 90e-12] own shared
    return [format %.2f [expr {$shared / (4.0 * log(2.0) * 1e-28 * 0.09 ** 2 / 90e-12 ** 2)}]]
}
expect "shared 1/f noise" flicker 1.00

expect_error "zero in a column" {
    set spectrum [flat 1e-29 1e-28]
    dict set spectrum own_p [lreplace [dict get $spectrum own_p] 5 5 0.0]
    jitter::variances $spectrum 0.09 90e-12 90e-12
} "the own_p column holds 0.0"

# NOISE VECTOR NAMES
set names {
    frequency inoise_spectrum onoise_spectrum
    onoise.m.xn1.msky130_fd_pr__nfet_01v8 onoise.m.xn1.msky130_fd_pr__nfet_01v8.id
    onoise.m.xn1.msky130_fd_pr__nfet_01v8.1overf
    onoise_d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw
    onoise_d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw_id
    onoise_rshot onoise_rshot_thermal onoise_rshot_1overf
}
expect "device totals" {jitter::totals $names} [list onoise.m.xn1.msky130_fd_pr__nfet_01v8 \
    onoise_d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw onoise_rshot]
expect "transistor path" {jitter::path onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8} {xota xm1}
expect "diode path" {jitter::path onoise_d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw} {xwell xd1}
expect "resistor path" {jitter::path onoise_rshot} rshot

# VREF OVERRIDE
set folder [file join $root build tests datasheet]
file mkdir $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
oscrun::spit $env(SIGNOFF_HEADER) ".temp 27\n.param vdd=1.8\n.param vref=1.45\n"

proc header_lines {overrides} {
    return [lsearch -all -inline -regexp [split [oscrun::deck $::root $overrides] \n] {^\.(temp|param (vdd|vref|code))}]
}
expect "no override" {header_lines {}} {{.temp 27} {.param vdd=1.8} {.param vref=1.45} {.param code=32}}
expect "vref override" {header_lines {vref 1.40}} {{.temp 27} {.param vdd=1.8} {.param vref=1.40} {.param code=32}}
expect "vref with temp and code" {header_lines {vref 1.5 temp 70 code 5}} \
    {{.temp 70} {.param vdd=1.8} {.param vref=1.5} {.param code=5}}

oscrun::spit $env(SIGNOFF_HEADER) ".temp 27\n.param vdd=1.8\n"
expect_error "header without vref" {oscrun::deck $root {vref 1.40}} "no .param vref line in *"

# MODE OF THE COMMAND BENCHES
expect "no argument, badgiro" {oscrun::mode_deck {}} benches/osc.sp
expect "on_chip, badgiro_ref" {oscrun::mode_deck on_chip} benches/osc_ref.sp
expect_error "unknown mode" {oscrun::mode_deck bench} "unknown mode 'bench', *"
expect_error "two arguments" {oscrun::mode_deck {on_chip on_chip}} "unknown mode 'on_chip on_chip', *"

puts "datasheet scripts: $passed passed, $failed failed"
exit [expr {$failed > 0}]
