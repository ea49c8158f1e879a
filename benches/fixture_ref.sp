* Badgiro_ref with its supply, trim pins and hd load
* Decks that include this set .param code, tstop, vsupply, ramp and dip first.

.include spice/badgiro_ref.spice
.include benches/fixture_supply.sp

* DEVICE AND ITS HD LOAD
xdut  vdd 0 t0 t1 t2 t3 t4 t5 out badgiro_ref
xload out 0 0 vddl vddl wake sky130_fd_sc_hd__inv_1
