* INTEGRATION
* The trapezoidal rule leaves a stiff node ringing where a step crosses the
* output's snap, which has shown as a false double edge on out. Gear damps it.
.option method=gear

* SUPPLY
* Both supplies ramp from zero in ramp seconds, then stay, except for a 5 ms
* dip to 0.5 V at time dip (set beyond tstop for none). The hd load has its own
* supply source so that its share of the charge can be read apart.
vsup  sup  0 pwl(0 0 {ramp} {vsupply} {dip} {vsupply} {dip+10u} 0.5 {dip+5m} 0.5 {dip+5m+10u} {vsupply})
rsup  sup  vdd 10
vload supl 0 pwl(0 0 {ramp} {vsupply} {dip} {vsupply} {dip+10u} 0.5 {dip+5m} 0.5 {dip+5m+10u} {vsupply})
rload supl vddl 10

* TRIM PINS
.include benches/trim_pins.sp
