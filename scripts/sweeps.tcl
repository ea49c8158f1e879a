# Usage: tclsh scripts/sweeps.tcl BUILD DOC CORNER..., once each corner's model bench has run under BUILD/CORNER.

set root [pwd]
source [file join $root scripts files.tcl]
source [file join $root scripts model.tcl]
namespace import files::*
source [file join $root scripts trim.tcl]

lassign $argv build doc
file mkdir [file join $doc sweeps]
set corners [lrange $argv 2 end]
set osdi [file join $root build model badgiro.osdi]
set target 10.0
set generator "make sweeps (scripts/sweeps.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"

# Every 5 C, and the trim temperature.
set temps {}
for {set temp 0} {$temp <= 70} {incr temp 5} {
    lappend temps $temp
}
set temps [lsort -integer [linsert $temps end 27]]
set supplies {}
for {set step 0} {$step <= 18} {incr step} {
    lappend supplies [format %.2f [expr {1.62 + 0.02 * $step}]]
}

# The model bench leaves its fitted .model line, its header and its cells in its run folder.
proc fitted {folder} {
    set found [glob -nocomplain -directory $folder -type f */*/badgiro.model */*/*/badgiro.model]
    if {[llength $found] != 1} {
        error "expected one badgiro.model under $folder, found [llength $found]"
    }
    set run [file dirname [lindex $found 0]]
    set line [string trim [slurp [lindex $found 0]]]
    if {![regexp {^\.model \S+ badgiro (.*)$} $line -> settings]} {
        error "[lindex $found 0]: not a .model line"
    }
    set parameters {}
    foreach setting $settings {
        if {![regexp {^(\w+)=(\S+)$} $setting -> name value]} {
            error "[lindex $found 0]: garbled setting '$setting'"
        }
        dict set parameters $name $value
    }
    foreach file {header.spice cells.spice command.log} {
        if {![file exists [file join $run $file]]} {
            error "no $file in $run"
        }
    }
    if {![regexp -line {^error_pct = (\S+)$} [slurp [file join $run command.log]] -> error]} {
        error "no error_pct in [file join $run command.log]"
    }
    return [list $run $parameters $error]
}

proc run_points {folder run parameters points} {
    global osdi
    return [model::run $folder [file join $run header.spice] [file join $run cells.spice] $osdi $parameters $points]
}

set summary "corner,status,model_error_pct,model_code,freq_hz,drift_pct,supply_ratio_min,supply_ratio_max,note\n"
set curves {}
foreach corner $corners {
    if {[catch {
        lassign [fitted [file join $build $corner]] run parameters model_error
        set work [file join $build $corner sweeps]

        # CODE BY TEMPERATURE AT 1.8 V
        set points {}
        foreach temp $temps {
            for {set code 0} {$code <= 63} {incr code} {
                lappend points [dict create code $code temp $temp vdd 1.8]
            }
        }
        set table {}
        foreach point $points figures [run_points [file join $work code_temp] $run $parameters $points] {
            dict set table [dict get $point code] [dict get $point temp] [dict get $figures freq_hz]
        }
        set text "# Model frequency (Hz) at 1.8 V against trim code and temperature (C), $corner process corner, written by $generator\ncode,[join $temps ,]\n"
        for {set code 0} {$code <= 63} {incr code} {
            set row $code
            foreach temp $temps {
                append row ,[format %.5g [dict get $table $code $temp]]
            }
            append text $row\n
        }
        spit [file join $doc sweeps code_temp_$corner.csv] $text

        # TRIMMED CODE
        set at27 [dict map {code by_temp} $table {dict get $by_temp 27}]
        set code [trim::nearest $at27 $target]
        set trimmed [dict get $at27 $code]
        set drift 0.0
        foreach temp $temps {
            set drift [expr {max($drift, abs([dict get $table $code $temp] / $trimmed - 1.0))}]
        }

        # SUPPLY AT 27 C
        set points {}
        foreach vdd $supplies {
            lappend points [dict create code 32 temp 27 vdd $vdd] [dict create code $code temp 27 vdd $vdd]
        }
        set results [run_points [file join $work supply] $run $parameters $points]
        set text "# Model frequency (Hz) at 27 C against supply (V), $corner process corner, at code 32 and at the trimmed code $code, written by $generator\nvdd,code32,code$code\n"
        set ratios {}
        foreach vdd $supplies {figures_mid figures_trim} $results {
            append text "$vdd,[format %.5g [dict get $figures_mid freq_hz]],[format %.5g [dict get $figures_trim freq_hz]]\n"
            dict set curves $corner supply $vdd [dict get $figures_trim freq_hz]
        }
        set nominal [dict get $curves $corner supply 1.80]
        dict for {vdd freq} [dict get $curves $corner supply] {
            lappend ratios [expr {$freq / $nominal}]
        }
        spit [file join $doc sweeps supply_$corner.csv] $text
        dict set curves $corner code $at27
        dict set curves $corner temp [dict get $table $code]
        dict set curves $corner trimmed $code
        append summary "$corner,done,[format %.3g $model_error],$code,[format %.4g $trimmed],[format %.3g [expr {100 * $drift}]],[format %.4f [tcl::mathfunc::min {*}$ratios]],[format %.4f [tcl::mathfunc::max {*}$ratios]],\n"
        puts "$corner: code $code, [format %.4g $trimmed] Hz, drift [format %.3g [expr {100 * $drift}]]%"
    } message]} {
        puts stderr "$corner sweep failed: $message"
        append summary "$corner,failed,,,,,,,\"[string map {\" '} [lindex [split $message \n] 0]]\"\n"
    }
}
spit [file join $doc sweeps summary.csv] "# Model sweeps by corner, written by $generator; model_error_pct is the model bench's error_pct at that corner\n$summary"

# PLOT DATA
# gnuplot reads one block of columns per corner, the blocks separated by two blank lines.
set plotted [dict keys $curves]
foreach kind {code temp supply} {
    set text ""
    foreach corner $plotted {
        append text "# $corner\n"
        dict for {x freq} [dict get $curves $corner $kind] {
            append text "$x $freq\n"
        }
        append text "\n\n"
    }
    spit [file join $build plot_$kind.dat] $text
}
set titles {}
foreach corner $plotted {
    lappend titles "\"$corner, trimmed at code [dict get $curves $corner trimmed]\""
}
spit [file join $build titles.txt] [join $titles " "]\n
if {[llength $plotted] != [llength $corners]} {
    exit 1
}
