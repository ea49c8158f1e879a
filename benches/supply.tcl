# Frequency at code 32 over the supply range, against its value at 1.8 V.

source [file join [pwd] scripts oscrun.tcl]

set supplies {1.62 1.8 1.98}

# MODE
# With the argument on_chip the runs place badgiro_ref in place of badgiro.
set deck [oscrun::mode_deck $argv]

if {[catch {
    set runs {}
    foreach supply $supplies {
        lappend runs "vdd$supply" [list deck $deck vsupply $supply]
    }
    set freq {}
    foreach supply $supplies figures [oscrun::run_all $runs] {
        dict set freq $supply [dict get $figures freq_hz]
        puts "$supply V: [dict get $figures freq_hz] Hz"
    }
} message]} {
    puts stderr "supply sweep failed: $message"
    exit 1
}

set ratios {}
foreach supply $supplies {
    lappend ratios [expr {[dict get $freq $supply] / [dict get $freq 1.8]}]
}
set deviation 0.0
foreach ratio $ratios {
    set deviation [expr {max($deviation, abs($ratio - 1.0))}]
}
puts "ratio_min = [tcl::mathfunc::min {*}$ratios]"
puts "ratio_max = [tcl::mathfunc::max {*}$ratios]"
puts "dev_pct = [expr {100.0 * $deviation}]"
