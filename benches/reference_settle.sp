* Badgiro reference start-up and settling after a 1 ms supply ramp from zero

.param ramp=1m

* The op below takes the DC value and the transient the ramp.
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vground vss 0 0
xdut vdd vss vref reference

* CLAMP OTA INPUT
* As in benches/reference.sp: the pair device with its channel on vss.
xload vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58

.option trtol=0.2

.control
set num_threads=1

* DC VALUE
op
let vdc = v(vref)
set vdc = $&vdc
echo "vref_dc_v = $vdc"

* RAMP
save v(vref)
tran 20u 151m 0 200u
let ramp_end = 1m

* START-UP
* The last crossing of either edge of a 1 mV band around the DC value. vref
* rises from zero, so it must cross the lower edge, and a run without that
* crossing prints no time.
let band_low = $vdc - 1m
let band_high = $vdc + 1m
let settled_low = -1
let settled_high = 0
meas tran settled_low when v(vref)=$&band_low cross=last
meas tran settled_high when v(vref)=$&band_high cross=last
let settled = settled_low
if settled_high > settled_low
  let settled = settled_high
end

* SETTLING
let from = ramp_end + 50m
let to = ramp_end + 150m
meas tran vref_max max v(vref) from=$&from to=$&to
meas tran vref_min min v(vref) from=$&from to=$&to
let settle_mv = 1e3*max(abs(vref_max - $vdc), abs(vref_min - $vdc))
echo "settle_mv = $&settle_mv"

if settled_low < 0
  echo "vref never came within 1 mV of its DC value, so no start-up time is given"
else
  let startup_ms = 1e3*(settled - ramp_end)
  echo "startup_ms = $&startup_ms"
end
quit
.endc
.end
