* Badgiro top level

.include spice/gidl_well.spice

.subckt badgiro vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 out

* GIDL SOURCE AND CLAMP
xarray  vg trim0 trim1 trim2 trim3 trim4 trim5 vss gidl_source
xwell   vg vss gidl_well
xota    vdd vss vref vg gate nb clamp_ota
xmirror vdd vss gate vg nb pb mirror
xstart  vdd vss gate vg kick kick_b startup

* OSCILLATOR AND OUTPUT
xring   vdd vss nb pb kick kick_b tap ring
xbuffer vdd vss tap out nb pb kick_b schmitt_buffer

* ESTIMATED WIRE LOADS
* Metal 1 and 2 at about 0.1 fF/um over the routes of a compact floorplan.
* vg has none here because the extracted array carries its wiring.
cgate   gate   vss 8f
cnb     nb     vss 15f
cpb     pb     vss 15f
ckick   kick   vss 10f
ckickb  kick_b vss 10f
ctap    tap    vss 5f
cout    out    vss 5f

.ends badgiro
