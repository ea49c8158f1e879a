# Reference output over temperature at the corner's supply and process.

set root [pwd]
source [file join $root scripts oscrun.tcl]
source [file join $root scripts reference.tcl]

set temps {0 27 70}

if {[catch {
    set runs {}
    foreach temp $temps {
        lappend runs "reference_${temp}C" [list deck benches/reference.sp temp $temp needs vref_v]
    }
    set table {}
    foreach temp $temps figures [oscrun::run_all $runs] {
        set vref [dict get $figures vref_v]
        puts "vref at $temp C: $vref V"
        dict set table $temp $vref
    }
    puts "drift_mv = [format %.4g [reference::drift_mv $table 27]]"
} message]} {
    puts stderr $message
    exit 1
}
