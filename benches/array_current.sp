* Badgiro array current per unit at codes 0, 32 and 63

* SUPPLY AND VG
vsup vdd 0 {vdd}
vvg vg 0 {vref}

* ARRAYS AT CODES 0, 32 AND 63
* Each has its own ground source, and its trim pins go to vdd or ground through 10k.
vss0 vss0 0 0
xcode0 vg t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vss0 gidl_source
r0_0 t0_0 0 10k
r0_1 t0_1 0 10k
r0_2 t0_2 0 10k
r0_3 t0_3 0 10k
r0_4 t0_4 0 10k
r0_5 t0_5 0 10k

vss32 vss32 0 0
xcode32 vg t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 vss32 gidl_source
r32_0 t32_0 0 10k
r32_1 t32_1 0 10k
r32_2 t32_2 0 10k
r32_3 t32_3 0 10k
r32_4 t32_4 0 10k
r32_5 t32_5 vdd 10k

vss63 vss63 0 0
xcode63 vg t63_0 t63_1 t63_2 t63_3 t63_4 t63_5 vss63 gidl_source
r63_0 t63_0 vdd 10k
r63_1 t63_1 vdd 10k
r63_2 t63_2 vdd 10k
r63_3 t63_3 vdd 10k
r63_4 t63_4 vdd 10k
r63_5 t63_5 vdd 10k

* SCHEMATIC UNIT
* The four fingers of xschem/gidl_unit.sch with its 0.28 um shared diffusions,
* sd on ground. Its current is the per-unit figure of the schematic.
vunit unit_sd 0 0
xf1 unit_sd vg unit_sd vg sky130_fd_pr__pfet_01v8 l=0.2 w=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
xf2 unit_sd vg unit_sd vg sky130_fd_pr__pfet_01v8 l=0.2 w=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
xf3 unit_sd vg unit_sd vg sky130_fd_pr__pfet_01v8 l=0.2 w=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
xf4 unit_sd vg unit_sd vg sky130_fd_pr__pfet_01v8 l=0.2 w=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

.control
set num_threads=1
* No transient operating point: 40 ms do not settle the switched-off groups'
* sd nodes, which float on picoamperes against femtofarads.
op

* PER UNIT
let unit_pa = 1e12*abs(i(vunit))
let code0_pa = 1e12*abs(i(vss0))/32
let code32_pa = 1e12*abs(i(vss32))/64
let code63_pa = 1e12*abs(i(vss63))/95
print unit_pa code0_pa code32_pa code63_pa

* FIGURE
let error = max(abs(code0_pa/unit_pa - 1), abs(code32_pa/unit_pa - 1))
let error = max(error, abs(code63_pa/unit_pa - 1))
let error_pct = 100*error
print error_pct
quit
.endc

.end
