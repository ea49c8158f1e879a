# Frequency after a 5 ms supply dip to 0.5 V, against the undisturbed run.
# The dips fall about a third of a period apart, so the ring is caught in
# different phases.

source [file join [pwd] scripts oscrun.tcl]

set dips {0.40 0.43 0.46}

if {[catch {
    set runs [list reference {}]
    foreach dip $dips {
        lappend runs "dip$dip" [list dip $dip settle [expr {$dip + 0.005}]]
    }
    set results [oscrun::run_all $runs]
    set reference [dict get [lindex $results 0] freq_hz]
    set ratios {}
    foreach dip $dips figures [lrange $results 1 end] {
        set freq [dict get $figures freq_hz]
        puts "dip at $dip s: $freq Hz against $reference Hz"
        lappend ratios [expr {$freq / $reference}]
    }
} message]} {
    puts stderr "dip runs failed: $message"
    exit 1
}

puts "ratio_min = [tcl::mathfunc::min {*}$ratios]"
puts "ratio_max = [tcl::mathfunc::max {*}$ratios]"
