* n-well of the drawn GIDL array against the substrate

* Area and perimeter are the ones that layout/gidl_source.tcl prints. The
* diode's junction capacitance is the copy of the well capacitance that counts:
* it follows the bias and the corner, and the schematic runs have no other.
* The extracted array therefore carries no well capacitance of Magic's.
.subckt gidl_well vg vss
XD1 vss vg sky130_fd_pr__model__parasitic__diode_pd2nw area=988.00 perim=144.50
.ends gidl_well
