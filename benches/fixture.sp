* Badgiro with its supply, reference, trim pins and hd load
* Decks that include this set .param code, tstop, vsupply, ramp and dip first.

.include spice/badgiro.spice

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

* REFERENCE
* vref comes from a bench reference that is not on vdd. It ramps with the
* supply and then holds 1.45 V through the dip, as a reference on an always-on
* supply would, so the clamp is asked for its full reference as soon as vdd
* returns. A reference on vdd would instead fall and ramp again with it.
vrefs refs 0 pwl(0 0 {ramp} {vref})
rref  refs vref 10k

* TRIM PINS
.include benches/trim_pins.sp

* DEVICE AND ITS HD LOAD
xdut  vdd 0 vref t0 t1 t2 t3 t4 t5 out badgiro
xload out 0 0 vddl vddl wake sky130_fd_sc_hd__inv_1
