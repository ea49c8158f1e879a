* Badgiro top level

.include spice/gidl_well.spice

* Benches place these same subcircuits, so that what loads a node in a bench
* is what loads it here.
.subckt badgiro vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 out
xsource vg trim0 trim1 trim2 trim3 trim4 trim5 vss badgiro_source
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias
xosc    vdd vss nb pb kick kick_b tap out badgiro_oscillator
.ends badgiro

* GIDL SOURCE
* The array with its n-well diode. The model bench reads the current of this
* subcircuit, so that a wiring slip here also moves the model.
.subckt badgiro_source vg trim0 trim1 trim2 trim3 trim4 trim5 vss
xarray  vg trim0 trim1 trim2 trim3 trim4 trim5 vss gidl_source
xwell   vg vss gidl_well
.ends badgiro_source

* CLAMP AND BIAS LINES
* The loop bench opens gate between the two halves.
.subckt badgiro_bias vdd vss vref vg nb pb kick kick_b
xamp    vdd vss vref vg gate nb kick kick_b badgiro_amplifier
xcopy   vdd vss gate vg nb pb badgiro_mirror
.ends badgiro_bias

* OTA and start-up, which both drive the pass gate
.subckt badgiro_amplifier vdd vss vref vg gate nb kick kick_b
xota    vdd vss vref vg gate nb clamp_ota
xstart  vdd vss gate vg kick kick_b startup

* ESTIMATED WIRE LOADS
* vg has none here because the extracted array carries its wiring.
cgate   gate   vss 8f
ckick   kick   vss 10f
ckickb  kick_b vss 10f
.ends badgiro_amplifier

* Pass device and the copies into nb and pb
.subckt badgiro_mirror vdd vss gate vg nb pb
xmirror vdd vss gate vg nb pb mirror

* ESTIMATED WIRE LOADS
cnb     nb     vss 15f
cpb     pb     vss 15f
.ends badgiro_mirror

* RING AND OUTPUT BUFFER
.subckt badgiro_oscillator vdd vss nb pb kick kick_b tap out
xring   vdd vss nb pb kick kick_b tap ring
xbuffer vdd vss tap out nb pb kick_b schmitt_buffer

* ESTIMATED WIRE LOADS
* Metal 1 and 2 at about 0.1 fF/um over the routes of a compact floorplan.
ctap    tap    vss 5f
cout    out    vss 5f
.ends badgiro_oscillator
