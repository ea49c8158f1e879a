# Tests of the model fit: known parameters back from their own block figures.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fit.tcl]
source [file join $here expect.tcl]

set known {
    i_gidl 1.4e-12 tc_gidl -2e-4 i_junction 4e-15
    i_leak 6e-13 tc_leak 0.02 i_leak_junction -3e-15
    beta 1.03 q0 7.9e-12 qv1 0.75 qv2 -0.12 qt1 7e-4 qt2 -2e-6
}

# BLOCK FIGURES FROM KNOWN PARAMETERS
proc array_current {code temp} {
    dict with ::known {}
    set dt [expr {$temp - 27.0}]
    set junction [fit::junction $temp]
    set unit [expr {$i_gidl * (1 + $tc_gidl * $dt) + $i_junction * $junction}]
    set leak [expr {$i_leak * (1 + $tc_leak * $dt) + $i_leak_junction * $junction}]
    return [expr {(32 + $code) * $unit + $leak}]
}

proc ring_frequency {current vdd temp} {
    dict with ::known {}
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27.0}]
    set q [expr {$q0 * (1 + $qv1 * $dv + $qv2 * $dv ** 2) * (1 + $qt1 * $dt + $qt2 * $dt ** 2)}]
    return [expr {$current / $q * ($current / $fit::i_ref) ** ($beta - 1)}]
}

proc array_table {temps} {
    set table {}
    foreach temp $temps {
        foreach code {0 32 63} {
            dict set table $temp $code [array_current $code $temp]
        }
    }
    return $table
}

# The model bench's grid: every supply at the corner's temperature, the
# corner's supply at every temperature, at the currents of codes 0 and 63.
proc ring_runs {vdd temp} {
    set runs {}
    foreach run_temp {0 27 70} {
        foreach run_vdd {1.62 1.8 1.98} {
            if {$run_temp == $temp || $run_vdd == $vdd} {
                foreach code {0 63} {
                    set current [array_current $code $run_temp]
                    lappend runs [dict create vdd $run_vdd temp $run_temp ivg $current \
                        freq [ring_frequency $current $run_vdd $run_temp]]
                }
            }
        }
    }
    return $runs
}

# Largest relative difference from the known parameters, over names.
proc recovered {result names} {
    set worst 0.0
    foreach name $names {
        set want [dict get $::known $name]
        set worst [expr {max($worst, abs([dict get $result $name] - $want) / abs($want))}]
    }
    return [expr {$worst < 1e-6 ? "exact" : "off by $worst"}]
}

# KNOWN ANSWERS
expect "array parameters from 0, 27 and 70 C" \
    {recovered [fit::array [array_table {0 27 70}]] {i_gidl tc_gidl i_junction i_leak tc_leak i_leak_junction}} exact
expect "ring parameters at a cold, low-supply corner" \
    {recovered [fit::ring [ring_runs 1.62 0] 1.62 0] {beta q0 qv1 qv2 qt1 qt2}} exact
expect "ring parameters at a hot, high-supply corner" \
    {recovered [fit::ring [ring_runs 1.98 70] 1.98 70] {beta q0 qv1 qv2 qt1 qt2}} exact
expect "one temperature gives the unit current there" \
    {format %.6e [dict get [fit::array [array_table 27]] i_gidl]} \
    [format %.6e [expr {[array_current 63 27] - [array_current 62 27]}]]
proc typical_runs {} {
    set runs {}
    foreach current {4.5e-11 1.3e-10} {
        lappend runs [dict create vdd 1.8 temp 27 ivg $current freq [ring_frequency $current 1.8 27]]
    }
    return $runs
}
expect "ring at one condition gives its exponent" {format %.6f [dict get [fit::ring [typical_runs] 1.8 27] beta]} 1.030000
expect "line through three points" {fit::line {1 2 3} {3 5 7}} {2.0 1.0}

# BLOCK RUN FIGURES
proc rounded {values} {
    dict map {key value} $values {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}
}
expect "array currents from a run's figures" {rounded [fit::array_currents {i0_pa 44.9 i32_pa 89.3 i63_pa 132.25 vg_error_mv 0.19}]} \
    {0 4.49e-11 32 8.93e-11 63 1.3225e-10}
expect "ring run drawing 44.9 pA at 1.62 V" {fit::ring_run 4.49e-11 {vsupply 1.62}} \
    {deck benches/ring_bias.sp ibias 44.9p needs {freq_hz ivg_pa} vsupply 1.62}
expect "ring point from a run's figures" {rounded [fit::ring_point 1.8 27 {freq_hz 5.57 ivg_pa 44.84}]} \
    {vdd 1.8 temp 27 ivg 4.484e-11 freq 5.57}

# WORST OF THE CODES
expect "model high at code 0" {fit::worst_error {0 10.5 32 10.0} {0 10.0 32 10.0}} 0.050000000000000044
expect "model high at code 32" {fit::worst_error {0 10.0 32 10.5} {0 10.0 32 10.0}} 0.050000000000000044
expect "larger low error wins over a smaller high one" {fit::worst_error {0 9.0 32 10.5} {0 10.0 32 10.0}} 0.09999999999999998

# INPUTS THAT MUST FAIL
expect_error "array current missing" {fit::array {27 {0 4.5e-11 32 {} 63 1.3e-10}}} "array current at code 32 and 27 C is ''"
expect_error "negative array current" {fit::array {27 {0 4.5e-11 32 -1e-12 63 1.3e-10}}} "array current at code 32 and 27 C is '-1e-12'"
expect_error "array at one code" {fit::array {27 {32 9e-11}}} "a line needs two or more points*"
expect_error "garbled ring frequency" {fit::ring {{vdd 1.8 temp 27 ivg 4.5e-11 freq 5.6e} {vdd 1.8 temp 27 ivg 1.3e-10 freq 16.8}} 1.8 27} "ring run without a usable freq*"
expect_error "ring at one current" {fit::ring {{vdd 1.8 temp 27 ivg 4.5e-11 freq 5.6}} 1.8 27} "no condition with two ring currents"
expect_error "ring currents too close" {fit::ring {{vdd 1.8 temp 27 ivg 4.5e-11 freq 5.6} {vdd 1.8 temp 27 ivg 4.6e-11 freq 5.7}} 1.8 27} "*too close in current*"
expect_error "ring runs away from the corner" {fit::ring [typical_runs] 1.62 27} "no ring runs at the corner supply, 1.62 V"
expect_error "array run without code 63" {fit::array_currents {i0_pa 44.9 i32_pa 89.3}} "key \"i63_pa\" not known*"
expect_error "model code missing" {fit::worst_error {0 10.0} {0 10.0 32 10.0}} "no model frequency at code 32"
expect_error "zero transistor frequency" {fit::worst_error {0 10.0} {0 0}} "code 0 has no usable frequency: '0'"

puts "model fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
