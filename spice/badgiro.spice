* Badgiro top level

.include spice/gidl_well.spice

.subckt badgiro vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 out
xsource vg trim0 trim1 trim2 trim3 trim4 trim5 vss badgiro_source
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias
xring   vdd vss nb pb kick kick_b tap ring
xbuffer vdd vss tap out nb pb kick_b schmitt_buffer

* ESTIMATED WIRE LOADS
* Metal 1 and 2 at about 0.1 fF/um over the routes of a compact floorplan.
ctap    tap    vss 5f
cout    out    vss 5f
.ends badgiro

* GIDL SOURCE
* The array with its n-well diode. The model bench reads the current of this
* subcircuit, so that a wiring slip here also moves the model.
.subckt badgiro_source vg trim0 trim1 trim2 trim3 trim4 trim5 vss
xarray  vg trim0 trim1 trim2 trim3 trim4 trim5 vss gidl_source
xwell   vg vss gidl_well
.ends badgiro_source

* CLAMP AND BIAS LINES
.subckt badgiro_bias vdd vss vref vg nb pb kick kick_b
xota    vdd vss vref vg gate nb clamp_ota
xmirror vdd vss gate vg nb pb mirror
xstart  vdd vss gate vg kick kick_b startup

* ESTIMATED WIRE LOADS
* vg has none here because the extracted array carries its wiring.
cgate   gate   vss 8f
cnb     nb     vss 15f
cpb     pb     vss 15f
ckick   kick   vss 10f
ckickb  kick_b vss 10f
.ends badgiro_bias
