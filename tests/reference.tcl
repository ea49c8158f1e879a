# Tests of the reference measures and of the characterisation summary.

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

source [file join $here expect.tcl]
source [file join $here .. scripts reference.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc points {name} {
    return [reference::points [files::slurp [case $name]] 3]
}

# A point dict with the given cell voltages.
proc point {temp supply vref cells} {
    return [dict create temp $temp supply $supply vref $vref current 1e-10 cells $cells]
}

# DRIFT
expect "drift, largest below" {format %.3f [reference::drift_mv {0 1.4300 27 1.4419 70 1.4460} 27]} 11.900
expect "drift, largest above" {format %.3f [reference::drift_mv {0 1.4460 27 1.4419 70 1.4300} 27]} 11.900
expect "drift, no change" {reference::drift_mv {0 1.44 27 1.44} 27} 0.0
expect_error "drift without the reference temperature" {reference::drift_mv {0 1.44 70 1.45} 27} "no vref at 27 C"
expect_error "drift at one temperature" {reference::drift_mv {27 1.44} 27} "vref at one temperature only"
expect_error "drift with a garbled vref" {reference::drift_mv {0 x 27 1.44} 27} "vref at '0' C is 'x'"

# RUN LOG
expect "clean log" {reference::check_log [files::slurp [case reference_points.log]]} {}
expect_error "ngspice error" {reference::check_log "point 0 1.62 1\nError: no such vector v(vref)\n"} "ngspice: Error: no such vector v(vref)"
expect_error "aborted analysis" {reference::check_log "op simulation(s) aborted\n"} "ngspice: op simulation(s) aborted"
expect_error "timestep too small" {reference::check_log "doAnalyses: TRAN:  Timestep too small\n"} "ngspice: doAnalyses: TRAN:  Timestep too small"

# OPERATING POINTS
expect "nine points" {llength [points reference_points.log]} 9
expect "first point" {lindex [points reference_points.log] 0} \
    {temp 0 supply 1.62 vref 1.41176 current 1.31016E-11 cells {0.470802 0.470594 0.470359}}
expect_error "a cell missing" {points reference_points_short.log} "garbled point line 'point 0 1.8 *': expected 7 numbers"
expect_error "a word for a cell" {points reference_points_garbled.log} "garbled point line *: 'vector' is not a number"
expect_error "four cells read as three" {reference::points [files::slurp [case reference_points.log]] 4} "garbled point line *"
expect_error "no points" {reference::points "ngspice-45 done\n" 3} "no operating point in the log"
expect_error "missing log" {points absent.log} "couldn't open*"

# CELL WINDOW
expect "cell range of the log" {reference::cell_range [points reference_points.log]} {0.470359 0.493839}
expect "cell range, low cell first" {reference::cell_range [list [point 0 1.8 1.4 {0.30 0.40}] [point 27 1.8 1.4 {0.45 0.35}]]} {0.3 0.45}
expect "cell range, high cell first" {reference::cell_range [list [point 0 1.8 1.4 {0.45 0.35}] [point 27 1.8 1.4 {0.30 0.40}]]} {0.3 0.45}
expect "cell range at the window's edges" {reference::cell_range [list [point 0 1.8 1.4 {0.15 0.7}]]} {0.15 0.7}
expect_error "cell near zero" {reference::cell_range [list [point 0 1.8 1.4 {0.36 0.36}] [point 27 1.62 1.4 {0.36 0.02}]]} \
    "cell 2 at 0.02 V (27 C, 1.62 V) is outside 0.15 to 0.7 V*"
expect_error "cell near the supply" {reference::cell_range [list [point 70 1.98 1.4 {0.72 0.36}]]} "cell 1 at 0.72 V (70 C, 1.98 V)*"

# LOOKUP
expect "vref at 27 C and 1.8 V" {reference::value [points reference_points.log] 27 1.8 vref} 1.43569
expect "current at 70 C and 1.80 V" {reference::value [points reference_points.log] 70 1.80 current} 4.33011E-10
expect_error "no point" {reference::value [points reference_points.log] 50 1.8 vref} "0 points at 50 C and 1.8 V"
expect_error "point twice" {reference::value [list [point 0 1.8 1.4 {}] [point 0 1.8 1.5 {}]] 0 1.8 vref} "2 points at 0 C and 1.8 V"
expect "column at 1.8 V" {reference::column [points reference_points.log] 1.8} {0 1.41224 27 1.43569 70 1.4802}
expect "drift of the log" {format %.2f [reference::drift_mv [reference::column [points reference_points.log] 1.8] 27]} 44.51
expect_error "column with a point twice" {reference::column [list [point 0 1.8 1.4 {}] [point 0 1.8 1.5 {}]] 1.8} "two points at 0 C and 1.8 V"
expect_error "column at a missing supply" {reference::column [points reference_points.log] 2.5} "no point at 2.5 V"

# LINE
expect "line of the log" {format %.3f [reference::line_mv [points reference_points.log]]} 1.420
expect "line, worst temperature first" {format %.3f [reference::line_mv [list [point 0 1.62 1.400 {}] [point 0 1.98 1.403 {}] \
    [point 70 1.62 1.401 {}] [point 70 1.98 1.402 {}]]]} 3.000
expect "line, worst temperature last" {format %.3f [reference::line_mv [list [point 0 1.62 1.402 {}] [point 0 1.98 1.401 {}] \
    [point 70 1.62 1.403 {}] [point 70 1.98 1.400 {}]]]} 3.000
expect_error "line from one supply" {reference::line_mv [list [point 0 1.8 1.4 {}] [point 27 1.8 1.4 {}] [point 27 1.62 1.4 {}]]} \
    "one supply only at 0 C"

# SETTLING
# The wave leaves the band for the last time at 1.405 V (3 ms) and is back at
# 1.3995 V (4 ms), so it crosses 1.401 V at 3 + 4/5.5 ms.
expect "wave points" {llength [reference::read_wave [case reference_settle.wave]]} 12
expect "settling from above" {format %.4f [reference::settle_ms [reference::read_wave [case reference_settle.wave]] 1.4 1e-3 1e-3]} 2.7273
expect "settling from below" {format %.4f [reference::settle_ms {0 0 1e-3 1.0 2e-3 1.395 3e-3 1.3992 4e-3 1.4} 1.4 1e-3 1e-3]} 1.9524
expect "settling, wider band" {format %.4f [reference::settle_ms {0 0 1e-3 1.0 2e-3 1.395 3e-3 1.3992 4e-3 1.4} 1.4 1e-3 2e-3]} 1.7143
expect "settled before the ramp ends" {reference::settle_ms {0 0 0.5e-3 1.4 1e-3 1.4 2e-3 1.4} 1.4 1e-3 1e-3} 0.0
expect "never outside the band" {reference::settle_ms {0 1.4 1e-3 1.4} 1.4 1e-3 1e-3} 0.0
expect_error "still outside at the end" {reference::settle_ms {0 0 1e-3 1.0 2e-3 1.398} 1.4 1e-3 1e-3} "vref ends 2 mV from its DC value"
expect_error "garbled wave" {reference::read_wave [case reference_settle_garbled.wave]} "*reference_settle_garbled.wave:2: expected a time and a value"
expect_error "wave running backwards" {reference::read_wave [case reference_settle_backwards.wave]} "*reference_settle_backwards.wave:3: time runs backwards"
expect_error "missing wave" {reference::read_wave [case absent.wave]} "couldn't open*"
expect_error "one-point wave" {reference::read_wave [case reference_settle_short.wave]} "*reference_settle_short.wave: fewer than two points"

# SPREAD
# Mean 1.444 and a sample sigma of 4 mV (3.27 mV over n).
expect "spread, rising" {lmap value [reference::spread {1.440 1.444 1.448}] {format %.5f $value}} {1.44400 0.00400 1.44000 1.44800}
expect "spread, falling" {lmap value [reference::spread {1.448 1.444 1.440}] {format %.5f $value}} {1.44400 0.00400 1.44000 1.44800}
expect "spread, below zero" {lmap value [reference::spread {-1 -3}] {format %.4f $value}} {-2.0000 1.4142 -3.0000 -1.0000}
expect_error "spread of one" {reference::spread {1.44}} "a spread needs two or more values"
expect_error "spread of a word" {reference::spread {1.44 none}} "'none' is not a number"

# SUMMARY
proc figures {name} {
    return [reference::read_figures [case reference_char_$name.log]]
}

proc summary {runs} {
    set samples [lmap sample {1 2 3} {figures sample_$sample}]
    return [reference::table {three single leaf} $runs tt $samples]
}

expect "figures of a log" {dict get [figures tt] leaf_current_70_pa} 2519.96
expect "figure" {reference::figure [figures ss] three_settle_ms} 79.7253
expect_error "figure missing" {reference::figure [figures missing] single_current_70_pa} "no single_current_70_pa"
expect_error "figure garbled" {reference::figure [figures garbled] leaf_settle_ms} "no leaf_settle_ms"
expect "table" {summary [dict create tt [figures tt] ss_cold [figures ss]]} [join {
    candidate,corner,vref_v,drift_mv,line_mv,current_pa,current_70_pa,settle_ms,samples,vref_mean_v,vref_sigma_mv,vref_min_v,vref_max_v
    three,tt,1.43569,44.51,1.42,62.5,433.0,,3,1.43300,3.00,1.43000,1.43600
    single,tt,1.44190,1.13,1.59,184.0,1219.6,,3,1.44600,4.00,1.44200,1.45000
    leaf,tt,1.44190,1.14,1.59,368.3,2520.0,,3,1.44400,4.00,1.44000,1.44800
    three,ss_cold,1.42305,38.91,1.24,31.0,238.6,79.7,,,,,
    single,ss_cold,1.41258,4.33,1.42,94.6,692.5,36.5,,,,,
    leaf,ss_cold,1.41258,4.33,1.42,189.4,1465.8,10.3,,,,,
} \n]\n
expect_error "table with a figure missing" {summary [dict create tt [figures missing]]} "no single_current_70_pa"
expect_error "table with a garbled settling time" {summary [dict create tt [figures tt] ss_cold [figures garbled]]} "no leaf_settle_ms"
expect_error "table with samples but no run at tt" {summary [dict create ss_cold [figures ss]]} "samples at tt, which has no run"
expect_error "table with a garbled sample" {
    reference::table {three single leaf} [dict create tt [figures tt]] tt [list [figures sample_1] [figures sample_garbled]]
} "no leaf_vref_v"

puts "reference measures and summary: $passed passed, $failed failed"
exit [expr {$failed > 0}]
