* Badgiro oscillator run, shared by the decks of both top levels

.tran 2u {tstop} 0 200u

* The output edge lasts nanoseconds. Gear with trtol=0.2 places time points
* inside it, so the edge time, the crowbar charge and the hd load's share are
* resolved. The buffer's nodes hold a few femtocoulombs, below the default
* chgtol of 10 fC, which let one step cross the whole snap in some mismatch
* samples, so chgtol is 1 fC.
.option trtol=0.2 chgtol=1e-15

* The run stops at the fourth rising edge, so tstop is only an upper bound.
.option autostop
.meas tran stop_edge when v(out)={vsupply/2} rise=4 td={settle}

* Measurement start, carried into .control as a node voltage
vsettle settle 0 {settle}

.control
set num_threads=1
save v(out) v(vdd) v(settle) i(vsup) i(vload)
run

* EDGES AFTER THE SECOND PERIOD
meas tran vsupply find v(vdd) at=2m
let half = 0.5*vsupply
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran settle find v(settle) at=2m
meas tran rise3 when v(out)=$&half rise=3 td=$&settle
meas tran rise4 when v(out)=$&half rise=4 td=$&settle
meas tran fall3 when v(out)=$&half fall=1 td=$&rise3

* 10 TO 90% EDGES
* Taken as differences by trig and targ, because a meas result keeps seven
* digits and an absolute time near 0.2 s would round a 20 ns edge to zero.
* Both start 1 ms before the measured edge, so that a blip at power-up that
* crosses one level and not the other cannot pair levels of different edges.
let rise_from = rise3 - 1m
let fall_from = fall3 - 1m
meas tran edge_rise trig v(out) val=$&low rise=1 td=$&rise_from targ v(out) val=$&high rise=1 td=$&rise_from
meas tran edge_fall trig v(out) val=$&high fall=1 td=$&fall_from targ v(out) val=$&low fall=1 td=$&fall_from

* FIGURES
meas tran vmax max v(out) from=$&rise3 to=$&rise4
meas tran vmin min v(out) from=$&rise3 to=$&rise4
meas tran qdut integ i(vsup) from=$&rise3 to=$&rise4
meas tran qload integ i(vload) from=$&rise3 to=$&rise4
let period = rise4 - rise3
let freq_hz = 1/period
let duty_pct = 100*(fall3 - rise3)/period
let swing_pct = 100*(vmax - vmin)/vsupply
let power_nw = -1e9*vsupply*(qdut + qload)/period
let edge_us = 1e6*edge_rise
if edge_fall > edge_rise
  let edge_us = 1e6*edge_fall
end
let load_na = -1e9*qload/period
echo "freq_hz = $&freq_hz"
echo "duty_pct = $&duty_pct"
echo "swing_pct = $&swing_pct"
echo "power_nw = $&power_nw"
echo "edge_us = $&edge_us"
echo "load_na = $&load_na"

* Without quit, ngspice -b runs the .tran line once more after this block.
quit
.endc
.end
