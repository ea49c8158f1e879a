* Badgiro start-up from the supply ramp at codes 0 and 63

.param code=0
.param tstop=0.35
.param vsupply={vdd}
.param dip=100

.include benches/fixture.sp
.tran 2u {tstop} 0 200u

.control
set num_threads=1
save v(out) v(vdd) v(xdut.vg)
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

  * FIRST FULL-RAIL EDGE AFTER THAT
  * A run with no such edge keeps the end time, a lower bound that fails the row.
  let half = 0.5*vsupply
  let edge = time[length(time)-1]
  meas tran edge when v(out)=$&half cross=1 td=$&settled
  let start_ms = 1e3*(edge - 1m)
  echo "code $trim: clamp settled at $&settled s, first edge at $&edge s"
  if start_ms > time_ms
    let time_ms = start_ms
  end
end
echo "time_ms = $&time_ms"
.endc
.end
