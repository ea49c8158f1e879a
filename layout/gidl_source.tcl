# GIDL array: 95 pfet_01v8 units in one n-well on vg, a ring of dummies, and the trim switches.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gidl_source.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# FLOORPLAN
# Rows above the middle one are the rows below it reversed, and the middle row is
# a palindrome, so every group has its centroid at the array's centre. Each entry
# is a net and a unit count. Every segment end adds an outer diffusion that the
# schematic's units do not have, so each group keeps to as few segments as this allows.
set rows {
    -2 {vss 4 sd5 16}
    -1 {sd4 8 vss 12}
     0 {sd3 4 sd2 2 sd1 1 sd0 1 sd1 1 sd2 2 sd3 4}
     1 {vss 12 sd4 8}
     2 {sd5 16 vss 4}
}
set dummy_rows {-3 3}
set nets {vss sd5 sd4 sd3 sd2 sd1 sd0}

# pfet_01v8 pcell geometry, read off the kit's generator (nf fingers, bounding box at the origin)
set unit_w 0.42
set unit_l 0.2
set pitch 0.49           ;# finger pitch, 0.29 um shared diffusion
set edge 0.325           ;# box edge to the first diffusion contact
set row_pitch 2.4
set gap 0.3              ;# between devices of one row
set track_pitch 0.7
set ring_margin 0.9      ;# device box to the n-tap ring's centre line
set bus_pitch 1.0

# HELPERS

# Magic's internal grid is 5 nm with the kit's magicrc.
proc box_um {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc width_of {nf} {
    return [expr {0.65 + $::pitch * $nf}]
}

proc place {cell x y} {
    box_um $x $y $x $y
    getcell $cell
}

# Contact cuts with the larger enclosure along the direction of the wire (h or v).
proc grow {x y half dir more} {
    if {$dir eq "h"} {
        return [list [expr {$x - $half - $more}] [expr {$y - $half}] [expr {$x + $half + $more}] [expr {$y + $half}]]
    }
    return [list [expr {$x - $half}] [expr {$y - $half - $more}] [expr {$x + $half}] [expr {$y + $half + $more}]]
}

proc via1 {x y below above} {
    rect m1 {*}[grow $x $y 0.13 $below 0.05]
    rect m2 {*}[grow $x $y 0.13 $above 0.05]
    rect via1 {*}[grow $x $y 0.13 h 0]
}

proc via2 {x y below above} {
    rect m2 {*}[grow $x $y 0.14 $below 0.05]
    rect m3 {*}[grow $x $y 0.14 $above 0.05]
    rect via2 {*}[grow $x $y 0.14 h 0]
}

proc via3 {x y} {
    rect m3 {*}[grow $x $y 0.16 h 0.05]
    rect m4 {*}[grow $x $y 0.165 h 0]
    rect via3 {*}[grow $x $y 0.16 h 0]
}

proc mcon {x y} {
    rect mcon {*}[grow $x $y 0.085 h 0]
}

proc pin {name layer x y index} {
    box_um $x $y $x $y
    label $name c $layer
    port make $index
}

# DEVICES
# Poly contacts alternate below and above the fingers, since L=0.2 is too short for both.

proc pfet {nf} {
    if {![info exists ::pfet_cells($nf)]} {
        set ::pfet_cells($nf) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $::unit_w l $::unit_l nf $nf guard 0 viagate 0]
        load gidl_source
    }
    return $::pfet_cells($nf)
}

set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 8 nf 2 guard 1]

cellname create gidl_source
load gidl_source

# Gate of finger i of a device at x, y: centre x and the contact's centre y.
proc gate_at {x y i} {
    set gx [expr {$x + 0.57 + $::pitch * $i}]
    set gy [expr {$y + ($i % 2 ? 1.24 : 0.18)}]
    return [list $gx $gy]
}

proc contact_x {x j} {
    return [expr {$x + $::edge + $::pitch * $j}]
}

# One device of nf fingers on one row, every gate on the vg straps.
proc strip {x y nf} {
    place [pfet $nf] $x $y
    for {set i 0} {$i < $nf} {incr i} {
        mcon {*}[gate_at $x $y $i]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [contact_x $x $j] [expr {$y + 0.71}] v h
    }
    rect m2 [expr {[contact_x $x 0] - 0.18}] [expr {$y + 0.525}] [expr {[contact_x $x $nf] + 0.18}] [expr {$y + 0.895}]
}

# A group segment: k units in one device. Its two outer diffusions are the only
# ones that no other finger shares.
proc segment {x y k} {
    set nf [expr {4 * $k}]
    strip $x $y $nf
    return [width_of $nf]
}

proc dummy {x y nf} {
    strip $x $y $nf
    return [width_of $nf]
}

# ROW WIDTHS
# The outer dummies of the shorter rows take up the difference.

proc core_width {list} {
    set width 0
    foreach {net k} $list {
        set width [expr {$width + [width_of [expr {4 * $k}]] + $::gap}]
    }
    return $width
}

set widest 0
foreach {row list} $rows {
    set widest [expr {max($widest, [core_width $list])}]
}
set end_nf {}
foreach {row list} $rows {
    set spare [expr {$widest - [core_width $list]}]
    dict set end_nf $row [expr {4 + int(round($spare / 2 / $pitch))}]
}
set row_width [expr {$widest + 2 * ([width_of 4] + $gap) - $gap}]
set dummy_nf [expr {int(round(($row_width - 0.65) / $pitch))}]

# ARRAY

set stubs {}
foreach {row list} $rows {
    set y [expr {$row * $row_pitch}]
    set k_end [dict get $end_nf $row]
    set width [expr {[core_width $list] + 2 * ([width_of $k_end] + $gap) - $gap}]
    set x [expr {-$width / 2}]
    set x [expr {$x + [dummy $x $y $k_end] + $gap}]
    foreach {net k} $list {
        set nf [expr {4 * $k}]
        lappend stubs $row $net [contact_x $x [expr {$nf / 2}]] [expr {$y + 0.71}]
        set x [expr {$x + [segment $x $y $k] + $gap}]
    }
    dummy $x $y $k_end
    set row_left([expr {$row}]) [expr {-$width / 2}]
    set row_right([expr {$row}]) [expr {$width / 2}]
}
foreach row $dummy_rows {
    set width [width_of $dummy_nf]
    dummy [expr {-$width / 2}] [expr {$row * $row_pitch}] $dummy_nf
    set row_left($row) [expr {-$width / 2}]
    set row_right($row) [expr {$width / 2}]
}

# N-WELL AND TAP RING
set left [expr {min($row_left(0), $row_left(1), $row_left(3)) - $ring_margin}]
set right [expr {max($row_right(0), $row_right(1), $row_right(3)) + $ring_margin}]
set bottom [expr {[lindex $dummy_rows 0] * $row_pitch - $ring_margin}]
set top [expr {[lindex $dummy_rows 1] * $row_pitch + 1.42 + $ring_margin}]
box_um $left $bottom $right $top
sky130::nwell_draw
foreach side [list \
        [list $left [expr {$bottom + 0.4}] $left [expr {$top - 0.4}]] \
        [list $right [expr {$bottom + 0.4}] $right [expr {$top - 0.4}]] \
        [list [expr {$left + 0.4}] $bottom [expr {$right - 0.4}] $bottom] \
        [list [expr {$left + 0.4}] $top [expr {$right - 0.4}] $top]] {
    lassign $side x1 y1 x2 y2
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
rect m1 [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$left + 0.2}] [expr {$top + 0.2}]
rect m1 [expr {$right - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
rect m1 [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$bottom + 0.2}]
rect m1 [expr {$left - 0.2}] [expr {$top - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
set well_left [expr {$left - 0.265 - 0.085}]
set well_right [expr {$right + 0.265 + 0.085}]
set well_bottom [expr {$bottom - 0.265 - 0.085}]
set well_top [expr {$top + 0.265 + 0.085}]

# vg straps: gates along each row and the outer dummies' diffusions, out to the ring
foreach row [list {*}$dummy_rows -2 -1 0 1 2] {
    set y [expr {$row * $row_pitch}]
    rect m1 $left [expr {$y + 0.065}] $right [expr {$y + 0.295}]
    rect m1 $left [expr {$y + 1.125}] $right [expr {$y + 1.355}]
    set strap [expr {$y + 0.71}]
    if {$row in $dummy_rows} {
        rect m2 $left [expr {$strap - 0.185}] $right [expr {$strap + 0.185}]
    } else {
        set k_end [dict get $end_nf $row]
        rect m2 $left [expr {$strap - 0.185}] [expr {$row_left($row) + [width_of $k_end]}] [expr {$strap + 0.185}]
        rect m2 [expr {$row_right($row) - [width_of $k_end]}] [expr {$strap - 0.185}] $right [expr {$strap + 0.185}]
    }
    via1 $left $strap v h
    via1 $right $strap v h
}

# TRACKS
# One m3 track for each net of a row, all running out to the left; m2 stubs drop from the
# segment straps to them. The middle row's tracks sit at the centre of the stack.
set track_count 0
foreach {row list} $rows {
    set row_nets {}
    foreach {net k} $list {
        if {$net ni $row_nets} {lappend row_nets $net}
    }
    dict set row_tracks $row $row_nets
    incr track_count [llength $row_nets]
}
set middle [expr {0}]
foreach {row list} $rows {
    if {$row < 0} {incr middle [llength [dict get $row_tracks $row]]}
}
set middle [expr {$middle + ([llength [dict get $row_tracks 0]] - 1) / 2.0}]
set track_y0 [expr {0.71 - $middle * $track_pitch}]

set bus_x {}
set index 0
foreach net $nets {
    dict set bus_x $net [expr {$left - 1.5 - $index * $bus_pitch}]
    incr index
}

set index 0
foreach {row list} $rows {
    foreach net [dict get $row_tracks $row] {
        set ty [expr {$track_y0 + $index * $track_pitch}]
        dict set track $row $net $ty
        set far [dict get $bus_x $net]
        foreach {stub_row stub_net sx sy} $stubs {
            if {$stub_row == $row && $stub_net eq $net} {
                set far [expr {max($far, $sx)}]
                rect m2 [expr {$sx - 0.14}] [expr {min($sy, $ty) - 0.19}] [expr {$sx + 0.14}] [expr {max($sy, $ty) + 0.19}]
                via2 $sx $ty v h
            }
        }
        rect m3 [expr {[dict get $bus_x $net] - 0.21}] [expr {$ty - 0.17}] [expr {$far + 0.19}] [expr {$ty + 0.17}]
        via3 [dict get $bus_x $net] $ty
        incr index
    }
}

# SWITCHES
# Two g5v0d10v5 fingers in series share the middle diffusion. Outside the well, each in
# its own p-tap ring; rows of three below the array.
set switch_width 18.6
set switch_height 3.0
set switch_x0 [expr {-1.5 * $switch_width - 1.0}]
set line_top [expr {$well_bottom - 2.0}]
set line_count [llength $nets]
set switch_y0 [expr {$line_top - ($line_count - 1) * 0.8 - 4.0 - $switch_height}]

# the lower row sits 1 um to the right, so that its m2 drops pass beside the upper row's pads
set places {sd5 {0 0} sd4 {1 0} sd3 {2 0} sd2 {0 1} sd1 {1 1} sd0 {2 1}}
set index 0
foreach net $nets {
    set line_y [expr {$line_top - $index * 0.8}]
    dict set line $net $line_y
    incr index
}

proc switch_pads {x y} {
    return [list [expr {$x + 0.67}] [expr {$x + 17.25}] [expr {$y + 1.175}]]
}

set far_right [dict get $bus_x vss]
foreach {net spot} $places {
    lassign $spot column rank
    set x [expr {$switch_x0 + $column * ($switch_width + 1.0) + $rank}]
    set y [expr {$switch_y0 - $rank * ($switch_height + 3.0)}]
    place $switch $x $y
    lassign [switch_pads $x $y] drain source pad_y
    set bit [string range $net 2 end]

    # gate
    rect m1 [expr {$x + 8.795}] [expr {$y + 1.545}] [expr {$x + 9.125}] [expr {$y + 1.775}]
    pin trim$bit m1 [expr {$x + 8.96}] [expr {$y + 1.66}] [expr {2 + $bit}]

    # source to its own ring, and to the vss line
    rect m1 [expr {$x + 17.805}] [expr {$y + 0.84}] [expr {$x + 18.035}] [expr {$y + 1.51}]
    rect mcon [expr {$x + 17.835}] [expr {$y + 0.9}] [expr {$x + 18.005}] [expr {$y + 1.45}]
    rect m1 [expr {$source - 0.115}] [expr {$pad_y - 0.21}] [expr {$x + 18.035}] [expr {$pad_y + 0.21}]
    foreach {pad name} [list $drain $net $source vss] {
        set line_y [dict get $line $name]
        via1 $pad $pad_y v v
        rect m2 [expr {$pad - 0.14}] [expr {$pad_y - 0.18}] [expr {$pad + 0.14}] [expr {$line_y + 0.19}]
        via2 $pad $line_y v h
        set far_right [expr {max($far_right, $pad)}]
        dict lappend line_ends $name $pad
    }
}

foreach net $nets {
    set line_y [dict get $line $net]
    set ends [list [dict get $bus_x $net] {*}[dict get $line_ends $net]]
    set x1 [tcl::mathfunc::min {*}$ends]
    set x2 [tcl::mathfunc::max {*}$ends]
    rect m3 [expr {$x1 - 0.21}] [expr {$line_y - 0.17}] [expr {$x2 + 0.19}] [expr {$line_y + 0.17}]
    via3 [dict get $bus_x $net] $line_y
    set highest $line_y
    foreach row {-2 -1 0 1 2} {
        if {[dict exists $track $row $net]} {set highest [expr {max($highest, [dict get $track $row $net])}]}
    }
    set bx [dict get $bus_x $net]
    rect m4 [expr {$bx - 0.2}] [expr {$line_y - 0.2}] [expr {$bx + 0.2}] [expr {$highest + 0.2}]
}

# PORTS
# In the schematic's order: vg trim0..trim5 vss.
pin vg m1 $left [expr {($bottom + $top) / 2}] 1
pin vss m3 [expr {[dict get $bus_x vss] + 1.0}] [dict get $line vss] 8

# OUTPUT
select top cell
set bbox [box values]
set well_width [expr {$well_right - $well_left}]
set well_height [expr {$well_top - $well_bottom}]
puts [format "well_area_um2 = %.2f" [expr {$well_width * $well_height}]]
puts [format "well_perimeter_um = %.2f" [expr {2 * ($well_width + $well_height)}]]
puts [format "cell_area_um2 = %.1f" [expr {[magic::i2u [box width]] * [magic::i2u [box height]]}]]
gds write gidl_source.gds
quit -noprompt
