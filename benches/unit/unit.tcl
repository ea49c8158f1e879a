#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. .. scripts runner.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts raw.tcl]
namespace import ::files::*

# SETTINGS

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build unit]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set rcfile [file join $root xschem xschemrc]
set extracted_array [file join $root build layout gidl_source.spice]

set vg_nominal 1.45
set temps {0 27 70}
set sweep {1.2 1.8 0.05}
set gmin 1e-15
set max_jobs 2

# one finger per device, both diffusions shared at 0.28 um
set candidates {
    nfet_01v8     {0.42 0.5 0.7 1 2 4 6 8} {0.15 0.2 0.3 0.7 1.5}
    pfet_01v8     {0.42 0.5 0.7 1 2 4 6 8} {0.15 0.17 0.18 0.19 0.2 0.22 0.24 0.25 0.3 0.4 0.7 1.5}
    pfet_01v8_hvt {0.42 0.5 0.7 1 2 4 6 8} {0.15 0.17 0.18 0.19 0.2 0.22 0.24 0.25 0.3 0.4 0.7 1.5}
    pfet_01v8_lvt {0.42 0.5 0.7 1 2 4 6 8} {0.35 0.4 0.7 1.5}
}
set corners {tt 1.8 ss 1.62 ff 1.98}
set codes {0 32 63}
set fixed_units 32
set switch_model nfet_g5v0d10v5
set switch_length 8
set mismatch_units 8

# DECKS

proc header {title corner} {
    global models gmin
    return "* $title\n.lib $models $corner\n.option gmin=$gmin abstol=1e-16\n"
}

proc sweep_block {tag} {
    global temps sweep
    set text ""
    foreach temp $temps {
        append text "set temp=$temp\ndc vg $sweep\nwrite [file join $::out ${tag}_$temp.raw]\n"
    }
    return $text
}

proc device_vectors {instance model} {
    set vectors {}
    foreach quantity {igidl igisl ibd ibs} {
        lappend vectors "@m.$instance.msky130_fd_pr__$model\[$quantity\]"
    }
    return $vectors
}

proc save_lines {vectors} {
    set text ""
    foreach vector $vectors { append text "save $vector\n" }
    return $text
}

proc candidate_deck {family widths lengths} {
    global vg_nominal
    set deck [header "$family GIDL candidates, one finger each" tt]
    append deck "Vg vg 0 $vg_nominal\n"
    set saves {}
    set index 0
    foreach width $widths {
        foreach length $lengths {
            incr index
            set area [format %.4f [expr {$width * 0.14}]]
            set perimeter [format %.3f [expr {$width + 0.28}]]
            set squares [format %.3f [expr {0.28 / $width}]]
            set geometry "L=$length W=$width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter nrd=$squares nrs=$squares sa=0 sb=0 sd=0 mult=1"
            if {[string match nfet* $family]} {
                append deck "Vm$index vg d$index 0\nX$index d$index 0 d$index 0 sky130_fd_pr__$family $geometry\n"
            } else {
                append deck "Vm$index d$index 0 0\nX$index d$index vg d$index vg sky130_fd_pr__$family $geometry\n"
            }
            lappend saves "i(vm$index)" {*}[device_vectors x$index $family]
        }
    }
    append deck ".control\nset num_threads=1\nset filetype=ascii\n"
    append deck [save_lines $saves]
    append deck [sweep_block $family]
    append deck ".endc\n.end\n"
    return $deck
}

proc unit_deck {corner} {
    global vg_nominal gmin
    set deck [header "gidl_unit at $corner" $corner]
    append deck ".include [file join $::out gidl_unit.spice]\nVg vg 0 $vg_nominal\nVsd sd 0 0\nXunit vg sd gidl_unit\n"
    append deck ".control\nset num_threads=1\nset filetype=ascii\nsave i(vsd)\n"
    foreach finger {1 2 3 4} {
        append deck [save_lines [device_vectors xunit.xm$finger pfet_01v8]]
    }
    append deck [sweep_block unit_$corner]
    append deck "option gmin=[expr {$gmin / 10}]\n"
    append deck [sweep_block unit_${corner}_gmin]
    append deck ".endc\n.end\n"
    return $deck
}

# The array current is read at vss: the branch current of the vg source carries
# roundoff of up to about 1 pA from the body resistors of every finger on vg.
proc array_deck {corner vdd} {
    global vg_nominal temps codes switch_model
    set deck [header "gidl_source at $corner" $corner]
    append deck ".include [file join $::out gidl_source.spice]\n.include [file join $::root spice gidl_well.spice]\nVg vg 0 $vg_nominal\nVss vss 0 0\nXwell vg vss gidl_well\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append deck "Vb$bit b$bit 0 0\nRb$bit b$bit t$bit 10k\n"
    }
    append deck "Xsource vg t0 t1 t2 t3 t4 t5 vss gidl_source\nVref sdref 0 0\nXref vg sdref gidl_unit\n"
    foreach model [list $switch_model nfet_01v8] {
        append deck [off_stack $model $vg_nominal]
    }
    append deck ".control\nset num_threads=1\nset filetype=ascii\n"
    set saves {i(vg) i(vss) i(vref) @d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]}
    foreach model [list $switch_model nfet_01v8] {
        lappend saves i(vd_$model)
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend saves v(xsource.sd$bit) \
            @m.xsource.xmn${bit}a.msky130_fd_pr__$switch_model\[id\] \
            @m.xsource.xmn${bit}a.msky130_fd_pr__$switch_model\[ibd\]
    }
    append deck [save_lines $saves]
    foreach temp $temps {
        foreach code $codes {
            append deck "set temp=$temp\n"
            for {set bit 0} {$bit < 6} {incr bit} {
                append deck "alter vb$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append deck "op\nwrite [file join $::out array_${corner}_${temp}_$code.raw]\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Two switch devices in series, off, with the drain held at the off-group voltage.
proc off_stack {model drain} {
    global switch_length
    set geometry "L=$switch_length W=0.42 nf=1 nrd=0.67 nrs=0.67 sa=0 sb=0 sd=0 mult=1"
    set text "Vd_$model d_$model 0 $drain\n"
    append text "Xa_$model d_$model 0 m_$model 0 sky130_fd_pr__$model $geometry ad=0.1218 pd=1.42 as=0.0588 ps=0.70\n"
    append text "Xb_$model m_$model 0 0 0 sky130_fd_pr__$model $geometry ad=0.0588 pd=0.70 as=0.1218 ps=1.42\n"
    return $text
}

proc mismatch_deck {} {
    global vg_nominal mismatch_units
    set deck [header "gidl_unit fingers under mismatch" tt_mm]
    append deck ".option seed=1\n.param MC_MM_SWITCH=1\n.include [file join $::out gidl_unit.spice]\nVg vg 0 $vg_nominal\nVsd sd 0 0\n"
    set saves {}
    for {set index 0} {$index < $mismatch_units} {incr index} {
        append deck "Xunit$index vg sd gidl_unit\n"
        foreach finger {1 2 3 4} {
            set device "@m.xunit$index.xm$finger.msky130_fd_pr__pfet_01v8"
            lappend saves "$device\[igidl\]" "$device\[vth\]"
        }
    }
    append deck ".control\nset num_threads=1\nset filetype=ascii\n"
    append deck [save_lines $saves]
    append deck "op\nwrite [file join $::out mismatch.raw]\n.endc\n.end\n"
    return $deck
}

# The drawn array at code 63 and 70 C, every unit finger with its own junction.
proc extracted_deck {corner vdd} {
    global vg_nominal extracted_array
    set deck [header "extracted gidl_source at $corner" $corner]
    append deck ".include $extracted_array\nVg vg 0 $vg_nominal\nVss vss 0 0\n"
    append deck "Vtrim trim 0 $vdd\nXsource vg trim trim trim trim trim trim vss gidl_source\n"
    append deck ".control\nset num_threads=1\nset filetype=ascii\n"
    foreach instance [unit_fingers] {
        append deck [save_lines [device_vectors xsource.[string tolower $instance] pfet_01v8]]
    }
    append deck "set temp=70\nop\nwrite [file join $::out extracted_$corner.raw]\n.endc\n.end\n"
    return $deck
}

# Instances of the extracted array whose gate, source and drain are not all on vg.
proc unit_fingers {} {
    global extracted_array
    set fingers {}
    foreach line [split [slurp $extracted_array] \n] {
        if {[lindex $line 5] eq "sky130_fd_pr__pfet_01v8" && [lindex $line 1] ne "vg"} {
            lappend fingers [lindex $line 0]
        }
    }
    return $fingers
}

proc spread {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# RUNS

proc check_log {folder} {
    set text [slurp [file join $folder run.log]]
    if {[regexp -line {^(Error|.*[Ff]atal|.*solution failed|.*aborted).*$} $text line]} {
        error "$folder: $line"
    }
}

# Each deck runs in its own folder under build/unit, and writes its results to build/unit.
proc run_decks {decks} {
    global out max_jobs
    set runs {}
    foreach {name text} $decks {
        set folder [file join $out $name]
        runner::prepare $folder $text
        lappend runs $folder check_log
    }
    if {[catch {runner::run_all $max_jobs $runs} message]} {
        puts stderr $message
        exit 1
    }
}

# RAW FILES

# Returns a dict from vector name to its list of values, the sweep first.
proc read_raw {name} {
    if {![file exists $name]} {
        puts stderr "missing result $name"
        exit 1
    }
    if {[catch {raw::read $name} parsed]} {
        puts stderr "unreadable result $name: $parsed"
        exit 1
    }
    lassign $parsed names rows
    if {![llength $rows]} {
        puts stderr "truncated result $name"
        exit 1
    }
    set vectors {}
    foreach name $names {
        set vector [string tolower $name]
        regexp {^[iv]\((@.*)\)$} $vector -> vector
        lappend vectors $vector
    }
    set data [dict create]
    foreach row $rows {
        foreach vector $vectors value $row {
            dict lappend data $vector $value
        }
    }
    return $data
}

proc at_point {data vector {point 0}} {
    return [lindex [dict get $data [string tolower $vector]] $point]
}

proc point_of {data voltage} {
    set best 0
    set distance 1e9
    set index 0
    foreach value [lindex [dict values $data] 0] {
        if {abs($value - $voltage) < $distance} {
            set distance [expr {abs($value - $voltage)}]
            set best $index
        }
        incr index
    }
    return $best
}

# Returns {gidl junction} of one finger in amperes, the junction without the gmin that ngspice adds across it.
proc finger_split {data instance model point vg} {
    global gmin
    lassign [device_vectors $instance $model] igidl igisl ibd ibs
    set gidl [expr {[at_point $data $igidl $point] + [at_point $data $igisl $point]}]
    set junction [expr {abs([at_point $data $ibd $point] + [at_point $data $ibs $point]) - 2 * $gmin * $vg}]
    return [list $gidl $junction]
}

proc unit_split {data point vg} {
    set gidl 0.0
    set junction 0.0
    foreach finger {1 2 3 4} {
        lassign [finger_split $data xunit.xm$finger pfet_01v8 $point $vg] finger_gidl finger_junction
        set gidl [expr {$gidl + $finger_gidl}]
        set junction [expr {$junction + $finger_junction}]
    }
    return [list $gidl $junction]
}

proc figure {name value {unit ""}} {
    lappend ::figures [string trimright "$name = $value $unit"]
}

# NETLISTS

# xschem writes no netlist when HOME has no .xschem folder
if {[info exists env(HOME)]} {
    file mkdir [file join $env(HOME) .xschem]
}
file mkdir $out
cd $out
set netlist_failures {}
foreach block {gidl_unit gidl_source} {
    set netlist [file join $out $block.spice]
    file delete $netlist
    catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $out --netlist_filename $block.spice [file join $root xschem $block.sch]}
    if {![file exists $netlist]} {
        lappend netlist_failures "no netlist of $block"
        continue
    }
    set text [slurp $netlist]
    if {![regexp -line "^\\.subckt $block " $text] || [string match "*IS MISSING*" $text]} {
        lappend netlist_failures "incomplete netlist of $block"
    }
}
if {[llength $netlist_failures]} {
    puts stderr [join $netlist_failures \n]
    exit 1
}

# SIMULATION

set started [clock seconds]
set decks {}
foreach {corner vdd} $corners {
    lappend decks unit_$corner [unit_deck $corner] array_$corner [array_deck $corner $vdd]
}
lappend decks mismatch [mismatch_deck]
if {![file exists $extracted_array]} {
    puts stderr "missing $extracted_array (make layout)"
    exit 1
}
foreach {corner vdd} $corners {
    lappend decks extracted_$corner [extracted_deck $corner $vdd]
}
foreach {family widths lengths} $candidates {
    lappend decks $family [candidate_deck $family $widths $lengths]
}
run_decks $decks
set figures {}

# CANDIDATES

set table [open candidates.txt w]
set sweeps [open sweeps.txt w]
puts $table [format "%-14s %5s %5s %12s %12s %12s %12s %9s" family w_um l_um gidl_27c_fa gidl_fa_per_um junc_27c_fa junc_70c_fa share_pct]
puts $sweeps [format "%-14s %5s %5s %4s %5s %12s %12s %12s" family w_um l_um temp vg terminal_a gidl_a junction_a]
set ranking {}
foreach {family widths lengths} $candidates {
    foreach temp $temps {
        set raw($temp) [read_raw ${family}_$temp.raw]
    }
    set nominal [point_of $raw(27) $vg_nominal]
    set index 0
    foreach width $widths {
        foreach length $lengths {
            incr index
            foreach temp $temps {
                set data $raw($temp)
                set voltages [lindex [dict values $data] 0]
                for {set point 0} {$point < [llength $voltages]} {incr point} {
                    set vg [lindex $voltages $point]
                    set terminal [expr {abs([at_point $data i(vm$index) $point])}]
                    lassign [finger_split $data x$index $family $point $vg] gidl junction
                    puts $sweeps [format "%-14s %5s %5s %4s %5.2f %12.4e %12.4e %12.4e" $family $width $length $temp $vg $terminal $gidl $junction]
                }
                set split($temp) [finger_split $data x$index $family $nominal $vg_nominal]
            }
            lassign $split(27) gidl junction_cool
            lassign $split(70) gidl_hot junction_hot
            set share [expr {100.0 * $junction_hot / ($gidl_hot + $junction_hot)}]
            puts $table [format "%-14s %5s %5s %12.3f %12.3f %12.3f %12.3f %9.2f" $family $width $length \
                [expr {$gidl * 1e15}] [expr {$gidl * 1e15 / $width}] [expr {$junction_cool * 1e15}] \
                [expr {$junction_hot * 1e15}] $share]
            lappend ranking [list $share $family $width $length]
        }
    }
}
close $table
close $sweeps
set ranking [lsort -real -index 0 $ranking]
lassign [lindex $ranking 0] best_share best_family best_width
set best_lengths {}
foreach entry $ranking {
    lassign $entry share family width length
    if {$share - $best_share < 0.01 && $family eq $best_family && $width == $best_width} {
        lappend best_lengths $length
    }
}
set best_lengths [lsort -real $best_lengths]
figure best_candidate "\"$best_family W=$best_width L=[lindex $best_lengths 0] to [lindex $best_lengths end]\""
figure best_candidate_share_70c [format %.2f $best_share] %

# CHOSEN UNIT

foreach {corner vdd} $corners {
    foreach temp $temps {
        set data [read_raw unit_${corner}_$temp.raw]
        set cut [read_raw unit_${corner}_gmin_$temp.raw]
        set point [point_of $data $vg_nominal]
        set terminal [expr {abs([at_point $data i(vsd) $point])}]
        set reduced [expr {abs([at_point $cut i(vsd) $point])}]
        lassign [unit_split $data $point $vg_nominal] gidl junction
        set unit($corner,$temp) $terminal
        set tag ${corner}_${temp}c
        figure unit_$tag [format %.4g [expr {$terminal * 1e12}]] pA
        figure gidl_$tag [format %.4g [expr {$gidl * 1e12}]] pA
        figure junction_$tag [format %.4g [expr {$junction * 1e15}]] fA
        figure junction_share_$tag [format %.2f [expr {100.0 * $junction / ($gidl + $junction)}]] %
        figure gmin_change_$tag [format %.3f [expr {100.0 * ($terminal - $reduced) / $terminal}]] %
        if {$corner eq "tt"} {
            set curve($temp) [dict get $data i(vsd)]
            set voltages [lindex [dict values $data] 0]
            set gidl_curve($temp) {}
            for {set point 0} {$point < [llength $voltages]} {incr point} {
                lappend gidl_curve($temp) [lindex [unit_split $data $point 0] 0]
            }
        }
    }
}
foreach corner {ss ff} {
    foreach temp {27 70} {
        figure ratio_${corner}_${temp}c [format %.3f [expr {$unit($corner,$temp) / $unit(tt,$temp)}]]
    }
}
figure drift_tt_0_70c [format %.2f [expr {100.0 * ($unit(tt,70) / $unit(tt,0) - 1)}]] %

set data [read_raw mismatch.raw]
set gidls {}
set thresholds {}
for {set index 0} {$index < $mismatch_units} {incr index} {
    foreach finger {1 2 3 4} {
        set device "@m.xunit$index.xm$finger.msky130_fd_pr__pfet_01v8"
        lappend gidls [at_point $data "$device\[igidl\]"]
        lappend thresholds [at_point $data "$device\[vth\]"]
    }
}
lassign [spread $gidls] mean sigma
figure mismatch_gidl_sigma [format %.3f [expr {100.0 * $sigma / $mean}]] %
lassign [spread $thresholds] mean sigma
figure mismatch_vth_sigma [format %.1f [expr {1000.0 * $sigma}]] mV

set plot [open unit_current.dat w]
puts $plot "# vg_v unit_0c_pa unit_27c_pa unit_70c_pa gidl_27c_pa"
foreach voltage $voltages current0 $curve(0) current27 $curve(27) current70 $curve(70) gidl $gidl_curve(27) {
    puts $plot [format "%.2f %.5e %.5e %.5e %.5e" $voltage [expr {abs($current0) * 1e12}] \
        [expr {abs($current27) * 1e12}] [expr {abs($current70) * 1e12}] [expr {$gidl * 1e12}]]
}
close $plot

# ARRAY

foreach {corner vdd} $corners {
    foreach temp $temps {
        foreach code $codes {
            set data [read_raw array_${corner}_${temp}_$code.raw]
            set units [expr {$fixed_units + $code}]
            set total [at_point $data i(vss)]
            set reference [at_point $data i(vref)]
            set diode [expr {abs([at_point $data @d.xwell.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw\[id\]]) - $gmin * $vg_nominal}]
            set off_current 0.0
            set off_groups 0
            set on_drop 0.0
            for {set bit 0} {$bit < 6} {incr bit} {
                set node [at_point $data v(xsource.sd$bit)]
                if {($code >> $bit) & 1} {
                    set on_drop [expr {max($on_drop, $node)}]
                    continue
                }
                set channel [at_point $data @m.xsource.xmn${bit}a.msky130_fd_pr__$switch_model\[id\]]
                set junction [expr {abs([at_point $data @m.xsource.xmn${bit}a.msky130_fd_pr__$switch_model\[ibd\]]) - $gmin * $node}]
                set off_current [expr {$off_current + $channel + $junction}]
                incr off_groups
            }
            set tag ${corner}_${temp}c_code$code
            figure array_$tag [format %.3f [expr {$total * 1e12}]] pA
            figure array_over_units_$tag [format %.4f [expr {$total / ($units * $reference)}]]
            if {$off_groups} {
                figure off_group_$tag [format %.2f [expr {$off_current / $off_groups * 1e15}]] fA
            }
            if {$code == 63} {
                figure switch_drop_$tag [format %.1f [expr {$on_drop * 1e6}]] uV
            }
            if {$code == 0} {
                figure nwell_diode_${corner}_${temp}c [format %.4g [expr {$diode * 1e15}]] fA
                foreach model [list $switch_model nfet_01v8] {
                    set leak [expr {abs([at_point $data i(vd_$model)]) - $gmin * $vg_nominal}]
                    figure stack_leak_${model}_${corner}_${temp}c [format %.2f [expr {$leak * 1e15}]] fA
                }
            }
            if {$code == 63} {
                set branch [expr {abs([at_point $data i(vg)]) - $reference}]
                figure vg_branch_error_$tag [format %.3f [expr {($branch - $total) * 1e12}]] pA
            }
        }
    }
}

# EXTRACTED ARRAY

set fingers [unit_fingers]
foreach {corner vdd} $corners {
    set data [read_raw extracted_$corner.raw]
    set gidl 0.0
    set junction 0.0
    foreach instance $fingers {
        lassign [finger_split $data xsource.[string tolower $instance] pfet_01v8 0 $vg_nominal] finger_gidl finger_junction
        set gidl [expr {$gidl + $finger_gidl}]
        set junction [expr {$junction + $finger_junction}]
    }
    figure extracted_fingers_$corner [llength $fingers]
    figure extracted_junction_share_${corner}_70c [format %.2f [expr {100.0 * $junction / ($gidl + $junction)}]] %
}

figure runtime [expr {[clock seconds] - $started}] s
spit results.txt "[join $figures \n]\n"
puts [join $figures \n]

# PLOT

if {[auto_execok gnuplot] eq ""} {
    puts stderr "gnuplot not found, unit_current.png not made"
    exit 1
}
exec gnuplot -e "data='unit_current.dat'; image='unit_current.png'" [file join $root benches unit unit_current.gp]
