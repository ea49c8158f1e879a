* Badgiro output edges against ring tap edges at code 32

.param code=32
.param tstop=3
.param vsupply={vdd}
.param ramp=1m
.param dip=100

.include benches/fixture.sp
.tran 2u {tstop} 0 200u

* The output edge lasts nanoseconds. Gear with trtol=0.2 and a chgtol of 1 fC,
* as in benches/osc.sp, place time points inside it, so a short pulse there is
* seen rather than stepped over.
.option trtol=0.2 chgtol=1e-15

* Eight ring periods after the first, then stop.
.option autostop
.meas tran stop_edge when v(xdut.tap)={vsupply/2} rise=10

.control
set num_threads=1
save v(out) v(vdd) v(xdut.tap)
run

* WINDOW
* From the second to the tenth rising edge of the ring tap. Each tap edge
* gives exactly one output edge, which follows it within the window.
meas tran vsupply find v(vdd) at=2m
let half = 0.5*vsupply
meas tran first when v(xdut.tap)=$&half rise=2
meas tran last when v(xdut.tap)=$&half rise=10

* OUTPUT CROSSINGS
* Every crossing of mid-supply is counted on the simulator's own time points.
let above = v(out) gt half
let points = length(above)
let final = points - 1
let before = points - 2
let change = abs(above[1,$&final] - above[0,$&before])
let later = time[1,$&final]
let window = (later gt first) * (later le last)
* A mean times a length can miss a whole number by a rounding error.
let crossings = floor(mean(change*window)*length(change) + 0.5)
let false_edges = abs(crossings - 16)
echo "crossings = $&crossings"
echo "false_edges = $&false_edges"

* Without quit, ngspice -b runs the .tran line once more after this block.
quit
.endc
.end
