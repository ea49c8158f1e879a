* Badgiro with its supply, reference, trim pins and hd load
* Decks that include this set .param code, tstop, vsupply, ramp and dip first.

.include spice/badgiro.spice

* INTEGRATION
* The trapezoidal rule leaves a stiff node ringing where a step crosses the
* output's snap, which has shown as a false double edge on out. Gear damps it.
.option method=gear

* SUPPLY AND REFERENCE
* Both ramp from zero in ramp seconds, then stay, except for a 5 ms dip to
* 0.5 V at time dip (set beyond tstop for none). The hd load has its own
* supply source so that its share of the charge can be read apart.
vsup  sup  0 pwl(0 0 {ramp} {vsupply} {dip} {vsupply} {dip+10u} 0.5 {dip+5m} 0.5 {dip+5m+10u} {vsupply})
rsup  sup  vdd 10
vload supl 0 pwl(0 0 {ramp} {vsupply} {dip} {vsupply} {dip+10u} 0.5 {dip+5m} 0.5 {dip+5m+10u} {vsupply})
rload supl vddl 10
vrefs refs 0 pwl(0 0 {ramp} {vref})
rref  refs vref 10k

* TRIM PINS
* Static logic levels from the supply through 1k, bit k of code.
vt0 t0s 0 pwl(0 0 {ramp} {vsupply*(code-2*floor(code/2))})
vt1 t1s 0 pwl(0 0 {ramp} {vsupply*(floor(code/2)-2*floor(code/4))})
vt2 t2s 0 pwl(0 0 {ramp} {vsupply*(floor(code/4)-2*floor(code/8))})
vt3 t3s 0 pwl(0 0 {ramp} {vsupply*(floor(code/8)-2*floor(code/16))})
vt4 t4s 0 pwl(0 0 {ramp} {vsupply*(floor(code/16)-2*floor(code/32))})
vt5 t5s 0 pwl(0 0 {ramp} {vsupply*floor(code/32)})
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

* DEVICE AND ITS HD LOAD
xdut  vdd 0 vref t0 t1 t2 t3 t4 t5 out badgiro
xload out 0 0 vddl vddl wake sky130_fd_sc_hd__inv_1
