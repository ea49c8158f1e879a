* Badgiro with its supply, bench reference, trim pins and hd load
* Decks that include this set .param code, tstop, vsupply, ramp and dip first.

.include spice/badgiro.spice
.include benches/fixture_supply.sp

* REFERENCE
* vref comes from a bench reference that is not on vdd. It ramps with the
* supply and then holds 1.45 V through the dip, as a reference on an always-on
* supply would, so the clamp is asked for its full reference as soon as vdd
* returns. A reference on vdd would instead fall and ramp again with it.
vrefs refs 0 pwl(0 0 {ramp} {vref})
rref  refs vref 10k

* DEVICE AND ITS HD LOAD
xdut  vdd 0 vref t0 t1 t2 t3 t4 t5 out badgiro
xload out 0 0 vddl vddl wake sky130_fd_sc_hd__inv_1
