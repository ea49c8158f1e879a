# Bias mirror: pass and copy stacks interdigitated in one row, nb and pb mirrors above

proc um {value} {expr {round($value * 200)}}

proc area {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc paint_area {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# metal1 wire 0.3 um wide between two points on one axis
proc wire {x0 y0 x1 y1} {
    paint_area m1 [expr {min($x0, $x1) - 0.15}] [expr {min($y0, $y1) - 0.15}] \
        [expr {max($x0, $x1) + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc place {cell name x y} {
    area $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

proc mcon_at {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::mcon_draw
}

proc via1_at {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc tap_ring {kind x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    if {$kind eq "n"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
}

proc pin {name layer x0 y0 x1 y1 index} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# DEVICES
set stack [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 0.42 l 20 nf 1 guard 0]
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 12 nf 1 guard 0]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 12 nf 1 guard 0]

cellname create mirror
load mirror
tech unlock *
snap internal

# ROW
# Pass (P) and copy (C) run P C C P P C C P P C C P, so both stacks share
# the centroid at the middle of the row and each P_k sits beside C_k.
# Each entry is the device, the net on its left contact and on its right.
set pitch 2.0
set row {
    DUMMY_1 vdd   vdd
    MP_1    vdd   pass1
    MC_1    vdd   copy1
    MC_2    copy2 copy1
    MP_2    pass2 pass1
    MP_3    pass2 pass3
    MC_3    copy2 copy3
    MC_4    copy4 copy3
    MP_4    pass4 pass3
    MP_5    pass4 pass5
    MC_5    copy4 copy5
    MC_6    cascode copy5
    MP_6    vg    pass5
    DUMMY_2 vdd   vdd
}
set slot 0
foreach {name left right} $row {
    set yc [expr {$slot * $pitch}]
    place $stack $name 0 $yc
    lappend rows($left,-1) $yc
    lappend rows($right,1) $yc
    if {![string match DUMMY* $name]} {lappend gates $yc}
    incr slot
}
set row_top [expr {($slot - 1) * $pitch}]

# The L=20 device has its contacts 10.03 to 10.26 um either side of its
# centre and its gate straps 0.415 to 0.645 um above and below.
set contact 10.03
set strap 0.53

# ROW TRACKS
# A net that joins neighbours runs on the inner track, the others outside it.
set tracks {
    copy1  1 11.0   copy3  1 11.0   copy5  1 11.0
    pass1  1 12.0   pass3  1 12.0   pass5  1 12.0
    pass2 -1 11.0   pass4 -1 11.0   vg    -1 11.0
    copy2 -1 12.0   copy4 -1 12.0   cascode -1 12.0
}
foreach {net side x} $tracks {
    set ys [lsort -real $rows($net,$side)]
    foreach yc $ys {
        wire [expr {$side * $contact}] $yc [expr {$side * $x}] $yc
    }
    wire [expr {$side * $x}] [lindex $ys 0] [expr {$side * $x}] [lindex $ys end]
}

# GATE
foreach yc $gates {
    via1_at 0 [expr {$yc + $strap}]
}
set gate_low [expr {[lindex $gates 0] + $strap}]
set gate_high [expr {[lindex $gates end] + $strap}]
paint_area m2 -0.15 [expr {$gate_low - 0.18}] 0.15 [expr {$gate_high + 0.18}]

# N-WELL AND TAP RING
# The MPB diode shares the well and its ring with the row.
set mpb_y [expr {$row_top + 4.0}]
set well_top [expr {$mpb_y + 3.6}]
tap_ring n -13.0 -1.6 13.0 $well_top

# DUMMIES
# Both contacts strapped to the gate, then out to the right ring.
foreach yc [list 0.0 $row_top] {
    paint_area m1 -10.26 [expr {$yc - 0.645}] -9.7 [expr {$yc + 0.645}]
    paint_area m1 9.7 [expr {$yc - 0.645}] 10.26 [expr {$yc + 0.645}]
    wire $contact $yc 13.0 $yc
    mcon_at 12.915 [expr {$yc - 0.15}] 13.085 [expr {$yc + 0.15}]
}

# STACK SOURCES
foreach yc $rows(vdd,-1) {
    if {$yc == 0.0 || $yc == $row_top} continue
    wire -$contact $yc -13.0 $yc
    mcon_at -13.085 [expr {$yc - 0.15}] -12.915 [expr {$yc + 0.15}]
}

# PB DIODE
# Source on the left, up to the top of the ring; drain strapped to the gate.
place $pmos MPB 0 $mpb_y
wire -6.03 $mpb_y -7.3 $mpb_y
wire -7.3 $mpb_y -7.3 $well_top
mcon_at -7.45 [expr {$well_top - 0.085}] -7.15 [expr {$well_top + 0.085}]
paint_area m1 5.7 [expr {$mpb_y + 1.6}] 6.26 [expr {$mpb_y + 2.39}]

# NB MIRROR AND CASCODES
# MNB and MNC share their sources in the middle, over a p-tap ring of vss.
# The cascodes MNBC and MNCC sit in a second row above them.
set ring_low [expr {$well_top + 1.6}]
set mn_y [expr {$ring_low + 3.0}]
set cas_y [expr {$mn_y + 6.0}]
set ring_high [expr {$cas_y + 3.1}]
place $nmos MNB -6.5 $mn_y
place $nmos MNC 6.5 $mn_y
place $nmos MNBC -6.5 $cas_y
place $nmos MNCC 6.5 $cas_y
tap_ring p -13.4 $ring_low 13.4 $ring_high

paint_area m1 -0.47 [expr {$mn_y - 2.0}] 0.47 [expr {$mn_y + 2.0}]
wire 0 [expr {$mn_y - 1.85}] 0 $ring_low
mcon_at -0.15 [expr {$ring_low - 0.085}] 0.15 [expr {$ring_low + 0.085}]

# MNB diode, then its gate across to MNC
paint_area m1 -12.76 [expr {$mn_y - 2.39}] -11.85 [expr {$mn_y + 2.39}]
paint_area m1 -0.6 [expr {$mn_y + 2.16}] 0.6 [expr {$mn_y + 2.39}]

# MNBC diode in the middle, then its gate across to MNCC
paint_area m1 -0.6 [expr {$cas_y - 2.39}] -0.24 [expr {$cas_y + 2.39}]
paint_area m1 -0.6 [expr {$cas_y + 2.16}] 0.6 [expr {$cas_y + 2.39}]

# The gate straps end 0.05 um short of the contacts, so each outer column
# widens the contact outwards along its full height and runs 0.37 um clear
# of the straps.
# nb from the MNB diode up the left edge to the MNBC source
paint_area m1 -13.15 [expr {$mn_y - 2.39}] -12.53 [expr {$mn_y + 2.39}]
paint_area m1 -13.15 [expr {$cas_y - 2.0}] -12.53 [expr {$cas_y + 2.0}]
wire -13.0 $mn_y -13.0 $cas_y

# MNC drain up the right edge to the MNCC source
foreach yc [list $mn_y $cas_y] {
    paint_area m1 12.53 [expr {$yc - 2.0}] 13.15 [expr {$yc + 2.0}]
}
wire 13.0 $mn_y 13.0 $cas_y

# cascode from the row's outer track, over MNB on metal2, to the MNBC gate strap
set cascode_y [lindex $rows(cascode,-1) 0]
set hop_y [expr {$ring_low - 0.6}]
set strap_y [expr {$cas_y - 2.275}]
wire -12.0 $cascode_y -12.0 $hop_y
via1_at -12.0 $hop_y
via1_at -12.0 $strap_y
paint_area m2 -12.15 $hop_y -11.85 $strap_y

# pb from the MNCC drain down the middle on metal2 to the MPB gate strap
set pb_x 0.355
set mpb_strap_y [expr {$mpb_y + 2.275}]
via1_at $pb_x $cas_y
via1_at $pb_x $mpb_strap_y
paint_area m2 [expr {$pb_x - 0.15}] $mpb_strap_y [expr {$pb_x + 0.15}] $cas_y

# PORTS
set vdd_y [lindex $rows(vdd,-1) end-1]
set vg_y [lindex $rows(vg,-1) 0]
pin vdd   m1 -13.1 [expr {$vdd_y - 0.15}] -12.9 [expr {$vdd_y + 0.15}] 1
pin vss   m1 -0.15 [expr {$ring_low + 0.3}] 0.15 [expr {$ring_low + 0.6}] 2
pin gate  m2 -0.15 [expr {$gate_high - 0.15}] 0.15 [expr {$gate_high + 0.15}] 3
pin vg    m1 -10.9 [expr {$vg_y - 0.15}] -10.6 [expr {$vg_y + 0.15}] 4
set nb_y [expr {($mn_y + $cas_y) / 2.0}]
pin nb    m1 -13.15 [expr {$nb_y - 0.15}] -12.85 [expr {$nb_y + 0.15}] 5
pin pb    m1 5.85 [expr {$mpb_y + 1.85}] 6.15 [expr {$mpb_y + 2.15}] 6

# OUTPUT
select top cell
puts "mirror: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
file mkdir build/layout
gds write build/layout/mirror.gds
quit -noprompt
