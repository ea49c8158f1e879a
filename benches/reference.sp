* Badgiro reference output, supply current and line at the corner

vsup vdd 0 {vdd}
vground vss 0 0
xdut vdd vss vref reference

* CLAMP OTA INPUT
* The pair device of clamp_ota with its channel on vss, so vref carries its
* whole inversion capacitance, more than in the clamp where the tail follows.
xload vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op
let vref_v = v(vref)
let cell_1 = v(xdut.c1)
let cell_2 = v(xdut.c2) - v(xdut.c1)
let cell_3 = v(xdut.c3) - v(xdut.c2)
let cell_4 = v(vref) - v(xdut.c3)
let power_nw = -1e9*i(vsup)*v(vdd)
print cell_1 cell_2 cell_3 cell_4
echo "vref_v = $&vref_v"
echo "power_nw = $&power_nw"

* LINE
dc vsup 1.62 1.98 0.02
let line_mv = 1e3*(vecmax(v(vref)) - vecmin(v(vref)))

echo "line_mv = $&line_mv"
quit
.endc
.end
