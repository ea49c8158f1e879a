# Tests of the job runner in scripts/runner.tcl, with a stand-in ngspice on PATH.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts runner.tcl]
source [file join $here expect.tcl]
namespace import ::files::*

set folder [file join $here .. build tests runner]
file delete -force $folder
file mkdir [file join $folder bin] [file join $folder active]
set folder [file normalize $folder]

# STAND-IN NGSPICE
# Reads "sleep S", "exit N" and "say TEXT" lines from its deck, and keeps a
# file in active/ while it runs so that the test can see how many overlap.
spit [file join $folder bin ngspice] [string map [list @ACTIVE@ [file join $folder active]] {#!/bin/sh
deck=$2
marker=@ACTIVE@/$$
touch "$marker"
ls @ACTIVE@ | wc -l > overlap
sed -n 's/^say //p' "$deck"
seconds=$(sed -n 's/^sleep //p' "$deck")
[ -n "$seconds" ] && sleep "$seconds"
rm -f "$marker"
status=$(sed -n 's/^exit //p' "$deck")
exit ${status:-0}
}]
file attributes [file join $folder bin ngspice] -permissions 0755
set env(PATH) "[file join $folder bin]:$env(PATH)"

proc said {folder} {
    return [string trim [slurp [file join $folder run.log]]]
}

# Prepares one folder a deck under a case folder, each finished by finish.
proc runs {case decks {finish said}} {
    set runs {}
    set index 0
    foreach deck $decks {
        set run [file join $::folder $case run$index]
        runner::prepare $run $deck
        lappend runs $run $finish
        incr index
    }
    return $runs
}

proc most_overlap {case} {
    set most 0
    foreach file [glob -directory [file join $::folder $case] */overlap] {
        set most [expr {max($most, [string trim [slurp $file]])}]
    }
    return $most
}

proc refuse {folder} {
    error "refused [file tail $folder]"
}

# CASES
expect "results in the order given, not the order of ending" {
    runner::run_all 3 [runs order {"sleep 0.6\nsay first" "sleep 0.1\nsay second" "say third"}]
} {first second third}

expect "at most jobs at once" {
    runner::run_all 2 [runs limit {"sleep 0.3" "sleep 0.3" "sleep 0.3" "sleep 0.3" "sleep 0.3"}]
    most_overlap limit
} 2

expect "deck and .spiceinit in the run's folder" {
    runner::run_all 1 [runs files {"say here"}]
    list [file exists [file join $folder files run0 run.sp]] \
        [string match "*set num_threads=1*" [slurp [file join $folder files run0 .spiceinit]]]
} {1 1}

expect_error "a failed run is raised" {
    runner::run_all 2 [runs failed {"say fine" "exit 3" "say fine too"}]
} "ngspice failed in */failed/run1: child process exited abnormally"

expect "every run ends before the failure is raised" {
    catch {runner::run_all 2 [runs waited {"exit 1" "sleep 0.5\nsay late"}]}
    list [said [file join $folder waited run1]] [llength [glob -nocomplain -directory [file join $folder active] *]]
} {late 0}

expect_error "every failure is raised together" {
    runner::run_all 2 [runs several {"exit 1" "say fine" "exit 2"}]
} "ngspice failed in */several/run0: *\nngspice failed in */several/run2: *"

expect_error "a finish that refuses the log is raised" {
    runner::run_all 2 [runs refused {"say fine" "say fine"} refuse]
} "refused run0\nrefused run1"

expect "no runs, no results" {
    runner::run_all 2 {}
} {}

# FIGURES OF A RUN
# oscrun::figures reads a run's log as the command benches do.
source [file join $here .. scripts oscrun.tcl]

expect "figures of a clean log" {
    runner::run_all 1 [runs clean {"say freq_hz = 10.5\nsay Errors below: none"} {oscrun::figures freq_hz}]
} {{freq_hz 10.5}}

expect_error "an ngspice error line fails the run" {
    runner::run_all 1 [runs error {"say freq_hz = 10.5\nsay Error: no such vector" } {oscrun::figures freq_hz}]
} "ngspice error in */error/run0: Error: no such vector"

expect_error "a missing figure fails the run" {
    runner::run_all 1 [runs missing {"say duty_pct = 50"} {oscrun::figures freq_hz}]
} "no freq_hz from */missing/run0"

puts "job runner: $passed passed, $failed failed"
exit [expr {$failed > 0}]
