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
* Each run stops once the tap has risen to 90% of the supply (the ring holds
* it low while kick is asserted, so its first edge rises) and out has risen,
* so just after the first tap edge and the output edge that follows it. A
* fixed level here is only a stop: the counts below use the instantaneous
* supply. Where the tap never moves, the run ends at tstop and fails below.
.option autostop
.meas tran stop_tap when v(xdut.tap)={0.9*vsupply} rise=1
.meas tran stop_out when v(out)={vsupply/2} rise=1

* Final supply, carried into .control as a node voltage
vfinal final 0 {vsupply}

.control
set num_threads=1
save v(out) v(vdd) v(xdut.tap) v(final)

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
  * It starts when the tap leaves the rail it is held at, rising through 10%
  * of the final supply, and ends at 90% of v(vdd). The buffer's trip is not
  * at half the supply, and at sf a first edge slowed by a low vg took 35 ms
  * from 10 to 90%, so out rose on it before the tap reached half of v(vdd).
  * The start is a fixed level because a few millivolts on the held tap are
  * a large share of a supply that is still low. A tap that never crosses
  * keeps -1 and fails the bench.
  let tap_leaves = -1
  let tap_edge = -1
  let full = v(final)[0]
  let tap_low = v(xdut.tap) - 0.1*full
  let tap_high = v(xdut.tap) - 0.9*v(vdd)
  meas tran tap_leaves when tap_low=0 rise=1 td=$&t_live
  meas tran tap_edge when tap_high=0 rise=1 td=$&t_live

  * OUTPUT EDGES
  * Every crossing of half of v(vdd) by out on the simulator's own time
  * points before the tap leaves its rail, plus one if out is above half of
  * v(vdd) when the count starts, and every crossing beyond the one that the
  * tap's first edge gives while it rises.
  let half = 0.5*v(vdd)
  let above = v(out) gt half
  let points = length(above)
  let final = points - 1
  let before = points - 2
  let change = abs(above[1,$&final] - above[0,$&before])
  let later = time[1,$&final]
  let held = (later gt t_live) * (later lt tap_leaves)
  let rising = (later ge tap_leaves) * (later lt tap_edge)
  * A mean times a length can miss a whole number by a rounding error.
  let crossings = floor(mean(change*held)*length(change) + 0.5)
  let following = floor(mean(change*rising)*length(change) + 0.5)
  let out_live = 0
  meas tran out_live find v(out) at=$&t_live
  let high_at_live = 0
  if out_live > 0.5*live
    let high_at_live = 1
  end
  let edges = crossings + high_at_live
  if following > 1
    let edges = edges + following - 1
  end

  * MARGIN
  * The highest out over v(vdd) from 0.25 V of supply until the tap leaves
  * its rail, in percent: how near the run came to a false edge once the hd input has
  * a gain of four or more at every corner. Below that out is only a few
  * millivolts, which is a large share of a small supply.
  let t_margin = -1
  meas tran t_margin when v(vdd)=0.25 rise=1
  let margin_points = (time ge t_margin) * (time lt tap_leaves)
  let share = margin_points*v(out)/(v(vdd) + 1e-6)
  let peak_pct = 100*vecmax(share)

  * A run in which a measure failed, or the tap never crossed, prints 999.
  if t_live < 0
    let edges = 999
  end
  if tap_leaves <= t_live
    let edges = 999
  end
  if tap_edge <= tap_leaves
    let edges = 999
  end
  echo "ramp $tr: count from $&t_live s, tap leaves its rail at $&tap_leaves s and ends its first edge at $&tap_edge s, $&edges early output edges, out at most $&peak_pct percent of vdd before"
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
