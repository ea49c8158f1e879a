* Badgiro output edges before the ring's first tap edge, for three supply ramps at code 32

.param code=32
.param tstop=0.3
.param vsupply={vdd}
.param ramp=10u
.param dip=100

.include benches/fixture.sp
.tran 2u {tstop} 0 200u

* The output edge lasts nanoseconds. Gear with trtol=0.2, as in the other
* whole-circuit decks, damps the stiff nodes of the buffer. Its nodes and out
* hold a few femtocoulombs, under ngspice's default chgtol of 10 fC, so the
* step control could cross a whole pulse on out in one step; at 1 fC it sees
* them (design notes, "Output edge over mismatch"). The runs take about half
* as long again.
.option trtol=0.2 chgtol=1e-15

* STOP
* Each run stops once the tap has crossed mid-supply upwards (the ring holds
* it low while kick is asserted, so its first edge rises) and out has risen,
* so just after the first tap edge and the output edge that follows it. A
* fixed level here is only a stop: the counts below use the instantaneous
* supply. Where the tap never moves, the run ends at tstop and fails below.
.option autostop
.meas tran stop_tap when v(xdut.tap)={vsupply/2} rise=1
.meas tran stop_out when v(out)={vsupply/2} rise=1

.control
set num_threads=1
save v(out) v(vdd) v(xdut.tap)

* COUNTING FROM 50 MV
* An edge counts from the moment v(vdd) reaches 50 mV. The hd inverter's
* voltage gain reaches one at 60 mV at ff_hot (80 mV at tt, 0.2 V at
* ss_cold), so below 50 mV no gate of the load can tell one level from the
* other, and from there on every crossing of mid-supply by out is counted.
* An out that is already above mid-supply when the count starts counts as
* one edge, so a pulse that began lower down is not missed either.
let live = 0.05

let ramps = 0
let early_edges = 0
foreach tr 10u 1m 100m
  alterparam ramp = $tr
  reset
  run

  * START OF THE COUNT
  * A failed measure here keeps -1, and the run fails below.
  let t_live = -1
  meas tran t_live when v(vdd)=$&live rise=1

  * FIRST TAP EDGE
  * The first upward crossing of half of v(vdd) by the tap after the count
  * starts. A tap that never crosses keeps -1 and fails the bench.
  let half = 0.5*v(vdd)
  let tap_rel = v(xdut.tap) - half
  let tap_edge = -1
  meas tran tap_edge when tap_rel=0 rise=1 td=$&t_live

  * OUTPUT EDGES BEFORE IT
  * Every crossing of half of v(vdd) by out on the simulator's own time
  * points from t_live to the first tap edge, plus one if out is above half
  * of v(vdd) when the count starts.
  let above = v(out) gt half
  let points = length(above)
  let final = points - 1
  let before = points - 2
  let change = abs(above[1,$&final] - above[0,$&before])
  let later = time[1,$&final]
  let window = (later gt t_live) * (later lt tap_edge)
  * A mean times a length can miss a whole number by a rounding error.
  let crossings = floor(mean(change*window)*length(change) + 0.5)
  let out_live = 0
  meas tran out_live find v(out) at=$&t_live
  let high_at_live = 0
  if out_live > 0.5*live
    let high_at_live = 1
  end
  let edges = crossings + high_at_live

  * MARGIN
  * The highest out over v(vdd) from 0.25 V of supply to the first tap edge,
  * in percent: how near the run came to a false edge once the hd input has
  * a gain of four or more at every corner. Below that out is only a few
  * millivolts, which is a large share of a small supply.
  let t_margin = -1
  meas tran t_margin when v(vdd)=0.25 rise=1
  let margin_points = (time ge t_margin) * (time lt tap_edge)
  let share = margin_points*v(out)/(v(vdd) + 1e-6)
  let peak_pct = 100*vecmax(share)

  * A run in which a measure failed, or the tap never crossed, prints 999.
  if t_live < 0
    let edges = 999
  end
  if tap_edge <= t_live
    let edges = 999
  end
  echo "ramp $tr: count from $&t_live s, first tap edge at $&tap_edge s, $&edges output edges before it, out at most $&peak_pct percent of vdd"
  let tap_ms = 1e3*tap_edge
  echo "tap_ms_$tr = $&tap_ms"
  let early_edges = early_edges + edges
  let ramps = ramps + 1
end
if ramps < 3
  let early_edges = 999
end
echo "early_edges = $&early_edges"

* ngspice -b runs the .tran line again after this block unless it quits here
quit
.endc
.end
