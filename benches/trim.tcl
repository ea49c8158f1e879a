# Trim search: the model picks a code, the transistors step to the nearest, then the chosen code over temperature.

set root [pwd]
source [file join $root scripts trim.tcl]
source [file join $root scripts oscrun.tcl]
source [file join $root scripts fit.tcl]

set target 10.0
set temperatures {0 27 45 70}
set trim_temp $env(SIGNOFF_TEMP)
set trim_vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model badgiro.osdi]

# MODE
# With the argument on_chip the runs place badgiro_ref in place of badgiro.
set deck [oscrun::mode_deck $argv]
set on_chip [expr {$argv eq "on_chip"}]

# Each frequency is printed as it arrives, so a run cut short still shows its search.
proc frequency {code} {
    set freq [dict get [oscrun::run "code$code" [list deck $::deck code $code]] freq_hz]
    puts "transistors at code $code: $freq Hz"
    flush stdout
    return $freq
}

if {[catch {
    # REFERENCE
    # The block runs of the fit build their own vref. On the on-chip
    # reference they hold it at the reference's output at this corner, so that
    # the model's code is the one the transistors need.
    set held {}
    if {$on_chip} {
        set vref [dict get [oscrun::run reference {deck benches/reference.sp needs vref_v}] vref_v]
        puts "reference: $vref V"
        set held [list vref $vref]
    }

    # MODEL AT THE TRIM CONDITION
    # Array current at codes 0, 32 and 63, and the ring at the currents of
    # codes 0 and 63, both at the trim temperature and supply.
    set table [dict create $trim_temp [fit::array_currents [oscrun::run array [fit::array_run $held]]]]
    set runs {}
    foreach code {0 63} {
        lappend runs "ring_code$code" [fit::ring_run [dict get $table $trim_temp $code] $held]
    }
    set ring {}
    foreach figures [oscrun::run_all $runs] {
        lappend ring [fit::ring_point $trim_vdd $trim_temp $figures]
    }
    set parameters [dict merge [fit::array $table] [fit::ring $ring $trim_vdd $trim_temp]]

    # MODEL SWEEP
    set points {}
    for {set code 0} {$code <= $trim::last_code} {incr code} {
        lappend points [dict create code $code temp $trim_temp vdd $trim_vdd]
    }
    set sweep {}
    foreach point $points figures [model::run [file join $env(SIGNOFF_DIR) model] $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) $osdi $parameters $points] {
        dict set sweep [dict get $point code] [dict get $figures freq_hz]
    }
    set model_code [trim::nearest $sweep $target]
    puts "model: code $model_code at [dict get $sweep $model_code] Hz"
    flush stdout

    # TRANSISTORS FROM THE MODEL'S CODE
    lassign [trim::step frequency $target $model_code] code measured
    set trimmed [dict get $measured $code]

    # DRIFT OF THE CHOSEN CODE
    set runs {}
    foreach temperature $temperatures {
        if {$temperature != $trim_temp} {
            lappend runs "code${code}_${temperature}C" [list deck $deck temp $temperature code $code]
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

puts "model_code = $model_code"
puts "code = $code"
puts "steps = [dict size $measured]"
puts "freq_hz = $trimmed"
puts "error_pct = [expr {100.0 * abs($trimmed / $target - 1.0)}]"
puts "drift_pct = [expr {100.0 * $drift}]"
