* Ring stage starve current over idle leakage at code 0

.param istarve=36p

* SUPPLY
vsup sup 0 pwl(0 0 1m {vdd})
rsup sup vdd 10
vhigh hi 0 pwl(0 0 1m {vdd})
vmid mid 0 pwl(0 0 1m {vdd/2})

* BIAS
* The code-0 current enters an nb diode and is copied into a pb diode, as in mirror.
ibias 0 nb pwl(0 0 1m {istarve})
rbias nb 0 10T
xdiode_n nb nb 0 0 sky130_fd_pr__nfet_01v8 l=12 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_n pb nb 0 0 sky130_fd_pr__nfet_01v8 l=12 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_p pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=12 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HELD STATES
* Each stage holds its own output, so its supply current is the leakage of its
* idle half. Each output also carries the released kick device of the ring
* node it stands for: the high one an nfet to vss as on tap and the even nodes
* (kick low), the low one a pfet from the metered supply as on the odd nodes
* (kick_b high).
rin_low in_low 0 1k
rin_high hi in_high 1k
vleak_high vdd supply_high 0
xheld_high supply_high 0 in_low out_high nb pb ring_stage
xkick_high out_high 0 0 0 sky130_fd_pr__nfet_01v8 l=12 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vleak_low vdd supply_low 0
xheld_low supply_low 0 in_high out_low nb pb ring_stage
xkick_low out_low supply_low supply_low supply_low sky130_fd_pr__pfet_01v8 l=3 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STARVE CURRENTS
* Output held at mid-rail through 1k, so each starve device carries its full current.
rpull mid out_pull 1k
vstarve_n pull_vss 0 0
xpull vdd pull_vss in_high out_pull nb pb ring_stage
rpush mid out_push 1k
vstarve_p vdd push_vdd 0
xpush push_vdd 0 in_low out_push nb pb ring_stage

.control
set num_threads=1
save i(vleak_high) i(vleak_low) i(vstarve_n) i(vstarve_p)
tran 100u 300m 0 1m

* AVERAGES
* At 36 pA the pb diode takes tens of milliseconds to pull its gates down, so the window starts late.
meas tran leak_high avg i(vleak_high) from=250m to=300m
meas tran leak_low avg i(vleak_low) from=250m to=300m
meas tran starve_n avg i(vstarve_n) from=250m to=300m
meas tran starve_p avg i(vstarve_p) from=250m to=300m

* FIGURES
let starve = starve_n
if starve_p < starve
  let starve = starve_p
end
let leak = leak_high
if leak_low > leak
  let leak = leak_low
end
let starve_pa = 1e12*starve
let leak_pa = 1e12*leak
let ratio = starve/leak
echo "starve_pa = $&starve_pa"
echo "leak_pa = $&leak_pa"
echo "ratio = $&ratio"

* Without quit, ngspice -b runs the analysis again after this block.
quit
.endc
.end
