* Badgiro start-up run, shared by the decks of both top levels

.tran 2u {tstop} 0 200u
.option trtol=0.2

.control
set num_threads=1
save v(out) v(vdd) v(xdut.vg) v(xdut.tap)
* Each run opens a new plot, so the worst time is carried as a variable.
set time_ms = 0
set unsettled = 0
foreach trim 0 63
  alterparam code = $trim
  reset
  run

  * CLAMP SETTLED
  * The last crossing of either edge of a 5 mV band around the run's final vg,
  * its mean over the last 10 ms. vg rises from zero, so it must cross the
  * lower edge, and a run without that crossing has not settled and prints no
  * time. The upper edge is crossed only after an overshoot.
  meas tran vsupply find v(vdd) at=2m
  let final_to = time[length(time)-1]
  let final_from = final_to - 10m
  meas tran vg_final avg v(xdut.vg) from=$&final_from to=$&final_to
  let band_low = vg_final - 5m
  let band_high = vg_final + 5m
  let settled_low = -1
  let settled_high = 0
  meas tran settled_low when v(xdut.vg)=$&band_low cross=last
  meas tran settled_high when v(xdut.vg)=$&band_high cross=last
  if settled_low < 0
    set unsettled = 1
  end
  let settled = settled_low
  if settled_high > settled_low
    let settled = settled_high
  end

  * FIRST RING EDGE
  * The buffer holds out low while kick is asserted, and an output edge
  * counts only once the tap has moved. A run whose tap never crosses keeps
  * the end time.
  let half = 0.5*vsupply
  let tap_edge = time[length(time)-1]
  meas tran tap_edge when v(xdut.tap)=$&half cross=1
  let start = settled
  if tap_edge > start
    let start = tap_edge
  end

  * FIRST FULL-RAIL EDGE AFTER BOTH
  * A run with no such edge keeps the end time, a lower bound that fails the row.
  let edge = time[length(time)-1]
  meas tran edge when v(out)=$&half cross=1 td=$&start
  let start_ms = 1e3*(edge - 1m)
  echo "code $trim: vg settled to $&vg_final V at $&settled s, first tap edge at $&tap_edge s, first edge at $&edge s"
  if start_ms > $time_ms
    set time_ms = $&start_ms
  end
end
if $unsettled
  echo "vg did not settle, so no start-up time is given"
else
  echo "time_ms = $time_ms"
end

* Without quit, ngspice -b runs the .tran line once more after this block.
quit
.endc
.end
