# Trim search on the transistors, then the chosen code over temperature.

set root [pwd]
source [file join $root scripts trim.tcl]
source [file join $root scripts oscrun.tcl]

set target 10.0
set temperatures {0 27 45 70}

# Each frequency is printed as it arrives, so a run cut short still shows its sweep.
proc frequency {code} {
    set freq [dict get [oscrun::run "code$code" [list code $code]] freq_hz]
    puts "code $code: $freq Hz"
    flush stdout
    return $freq
}

if {[catch {
    # SEARCH AT 27 C AND 1.8 V
    lassign [trim::bisect frequency $target] code sweep
    set trimmed [dict get $sweep $code]

    # DRIFT OF THE CHOSEN CODE
    set runs {}
    foreach temperature $temperatures {
        if {$temperature != $::env(SIGNOFF_TEMP)} {
            lappend runs "code${code}_${temperature}C" [list temp $temperature code $code]
        }
    }
    set drift 0.0
    foreach {name overrides} $runs figures [oscrun::run_all $runs] {
        set freq [dict get $figures freq_hz]
        puts "code $code at [dict get $overrides temp] C: $freq Hz"
        set drift [expr {max($drift, abs($freq / $trimmed - 1.0))}]
    }
} message]} {
    puts stderr "trim search failed: $message"
    exit 1
}

puts "code = $code"
puts "freq_hz = $trimmed"
puts "error_pct = [expr {100.0 * abs($trimmed / $target - 1.0)}]"
puts "drift_pct = [expr {100.0 * $drift}]"
