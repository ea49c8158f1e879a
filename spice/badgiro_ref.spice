* Badgiro on its own reference

.include spice/badgiro.spice

* Benches place these same subcircuits, as for badgiro.
.subckt badgiro_ref vdd vss trim0 trim1 trim2 trim3 trim4 trim5 out
xvref   vdd vss vref badgiro_vref
xsource vg trim0 trim1 trim2 trim3 trim4 trim5 vss badgiro_source
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias
xosc    vdd vss nb pb kick kick_b tap out badgiro_oscillator
.ends badgiro_ref

* REFERENCE
* vref carries the reference and the OTA's input gate, and nothing else. A
* switch, pin or probe there would leak picoamperes at 70 C, which on a
* reference of a few hundred picoamperes is millivolts, so percent of
* frequency.
.subckt badgiro_vref vdd vss vref
xreference vdd vss vref reference

* ESTIMATED WIRE LOADS
cvref   vref vss 5f
.ends badgiro_vref
