* Badgiro mirror copy ratio at array currents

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

* PB HELD AT VDD
* MPB then carries nothing and the whole MNC current comes through vpb,
* so the copy current into nb is the ground current less the vpb current.
vpb pb vdd 0

.control
set num_threads=1
let sinks = vector(4)
let sinks[0] = 44e-12
let sinks[1] = 89e-12
let sinks[2] = 132e-12
let sinks[3] = 177e-12
let error = 0
let index = 0
while index < 4
  alter isink dc = sinks[index]
  op
  let copy = i(vground) + i(vpb)
  let ratio = copy / sinks[index]
  let vg_held = v(vg)
  print ratio vg_held
  let error = max(error, abs(ratio - 1))
  let index = index + 1
end
let error_pct = 100 * error
print error_pct
quit
.endc

.end
