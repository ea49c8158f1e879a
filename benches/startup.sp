* Badgiro start-up from the supply ramp at codes 0 and 63

.param code=0
.param tstop=0.35
.param vsupply={vdd}
.param ramp=1m
.param dip=100

.include benches/fixture.sp
.tran 2u {tstop} 0 200u

.control
set num_threads=1
save v(out) v(vdd) v(xdut.vg) v(xdut.tap)
let time_ms = 0
foreach trim 0 63
  alterparam code = $trim
  reset
  run

  * CLAMP SETTLED
  * The last crossing of either edge of a 5 mV band around vref. A run that
  * never crosses one edge keeps zero for it.
  meas tran vsupply find v(vdd) at=2m
  let band_low = 1.445
  let band_high = 1.455
  let settled_low = 0
  let settled_high = 0
  meas tran settled_low when v(xdut.vg)=$&band_low cross=last
  meas tran settled_high when v(xdut.vg)=$&band_high cross=last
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
  echo "code $trim: clamp settled at $&settled s, first tap edge at $&tap_edge s, first edge at $&edge s"
  if start_ms > time_ms
    let time_ms = start_ms
  end
end
echo "time_ms = $&time_ms"

* ngspice -b runs the .tran line again after this block unless it quits here
quit
.endc
.end
