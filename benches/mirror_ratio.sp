* Badgiro mirror copy ratios into nb and pb at array currents

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vrefs vref 0 {vref}
vground vss_dut 0 0

* DEVICE UNDER TEST
xmirror vdd vss_dut gate vg nb pb mirror

* ARRAY STAND-IN
* The sink draws the array current from vg, and a finite-gain loop moves
* the gate until the pass stack carries it with vg at about vref.
isink vg 0 dc 89p
egate gate 0 vg vref 1000

* PB TIED OR FREE
* Tied to vdd through 1 mohm, MPB carries nothing and the MNC current comes
* through vpb, so the nb diode's current is the ground current less the vpb
* current. With 1e16 ohm pb is free, and the pb diode carries the MNC current,
* which is the ground current less the nb diode's current: nb does not depend
* on pb.
vpb pb tie 0
rtie tie vdd 1m

.control
set num_threads=1
* Each op opens a new plot, so results are carried between them as variables.
set worst = 0
foreach sink 44e-12 89e-12 132e-12 177e-12
  alter isink dc = $sink

  * NB COPY
  alter rtie = 1m
  op
  let ratio_n = (i(vground) + i(vpb))/$sink
  set ratio_n = $&ratio_n

  * PB COPY
  alter rtie = 1e16
  op
  let ratio_p = i(vground)/$sink - $ratio_n
  let ratio_n = $ratio_n
  let vg_held = v(vg)
  let vsg_pb = v(vdd) - v(pb)
  print ratio_n ratio_p vg_held vsg_pb
  let error = 100*max(abs(ratio_n - 1), abs(ratio_p - 1))
  if error > $worst
    set worst = $&error
  end
end
echo "error_pct = $worst"
quit
.endc

.end
