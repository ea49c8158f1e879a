# Reference leaf and its two rival stacks over temperature and supply at the corner.

set root [pwd]
source [file join $root scripts runner.tcl]
source [file join $root scripts reference.tcl]

set candidates {
    three  reference_three  3
    single reference_single 4
    leaf   reference        4
}
set temps {0 27 70}
set supplies {1.62 1.8 1.98}
set settling [expr {$env(SIGNOFF_PROCESS) eq "ss"}]

# DECK
# Every stack carries the clamp OTA's input device on vref, as in
# benches/reference.sp. The supply's ramp serves only the settling run.
# The loop variable is not called temp, because ngspice hands a variable of
# that name to the simulator as a string option and reports an error.
set template {* Badgiro reference stack SUBCKT
HEADER
.include NETLIST
.include CANDIDATES

vsup vdd 0 dc {vdd} pwl(0 0 1m 1.62)
vground vss 0 0
xdut vdd vss vref SUBCKT

* CLAMP OTA INPUT
xload vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58

.option trtol=0.2

.control
set num_threads=1

* OPERATING POINTS
foreach celsius TEMPS
  option temp=$celsius
  foreach supply SUPPLIES
    alter vsup dc=$supply
    op
    let current = -i(vsup)
CELLS    echo "point $celsius $supply $&v(vref) $&current ECHOED"
  end
end
RAMP
quit
.endc
.end
}

# The three-cell stack takes about 80 ms to settle at ss, hence 300 ms.
set ramp {
* RAMP
option temp=0
alter vsup dc=1.62
save v(vref)
tran 20u 300m 0 200u
wrdata settle.txt v(vref)
}

proc deck {subckt cells settle} {
    global env root temps supplies template ramp
    set nodes [list vss]
    for {set cell 1} {$cell < $cells} {incr cell} {
        lappend nodes xdut.c$cell
    }
    lappend nodes vref
    set lets {}
    set echoed {}
    for {set cell 1} {$cell <= $cells} {incr cell} {
        append lets "    let cell_$cell = v([lindex $nodes $cell]) - v([lindex $nodes $cell-1])\n"
        lappend echoed "\$&cell_$cell"
    }
    return [string map [list SUBCKT $subckt HEADER [files::slurp $env(SIGNOFF_HEADER)] NETLIST $env(SIGNOFF_NETLIST) \
        CANDIDATES [file join $root benches reference_candidates.spice] TEMPS $temps SUPPLIES $supplies \
        CELLS $lets ECHOED [join $echoed] RAMP [expr {$settle ? $ramp : ""}]] $template]
}

# FIGURES
proc figures {prefix cells settle folder} {
    global temps supplies
    set log [files::slurp [file join $folder run.log]]
    reference::check_log $log
    set points [reference::points $log $cells]
    foreach point $points {
        puts [format "%-6s %2s C %4s V: vref %s V, %s pA, cells %s V" $prefix [dict get $point temp] \
            [dict get $point supply] [dict get $point vref] [format %.4g [expr {1e12 * [dict get $point current]}]] \
            [dict get $point cells]]
    }

    # EVERY POINT ONCE
    foreach temp $temps {
        foreach supply $supplies {
            reference::value $points $temp $supply vref
        }
    }
    lassign [reference::cell_range $points] lowest highest
    set figures [dict create \
        vref_v [reference::value $points 27 1.8 vref] \
        drift_mv [reference::drift_mv [reference::column $points 1.8] 27] \
        line_mv [reference::line_mv $points] \
        current_pa [expr {1e12 * [reference::value $points 27 1.8 current]}] \
        current_70_pa [expr {1e12 * [reference::value $points 70 1.8 current]}] \
        cell_min_v $lowest cell_max_v $highest]
    if {$settle} {
        set wave [reference::read_wave [file join $folder settle.txt]]
        dict set figures settle_ms [reference::settle_ms $wave [reference::value $points 0 1.62 vref] 1e-3 1e-3]
    }
    return $figures
}

# RUNS
# One ngspice run at a time, because make reference-char runs three benches side by side.
if {[catch {
    set runs {}
    foreach {prefix subckt cells} $candidates {
        set folder [file join $env(SIGNOFF_DIR) $prefix]
        runner::prepare $folder [deck $subckt $cells $settling]
        lappend runs $folder [list figures $prefix $cells $settling]
    }
    set results [runner::run_all 1 $runs]
    foreach {prefix subckt cells} $candidates figures $results {
        dict for {name value} $figures {
            puts "${prefix}_$name = [format %.6g $value]"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
