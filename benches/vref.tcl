# Frequency at code 32 against the clamp reference, at the corner's temperature and supply.

source [file join [pwd] scripts oscrun.tcl]

set references {1.40 1.425 1.45 1.475 1.50}
set batch 3  ;# transients side by side

if {[catch {
    set runs {}
    foreach reference $references {
        lappend runs "vref$reference" [list vref $reference]
    }
    set freq {}
    for {set first 0} {$first < [llength $runs]} {incr first [expr {2 * $batch}]} {
        set slice [lrange $runs $first [expr {$first + 2 * $batch - 1}]]
        foreach {name overrides} $slice figures [oscrun::run_all $slice] {
            set reference [dict get $overrides vref]
            dict set freq $reference [dict get $figures freq_hz]
            puts "vref $reference V: [dict get $figures freq_hz] Hz"
            flush stdout
        }
    }
} message]} {
    puts stderr "vref sweep failed: $message"
    exit 1
}

# FIGURES
# The sensitivity is the central difference over 1.425 to 1.475 V.
foreach reference $references {
    set millivolts [expr {round(1000 * $reference)}]
    puts "freq_${millivolts}mv_hz = [dict get $freq $reference]"
}
set nominal [dict get $freq 1.45]
set slope [expr {([dict get $freq 1.475] - [dict get $freq 1.425]) / 50.0}]
puts "freq_hz = $nominal"
puts "sens_pct_per_mv = [expr {100.0 * $slope / $nominal}]"
puts "span_ratio = [expr {[dict get $freq 1.50] / [dict get $freq 1.40]}]"
