#!/usr/bin/env tclsh

# FLOORPLAN AND SIZES

set fixed_units 32
set trim_bits 6
set dummy_units 25 ;# LVS drops every dummy, so these counts need not follow the layout
set dummy_fingers 20

set switch_model nfet_g5v0d10v5
set switch_width 0.42
set switch_length 8

set sheet_columns 16 ;# drawing only
set sheet_pitch_x 120
set sheet_pitch_y 200

# HELPERS

set lines {}
set label_count 0

proc emit {text} {
    lappend ::lines $text
}

proc label {x y net {flip 0}} {
    incr ::label_count
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$::label_count lab=$net}"
}

proc note {x y size body} {
    emit "T {$body} $x $y 0 0 $size $size {}"
}

proc unit {name x y sd} {
    emit "C {gidl_unit.sym} $x $y 0 0 {name=$name}"
    label $x [expr {$y - 40}] vg
    label $x [expr {$y + 40}] $sd
}

# Diffusion geometry of one MOS finger, "end" or "shared" on each side.
proc diffusion {width drain source} {
    set result {}
    foreach {area_key perimeter_key side} [list ad pd $drain as ps $source] {
        if {$side eq "end"} {
            lappend result $area_key=[format %.4f [expr {$width * 0.29}]] $perimeter_key=[format %.3f [expr {2 * ($width + 0.29)}]]
        } else {
            lappend result $area_key=[format %.4f [expr {$width * 0.14}]] $perimeter_key=[format %.3f [expr {$width + 0.28}]]
        }
    }
    return [join $result \n]
}

proc mos {symbol name x y model width length drain source} {
    set squares [format %.2f [expr {0.28 / $width}]]
    emit "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name
W=$width
L=$length
nf=1
mult=1
[diffusion $width $drain $source]
nrd=$squares nrs=$squares
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
}

# Places count units in rows, returns the y below the block.
proc unit_block {prefix count x0 y0 sd} {
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x0 + ($index % $::sheet_columns) * $::sheet_pitch_x}]
        set y [expr {$y0 + ($index / $::sheet_columns) * $::sheet_pitch_y}]
        unit $prefix$index $x $y $sd
    }
    return [expr {$y0 + (($count + $::sheet_columns - 1) / $::sheet_columns) * $::sheet_pitch_y}]
}

# Two stacked switch devices from sd to vss, gate on the trim pin.
proc trim_switch {bit x y} {
    set model $::switch_model
    set width $::switch_width
    set length $::switch_length
    mos $model mn${bit}a $x $y $model $width $length end shared
    label [expr {$x + 20}] [expr {$y - 30}] sd$bit 1
    label [expr {$x - 20}] $y trim$bit
    label [expr {$x + 20}] $y vss 1
    label [expr {$x + 20}] [expr {$y + 30}] m$bit 1
    mos $model mn${bit}b $x [expr {$y + 60}] $model $width $length shared end
    label [expr {$x - 20}] [expr {$y + 60}] trim$bit
    label [expr {$x + 20}] [expr {$y + 60}] vss 1
    label [expr {$x + 20}] [expr {$y + 90}] vss 1
}

# SHEET

emit "v {xschem version=3.4.7 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"

set right_x [expr {$sheet_columns * $sheet_pitch_x + 40}]

# the generated-file note is the first text of the file but sits at the foot of the sheet
set note_index [llength $lines]
emit ""

note -400 -520 0.8 "GIDL SOURCE"

set y -400
foreach {pin symbol} {vg iopin trim0 ipin trim1 ipin trim2 ipin trim3 ipin trim4 ipin trim5 ipin vss iopin} {
    emit "C {devices/$symbol.sym} -360 $y 0 0 {name=p_$pin lab=$pin}"
    incr y 30
}
note 0 -400 0.3 "sized for 44 pA at code 0, 89 pA at code 32 and 132 pA at code 63\n(tt, 27 C, VG=1.45 V), one unit per code step"

# fixed units
set y0 0
note -400 -20 0.3 "32 fixed units"
set y0 [unit_block xf $fixed_units 0 $y0 vss]

# trim groups
set switch_y $y0
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    set count [expr {1 << $bit}]
    set noun [expr {$count == 1 ? "unit" : "units"}]
    note -400 [expr {$y0 - 20}] 0.3 "trim$bit, $count $noun"
    trim_switch $bit [expr {$right_x + 160}] $y0
    set y0 [unit_block xt${bit}_ $count 0 $y0 sd$bit]
}
note [expr {$right_x + 280}] $switch_y 0.3 "switches $switch_model W=$switch_width L=$switch_length,\ntwo in series: an off group draws about 20 fA\nfrom vg at 70 C, mostly drain junction, where\ntwo nfet_01v8 L=8 draw 0.15 to 0.27 pA,\nand 32 units on drop under 40 uV"

# edge dummies
note -400 [expr {$y0 - 20}] 0.3 "edge dummies, every terminal on vg:\nthe drawn ones are two dummy rows and a strip\nat each end of the unit rows, and LVS drops them all"
set y0 [unit_block xd $dummy_units 0 $y0 vg]
for {set index 0} {$index < $dummy_fingers} {incr index} {
    set x [expr {($index % 10) * $sheet_pitch_x * 3 / 2 + 20}]
    set y [expr {$y0 + ($index / 10) * $sheet_pitch_y + 40}]
    mos pfet_01v8 md$index $x $y pfet_01v8 0.42 0.2 end end
    label [expr {$x - 20}] $y vg
    label [expr {$x + 20}] $y vg 1
    label [expr {$x + 20}] [expr {$y - 30}] vg 1
    label [expr {$x + 20}] [expr {$y + 30}] vg 1
}
set y0 [expr {$y0 + 2 * $sheet_pitch_y + 60}]

note 0 $y0 0.3 "the n-well of the whole array on vg against the substrate is not drawn here:\nit is the diode of spice/gidl_well.spice, with the well that layout/gidl_source.tcl reports"
set y0 [expr {$y0 + 160}]
lset lines $note_index "T {generated by scripts/gidl_source.tcl, edit the script and not this file} -400 $y0 0 0 0.3 0.3 {}"

puts [join $lines \n]
